.subckt filter_amplifier vdd vss inp inn out ib en

* bias
xmbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmsinkc pc ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmsinkp pb ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xrcasc vdd pr vss sky130_fd_pr__res_high_po w=0.69 l=286   ; 2 uA sets the folding nodes 0.27 V below vdd
xmbiasc pc pc pr pr sky130_fd_pr__pfet_01v8 w=30 l=4 as=8.7 ad=8.7 ps=60.58 pd=60.58   ; half of a cascode, own n-well
xmbiasp pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

* input pair and folding resistors
xm1 d1 inn tail vss sky130_fd_pr__nfet_01v8 w=80 l=4 as=23.2 ad=23.2 ps=160.58 pd=160.58   ; 320 um2 for 0.28 mV offset sigma
xm2 d2 inp tail vss sky130_fd_pr__nfet_01v8 w=80 l=4 as=23.2 ad=23.2 ps=160.58 pd=160.58   ; 320 um2 for 0.28 mV offset sigma
xrs1 vdd d1 vss sky130_fd_pr__res_high_po w=2.85 l=294.6   ; 8 uA, resistors keep pfet vsg out of the top of the stack
xrs2 vdd d2 vss sky130_fd_pr__res_high_po w=2.85 l=294.6   ; 8 uA, resistors keep pfet vsg out of the top of the stack

* cascodes and mirror
xm5 c1 pc d1 d1 sky130_fd_pr__pfet_01v8 w=60 l=4 as=17.4 ad=17.4 ps=120.58 pd=120.58   ; vsg mismatch lands across the folding resistor, so 240 um2
xm6 o1 pc d2 d2 sky130_fd_pr__pfet_01v8 w=60 l=4 as=17.4 ad=17.4 ps=120.58 pd=120.58   ; vsg mismatch lands across the folding resistor, so 240 um2
xm7 c1 c1 s1 vss sky130_fd_pr__nfet_01v8 w=4 l=6 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm8 o1 c1 s2 vss sky130_fd_pr__nfet_01v8 w=4 l=6 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrm1 s1 vss vss sky130_fd_pr__res_high_po w=1.41 l=215.6   ; degeneration cuts the mirror's share of the offset
xrm2 s2 vss vss sky130_fd_pr__res_high_po w=1.41 l=215.6

* output stage
xm9 out o1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
xm10 out pb vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 as=29 ad=29 ps=200.58 pd=200.58
xrz out z vss sky130_fd_pr__res_high_po w=1.41 l=30   ; zero below the second pole, kept low enough for 12 dB of gain margin
xcc z o1 sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* wiring
cw_tail tail vss 5f   ; wire estimate
cw_d1 d1 vss 10f   ; wire estimate
cw_d2 d2 vss 10f   ; wire estimate
cw_c1 c1 vss 5f   ; wire estimate
cw_o1 o1 vss 10f   ; wire estimate
cw_z z vss 5f   ; wire estimate
cw_pb pb vss 10f   ; wire estimate
cw_pc pc vss 10f   ; wire estimate
cw_inn inn vss 10f   ; wire estimate

* power-down
* o1 is clamped hard by the edge that releases the output, which then falls through 100 kohm,
* so the miller current keeps z near vss
* pc, a cascode gate, drifts off through its own diode
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xoff_ib ib enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoff_pb pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoff_c1 c1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoff_o1 o1 enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xoff_out out enb offout vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   ; on the output side, so that the strip's capacitance stays off the output pole
xroff_out offout vss vss sky130_fd_pr__res_high_po w=0.69 l=213
cw_enb enb vss 5f   ; wire estimate
.ends filter_amplifier

.subckt filter_network in y out vss
xr1 in x vss sky130_fd_pr__res_high_po w=1.41 l=1735
xr2 x y vss sky130_fd_pr__res_high_po w=1.41 l=1735
xc1 x out sky130_fd_pr__cap_mim_m3_1 w=40 l=40   ; q near 0.6 so 1 % settling and 2 MHz attenuation both hold over the rc corners
xc2 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cw_x x vss 10f   ; wire estimate
cw_y y vss 10f   ; wire estimate
.ends filter_network

.subckt filter vdd vss in out ib en
xnetwork in y out vss filter_network
xamplifier vdd vss y out out ib en filter_amplifier
cw_out out vss 10f   ; wire estimate
.ends filter

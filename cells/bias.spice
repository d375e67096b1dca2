.subckt bias vdd vss iref vgsq ib_ca ib_det ib_flt en

* replica of the squarer
xreplica1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5.55 l=16 as=1.61 ad=1.61 ps=11.68 pd=11.68   ; two 5.55/16 halves at 10 uA match a 16/16 squarer at 15 uA
xreplica2 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5.55 l=16 as=1.61 ad=1.61 ps=11.68 pd=11.68

* vgsq filter
xfilter iref vgsq vss sky130_fd_pr__res_high_po w=1.41 l=200   ; about 46 kohm, with the decoupling a 0.4 MHz low-pass
xdecouple vgsq vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4   ; 7.2 pF against the 2 pF adc sampling load

* reference sink
* five replica units in series sink about a tenth of iref and track it over corners
xsink1 pgate iref sink1 vss sky130_fd_pr__nfet_01v8 w=5.55 l=16 as=1.61 ad=1.61 ps=11.68 pd=11.68
xsink2 sink1 iref sink2 vss sky130_fd_pr__nfet_01v8 w=5.55 l=16 as=1.61 ad=1.61 ps=11.68 pd=11.68
xsink3 sink2 iref sink3 vss sky130_fd_pr__nfet_01v8 w=5.55 l=16 as=1.61 ad=1.61 ps=11.68 pd=11.68
xsink4 sink3 iref sink4 vss sky130_fd_pr__nfet_01v8 w=5.55 l=16 as=1.61 ad=1.61 ps=11.68 pd=11.68
xsink5 sink4 iref vss vss sky130_fd_pr__nfet_01v8 w=5.55 l=16 as=1.61 ad=1.61 ps=11.68 pd=11.68

* pmos mirror
xpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=13.75 l=2 as=3.99 ad=3.99 ps=28.08 pd=28.08   ; width trims the stack's 13 % shortfall, output 10 uA
xpca ib_ca pgate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 as=46.4 ad=46.4 ps=320.58 pd=320.58   ; weak inversion keeps 0.35 V of compliance at ss -40 C
xpdet ib_det pgate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 as=46.4 ad=46.4 ps=320.58 pd=320.58
xpflt ib_flt pgate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 as=46.4 ad=46.4 ps=320.58 pd=320.58

* wiring
cwire_pgate pgate vss 15f   ; wire estimate
cwire_iref iref vss 10f     ; wire estimate

* power-down
* iref, and vgsq through the filter, falls through a weak switch, and the inner nodes of the sink
* stack are held too, since between off devices the falling gate would carry them below vss
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xoff_iref iref enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42   ; 5 to 11 uA, so iref falls over a few microseconds
xoff_sink1 sink1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoff_sink2 sink2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoff_sink3 sink3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoff_sink4 sink4 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoff_pgate pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 as=0.12 ad=0.12 ps=1.42 pd=1.42
cwire_enb enb vss 5f   ; wire estimate

.ends

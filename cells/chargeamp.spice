.subckt chargeamp vdd vss inp inn outp outn ib en
xcore vdd vss inp inn outp outn cms ib en chargeamp_core
xfeedback inp inn outp outn cms vss chargeamp_feedback
.ends chargeamp

* feedback and sense stay apart from the core, because the loop-gain bench breaks the loop between them
.subckt chargeamp_feedback inp inn outp outn cms vss

* integrating capacitors and dc feedback
xcfp inp outp sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85   ; 1.8 pf, 0.9 v * 400 ff / 0.2 v
xcfn inn outn sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
xrfp inp outp vss sky130_fd_pr__res_high_po w=0.35 l=1404   ; 1.4 mohm keeps rf*cf below 90 khz at ff_cold, narrow for less parasitic
xrfn inn outn vss sky130_fd_pr__res_high_po w=0.35 l=1404

* common-mode sense
xrsp outp cms vss sky130_fd_pr__res_high_po w=0.35 l=600   ; 600 kohm, its thermal noise sits on the output common mode
xrsn outn cms vss sky130_fd_pr__res_high_po w=0.35 l=600
xcsp cms outp sky130_fd_pr__cap_mim_m3_1 w=7 l=7   ; bypass against the cmfb input capacitance
xcsn cms outn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cw_cms cms vss 10f ; wire estimate
.ends chargeamp_feedback

.subckt chargeamp_core vdd vss inp inn outp outn cms ib en

* quiet root on ib
* every current of the cell comes from here, and the reference current carries its noise onto
* the output common mode, so the root and its mirrors are long-channel devices
xrq ib vbq vss sky130_fd_pr__res_high_po w=0.69 l=42   ; 20 kohm lifts the cascode gates 0.2 v above the mirror gate
xmq0c vbq ib nq0 vss sky130_fd_pr__nfet_01v8 w=24 l=2 m=2 as=6.96 ad=6.96 ps=48.58 pd=48.58
xmq0 nq0 vbq vss vss sky130_fd_pr__nfet_01v8 w=24 l=16 m=2 as=6.96 ad=6.96 ps=48.58 pd=48.58
xmq1c vqp ib nq1 vss sky130_fd_pr__nfet_01v8 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58
xmq1 nq1 vbq vss vss sky130_fd_pr__nfet_01v8 w=24 l=16 as=6.96 ad=6.96 ps=48.58 pd=48.58
xmqd vqp vqp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 as=23.2 ad=23.2 ps=160.58 pd=160.58   ; l=4 leaves xmq1c 0.15 v at ss_cold
xmqn nb0 vqp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 m=2 as=23.2 ad=23.2 ps=160.58 pd=160.58
cw_vbq vbq vss 10f ; wire estimate
cw_vqp vqp vss 10f ; wire estimate

* bias from the quiet root
xrb nb0 vbn vss sky130_fd_pr__res_high_po w=0.69 l=52.5   ; 25 kohm lifts the cascode gates 0.25 v above the mirror gate
xmb0c vbn nb0 nd0 vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmb0 nd0 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58   ; near 0.2 v of vds, as the tail and the sinks
xmb1c vbp ib nd1 vss sky130_fd_pr__nfet_01v8 w=24 l=2 as=6.96 ad=6.96 ps=48.58 pd=48.58   ; holds the source current as vdd moves
xmb1 nd1 vbq vss vss sky130_fd_pr__nfet_01v8 w=24 l=16 as=6.96 ad=6.96 ps=48.58 pd=48.58   ; long channel on the root, because its noise reaches the sources alone
xmpd pdx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xmpdc vbp vbpc pdx pdx sky130_fd_pr__pfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58   ; gives xmpd the vsd of the sources, so the fold current holds
cw_pdx pdx vss 5f ; wire estimate
cw_ib ib vss 10f ; wire estimate
cw_nb0 nb0 vss 10f ; wire estimate
cw_vbn vbn vss 20f ; wire estimate
cw_vbp vbp vss 10f ; wire estimate

* pmos cascode bias, one vgs plus 0.3 v below vdd
xmb2 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrpc vdd pcs vss sky130_fd_pr__res_high_po w=0.69 l=125.9   ; 60 kohm, 0.3 v keeps the pmos sources out of triode
xmpcd vbpc vbpc pcs pcs sky130_fd_pr__pfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58   ; current density of the cascodes
cw_vbpc vbpc vss 10f ; wire estimate

* nmos cascode bias, one vgs plus 0.25 v above vss
xmpb vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xmncd vbnc vbnc ncs vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 as=0.725 ad=0.725 ps=5.58 pd=5.58   ; current density of the cascodes
xrnc ncs vss vss sky130_fd_pr__res_high_po w=0.69 l=104.9   ; 50 kohm, 0.25 v sets the sink vds
cw_vbnc vbnc vss 10f ; wire estimate

* input pair
xmtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=52 as=1.16 ad=1.16 ps=8.58 pd=8.58   ; 52 units, 260 ua
xminp foldp inp tail vss sky130_fd_pr__nfet_01v8 w=200 l=0.35 as=58 ad=58 ps=400.58 pd=400.58   ; weak inversion for gm and a low vgs at ss_cold
xminn foldn inn tail vss sky130_fd_pr__nfet_01v8 w=200 l=0.35 as=58 ad=58 ps=400.58 pd=400.58
cw_tail tail vss 10f ; wire estimate

* folded cascode
xmpsp foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=31 as=1.45 ad=1.45 ps=10.58 pd=10.58   ; 31 units, 155 ua of which 25 ua folds
xmpsn foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=31 as=1.45 ad=1.45 ps=10.58 pd=10.58
xmpcp outp vbpc foldp foldp sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=8 as=1.45 ad=1.45 ps=10.58 pd=10.58   ; own n-well on its source
xmpcn outn vbpc foldn foldn sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=8 as=1.45 ad=1.45 ps=10.58 pd=10.58
xmncp outp vbnc sinkp vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 m=6 as=0.725 ad=0.725 ps=5.58 pd=5.58
xmncn outn vbnc sinkn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 m=6 as=0.725 ad=0.725 ps=5.58 pd=5.58
xmnsp sinkp vcmfb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 m=6 as=0.725 ad=0.725 ps=5.58 pd=5.58
xmnsn sinkn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 m=6 as=0.725 ad=0.725 ps=5.58 pd=5.58
cw_foldp foldp vss 10f ; wire estimate
cw_foldn foldn vss 10f ; wire estimate
cw_sinkp sinkp vss 5f ; wire estimate
cw_sinkn sinkn vss 5f ; wire estimate

* common-mode reference from the quiet root, one input vgs above a tail drop
* vdd must not reach it, because cc carries any step of the output common mode to the
* input squarer gates and only that pair responds to it
xmqr pqr vqp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 m=2 as=23.2 ad=23.2 ps=160.58 pd=160.58
xmqrc vref0 vbpc pqr pqr sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
xmrd vref0 vref0 refs vss sky130_fd_pr__nfet_01v8 w=7.7 l=0.35 m=2 as=2.23 ad=2.23 ps=15.98 pd=15.98   ; 1/13 of an input device at 10 ua, same density
xrrd refs vss vss sky130_fd_pr__res_high_po w=0.69 l=37.75   ; 18 kohm, 0.18 v keeps the tail in saturation at ff 85 c and the cascodes at ss
cw_pqr pqr vss 5f ; wire estimate
cw_refs refs vss 5f ; wire estimate
cw_vref0 vref0 vss 10f ; wire estimate

* reference low-pass, bypassed during start-up
* its 150 us pole removes the noise that ib brings from the bias block, which no device here
* can reduce, and the bypass keeps that time constant out of the power-up
xrlp vref0 vref vss sky130_fd_pr__res_high_po w=0.35 l=6500   ; 6.5 mohm
xmcl vss vref vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 m=8 as=5.8 ad=5.8 ps=40.58 pd=40.58   ; 23 pf of gate, in inversion at every corner with vref at 0.75 to 0.93 v
xmbs vref bypass vref0 vref0 sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58   ; own n-well on vref0, so vdd neither weakens nor reaches it
cw_vref vref vss 10f ; wire estimate

* start-up timer
* xct starts timer at vdd and about 12 na from the quiet root pulls it down, so the bypass
* opens 115 to 180 us after ib appears, after the end of a 100 us supply ramp
xct vdd timer sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6   ; 2 pf
xmt1 timer vbq t1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmt2 t1 vbq t2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmt3 t2 vbq t3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmt4 t3 vbq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmbip bypass timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmbin bypass timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
cw_timer timer vss 5f ; wire estimate
cw_bypass bypass vss 5f ; wire estimate

* common-mode error amplifier, integrating on the sinks
* the integrator holds the output common mode to vref up to a few hundred khz, where the bias,
* tail and sink noise would otherwise move it, and xrz sets the crossover as a diode load did
* both halves of the pair see the same load, so a supply step does not shift its balance
xmct ctail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmc1 cd1 cms ctail vss sky130_fd_pr__nfet_01v8 w=40 l=3 as=11.6 ad=11.6 ps=80.58 pd=80.58   ; 120 um2 against flicker noise
xmc2 cd2 vref ctail vss sky130_fd_pr__nfet_01v8 w=40 l=3 as=11.6 ad=11.6 ps=80.58 pd=80.58
xmcp1 cd1 cd1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmcp2 cd2 cd2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmcp3 cx3 cd1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmcp3c vcmfb vbpc cx3 cx3 sky130_fd_pr__pfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmcp4 cx4 cd2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmcp4c cn4 vbpc cx4 cx4 sky130_fd_pr__pfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmcn4 cn4 cn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58   ; small, its pole sits in the loop
xmcn5 vcmfb cn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrz vcmfb vz vss sky130_fd_pr__res_high_po w=0.69 l=13.5   ; 6.5 kohm
xmcz vss vz vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 m=8 as=5.8 ad=5.8 ps=40.58 pd=40.58   ; 23 pf of gate, zero near 1 mhz
cw_ctail ctail vss 5f ; wire estimate
cw_cd1 cd1 vss 5f ; wire estimate
cw_cd2 cd2 vss 5f ; wire estimate
cw_cx3 cx3 vss 5f ; wire estimate
cw_cx4 cx4 vss 5f ; wire estimate
cw_cn4 cn4 vss 5f ; wire estimate
cw_vcmfb vcmfb vss 10f ; wire estimate

* power-down
* weak switches pull the mirror gates, and the cascode gates drift off through their own diodes,
* so the nodes under the cascodes stay tied to a pulled line and none is kicked past a rail
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xoff_ib ib enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42   ; 5 to 11 uA, so each line moves in under a microsecond
xoff_vbn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoff_nd0 nd0 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoff_nd1 nd1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoff_vbp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoff_cd1 cd1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoff_vcmfb vcmfb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoff_vqp vqp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoff_nq0 nq0 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoff_nq1 nq1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoff_cd2 cd2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoff_cn4 cn4 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoff_t1 t1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42   ; the timer stack's channels would drag its inner nodes below vss as vbq falls
xoff_t2 t2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoff_t3 t3 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xon_timer timer en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   ; resets the start-up timer within the 2 us pulse, so a wake-up gets the bypass as a power-up does
xoff_outp outp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   ; fast, since gp and gn would follow outputs that fall after cm below vss
xoff_outn outn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
cw_enb enb vss 5f ; wire estimate
.ends chargeamp_core

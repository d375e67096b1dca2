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
xrsp outp cms vss sky130_fd_pr__res_high_po w=0.35 l=1404
xrsn outn cms vss sky130_fd_pr__res_high_po w=0.35 l=1404
xcsp cms outp sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3   ; bypass keeps the sense pole above the cmfb crossover
xcsn cms outn sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
cw_cms cms vss 10f ; wire estimate
.ends chargeamp_feedback

.subckt chargeamp_core vdd vss inp inn outp outn cms ib en

* bias from ib
xrb ib vbn vss sky130_fd_pr__res_high_po w=0.69 l=52.5   ; 25 kohm lifts the cascode gates 0.25 v above the mirror gate
xmb0c vbn ib nd0 vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmb0 nd0 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58   ; near 0.2 v of vds, as the tail and the sinks
xmb1c vbp ib nd1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58   ; holds the source current as vdd moves, 1.1 % per 0.1 v without it
xmb1 nd1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmpd pdx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xmpdc vbp vbpc pdx pdx sky130_fd_pr__pfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58   ; gives xmpd the vsd of the sources, so the fold current holds
cw_pdx pdx vss 5f ; wire estimate
cw_ib ib vss 10f ; wire estimate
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

* common-mode reference from ib, one input vgs above a tail drop
* vdd must not reach it, because cc carries any step of the output common mode to the
* input squarer gates and only that pair responds to it
xmpr pdr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xmprc vref vbpc pdr pdr sky130_fd_pr__pfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
xmrd vref vref refs vss sky130_fd_pr__nfet_01v8 w=7.7 l=0.35 as=2.23 ad=2.23 ps=15.98 pd=15.98   ; 1/26 of an input device at 5 ua, same density
xrrd refs vss vss sky130_fd_pr__res_high_po w=0.69 l=75.5   ; 36 kohm, 0.18 v keeps the tail in saturation at ff 85 c and the cascodes at ss
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
cw_pdr pdr vss 5f ; wire estimate
cw_refs refs vss 5f ; wire estimate
cw_vref vref vss 10f ; wire estimate

* common-mode error amplifier on the nmos sinks
xmct ctail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmc1 cd1 cms ctail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmc2 cd2 vref ctail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmcp1 cx1 cd1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmcp1c cd1 vbpc cx1 cx1 sky130_fd_pr__pfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmcp2 cd2 cd2 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmcp3 cx3 cd1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmcp3c vcmfb vbpc cx3 cx3 sky130_fd_pr__pfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58   ; both mirror halves cascoded, so vdd does not move the sink current
xmcn vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 as=0.725 ad=0.725 ps=5.58 pd=5.58
cw_ctail ctail vss 5f ; wire estimate
cw_cd1 cd1 vss 5f ; wire estimate
cw_cx1 cx1 vss 5f ; wire estimate
cw_cx3 cx3 vss 5f ; wire estimate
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
xoff_outp outp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   ; fast, since gp and gn would follow outputs that fall after cm below vss
xoff_outn outn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
cw_enb enb vss 5f ; wire estimate
.ends chargeamp_core

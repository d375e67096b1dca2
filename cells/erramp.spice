.subckt erramp vdd vss na nb gp gn cm outp outn cms cmi vref ib en

* bias reference
xdn0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmnp vbp ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xrp0 vdd sp0 vss sky130_fd_pr__res_high_po w=2.222 l=54   ; twice the second-stage strip
xdp0 vbp vbp sp0 vdd sky130_fd_pr__pfet_01v8 w=26.67 l=4 as=7.73 ad=7.73 ps=53.92 pd=53.92

* folding source reference
xmnf vbf ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xrf0 vdd sf0 vss sky130_fd_pr__res_high_po w=5.769 l=408.5   ; 5.2 times the source strip
xdf0 vbf vbf sf0 vdd sky130_fd_pr__pfet_01v8 w=192.3 l=5 as=55.77 ad=55.77 ps=385.18 pd=385.18

* folding current sources, 52 uA a side, so about 20 uA folds
* 0.24 V of degeneration needs a gate reference of its own and leaves vbf only 0.1 V above vss at ss -40 C
xrsa vdd sa vss sky130_fd_pr__res_high_po w=30 l=408.5   ; 12000 um2, 0.02 % of body resistance sigma
xrsb vdd sb vss sky130_fd_pr__res_high_po w=30 l=408.5
xmsa na vbf sa vdd sky130_fd_pr__pfet_01v8 w=1000 l=5 as=290 ad=290 ps=2000.58 pd=2000.58   ; 5000 um2 for matching, wider adds drain capacitance at na
xmsb nb vbf sb vdd sky130_fd_pr__pfet_01v8 w=1000 l=5 as=290 ad=290 ps=2000.58 pd=2000.58

* fold boost, off up to full scale
* a quarter-size copy of the input squarers on gp and gn against an equal pair on a lagged cm and a
* threshold from ib; above it the copy's excess goes seven times into na and nb alike, so the fold
* covers the squarers up to twice full scale without moving the balance
* the reference pair's gate lags cm as gp and gn do through rb, because a reference on cm itself
* closed a positive common-mode loop in deep overload
xrbq cm gq vss sky130_fd_pr__res_high_po w=0.35 l=1075   ; 1 mohm with the pair's gates and xcbq, the 1.4 us of rb with cc
xcbq gq vss sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
xmbq1 rr gq vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmbq2 rr gq vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmbth rr ib vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58   ; 1.9 uA, a quarter of the pair's 7.5 uA
xpbr rr rr vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xpbt rd rr vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmba rd gp vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmbb rd gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpbd rd rd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcbd vdd rd sky130_fd_pr__cap_mim_m3_1 w=50 l=50   ; 5 pF on the diode itself, so the copies carry its mean current and not that of a smoothed gate
xpba na rd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 m=7 as=5.8 ad=5.8 ps=40.58 pd=40.58
xpbb nb rd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 m=7 as=5.8 ad=5.8 ps=40.58 pd=40.58

* pmos cascodes in their own wells
xmca o1a vbpc na na sky130_fd_pr__pfet_01v8 w=200 l=0.15 as=58 ad=58 ps=400.58 pd=400.58   ; short channel for a low vsg, so na can sit 0.5 V below vdd
xmcb o1b vbpc nb nb sky130_fd_pr__pfet_01v8 w=200 l=0.15 as=58 ad=58 ps=400.58 pd=400.58

* cascode gate replica, holds na and nb 0.5 V below vdd
xrbc vdd sbc vss sky130_fd_pr__res_high_po w=1 l=306.2
xmbc vbpc vbpc sbc sbc sky130_fd_pr__pfet_01v8 w=46.3 l=0.15 as=13.43 ad=13.43 ps=93.18 pd=93.18
xmnbc vbpc ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* nmos cascode load, gates from the cmfb
xmnca o1a vbnc xa vss sky130_fd_pr__nfet_01v8 w=48 l=1 as=13.92 ad=13.92 ps=96.58 pd=96.58
xmncb o1b vbnc xb vss sky130_fd_pr__nfet_01v8 w=48 l=1 as=13.92 ad=13.92 ps=96.58 pd=96.58
xmnla xa vcmfb lsa vss sky130_fd_pr__nfet_01v8 w=64 l=8 as=18.56 ad=18.56 ps=128.58 pd=128.58   ; 512 um2, its gate capacitance sets the cmfb zero below
xmnlb xb vcmfb lsb vss sky130_fd_pr__nfet_01v8 w=64 l=8 as=18.56 ad=18.56 ps=128.58 pd=128.58
xrlta lsa la vss sky130_fd_pr__res_high_po w=22 l=160   ; 5.7 kohm in all, so at full cmfb drive a load still sinks 1.2 source currents at ss 85 C
xrltb lsb lb vss sky130_fd_pr__res_high_po w=22 l=160
xrla la vss vss sky130_fd_pr__res_high_po w=22 l=224.4   ; same resistance as a 5/50 um strip, the fold current ruler of the linearity bench
xrlb lb vss vss sky130_fd_pr__res_high_po w=22 l=224.4

* nmos cascode gate replica
xrpn vdd spn vss sky130_fd_pr__res_high_po w=1.111 l=54
xmpn vbnc vbp spn vdd sky130_fd_pr__pfet_01v8 w=13.33 l=4 as=3.87 ad=3.87 ps=27.24 pd=27.24
xdnc vbnc vbnc snc vss sky130_fd_pr__nfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xrnc snc vss vss sky130_fd_pr__res_high_po w=1 l=276   ; 0.45 V at xa covers the load degeneration

* second stage, 20 uA a side
xr2a vdd s2a vss sky130_fd_pr__res_high_po w=4.444 l=54
xr2b vdd s2b vss sky130_fd_pr__res_high_po w=4.444 l=54
xm2pa outp vbp s2a vdd sky130_fd_pr__pfet_01v8 w=53.33 l=4 as=15.47 ad=15.47 ps=107.24 pd=107.24
xm2pb outn vbp s2b vdd sky130_fd_pr__pfet_01v8 w=53.33 l=4 as=15.47 ad=15.47 ps=107.24 pd=107.24
xm2a outp o1a vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm2b outn o1b vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* miller compensation
xcma outp ma sky130_fd_pr__cap_mim_m3_1 w=63.25 l=63.25   ; 8 pF sets the loop crossover near 200 kHz at 400 fF
xcmb outn mb sky130_fd_pr__cap_mim_m3_1 w=63.25 l=63.25
xrza ma o1a vss sky130_fd_pr__res_high_po w=1 l=60   ; 20 kohm puts the zero above the second-stage pole
xrzb mb o1b vss sky130_fd_pr__res_high_po w=1 l=60

* cmfb sense, bypassed
xrsp outp cms vss sky130_fd_pr__res_high_po w=0.69 l=640
xrsn outn cms vss sky130_fd_pr__res_high_po w=0.69 l=640
xcsp outp cms sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xcsn outn cms sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1

* cmfb, integral path onto the load gates
xmc1 vcmfb cmi tc vss sky130_fd_pr__nfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58   ; its offset moves outp one to one
xmc2 dc2 vref tc vss sky130_fd_pr__nfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58
xmtc tc ib vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 as=9.28 ad=9.28 ps=64.58 pd=64.58   ; 20 uA restores the loop gain that the larger loads take
xmcp2 dc2 dc2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58   ; short, because the pole at dc2 is inside the common-mode loop
xmcp1 vcmfb dc2 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 as=11.6 ad=11.6 ps=80.58 pd=80.58
xrzc vcmfb zc vss sky130_fd_pr__res_high_po w=0.69 l=15.81   ; 7.5 kohm keeps the pole of the load gates above the common-mode crossover
xczc zc vss sky130_fd_pr__cap_mim_m3_1 w=173 l=173   ; 60 pF, zero near 350 kHz, which the 800 fF hold needs at ff -40 C

* cm held at the common-mode crossover
* the feedback squarers then see 0.35 rather than 0.54 of the outputs' common mode at 1 MHz, which is the
* positive common-mode loop through the squarers that the cmfb must override
xccm cm vss sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7   ; 10 pF

* common-mode rescue, on only when the load is nearly starved
* the cascode drain-to-well diodes hold o1a and o1b near na once the squarers take the whole source
* current, so the outputs themselves are pulled down
xmz z vcmfb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmiz z vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58   ; 0.5 uA, so xmz holds z low down to the 2 MHz dips of vcmfb in overload
xmqa outp z vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmqb outn z vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* polarity clamp, pulls o1a down once vo is below about -8 mV
xmk1 vdd outp tk vss sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmk2 dk outn tk vss sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmtk tk ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xdk dk dk vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmkm y dk vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmky y ib vss vss sky130_fd_pr__nfet_01v8 w=4.88 l=2 as=1.42 ad=1.42 ps=10.34 pd=10.34   ; 61 % of the tail trips at outp - outn = -16 mV
xcy y vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmcl o1a y scl vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrcl scl vss vss sky130_fd_pr__res_high_po w=0.69 l=42

* wire estimates
cw_o1a o1a vss 10f   ; estimate
cw_o1b o1b vss 10f   ; estimate
cw_outp outp vss 20f   ; estimate
cw_outn outn vss 20f   ; estimate
cw_vcmfb vcmfb vss 10f   ; estimate
cw_vbpc vbpc vss 10f   ; estimate
cw_vbnc vbnc vss 10f   ; estimate
cw_vbf vbf vss 10f   ; estimate
cw_y y vss 5f   ; estimate
cw_z z vss 5f   ; estimate
cw_rr rr vss 5f   ; estimate
cw_gq gq vss 5f   ; estimate
cw_rd rd vss 10f   ; estimate

* power-down
* o1a and o1b are clamped hard by the edge that releases the outputs, which then fall through
* 150 kohm, so the miller current keeps ma and mb within about 0.1 V of vss
* weak switches pull the mirror gates, and the cascode gates drift off through their own diodes
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
xoff_ib ib enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoff_vbp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoff_vbf vbf en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58   ; about 100 uA for the 85 pF of source gates
xoff_vcmfb vcmfb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoff_dc2 dc2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoff_dk dk en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoff_y y enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoff_z z enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoff_rd rd en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xoff_o1a o1a enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xoff_o1b o1b enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xoff_outp outp enb offp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58   ; on the output side, so that the strip's capacitance stays off the second-stage pole
xoff_outn outn enb offn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xroff_outp offp vss vss sky130_fd_pr__res_high_po w=0.69 l=320
xroff_outn offn vss vss sky130_fd_pr__res_high_po w=0.69 l=320
cw_enb enb vss 10f   ; estimate
.ends erramp

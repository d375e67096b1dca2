.subckt erramp vdd vss na nb outp outn cms cmi vref ib

* bias reference
xdn0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmnp vbp ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xrp0 vdd sp0 vss sky130_fd_pr__res_high_po w=2.222 l=54   ; 5.5 times the source strip
xdp0 vbp vbp sp0 vdd sky130_fd_pr__pfet_01v8 w=26.67 l=4 as=7.73 ad=7.73 ps=53.92 pd=53.92

* folding current sources, 55 uA a side, so 25 uA folds
* 80 mV of degeneration leaves the source 0.2 V of vsd at 1.62 V
xrsa vdd sa vss sky130_fd_pr__res_high_po w=12.22 l=54
xrsb vdd sb vss sky130_fd_pr__res_high_po w=12.22 l=54
xmsa na vbp sa vdd sky130_fd_pr__pfet_01v8 w=146.7 l=4 as=42.5 ad=42.5 ps=294 pd=294   ; 5.5 times the reference, because the squarers take up to 11 uA more at the 2 MHz peaks
xmsb nb vbp sb vdd sky130_fd_pr__pfet_01v8 w=146.7 l=4 as=42.5 ad=42.5 ps=294 pd=294

* pmos cascodes in their own wells
xmca o1a vbpc na na sky130_fd_pr__pfet_01v8 w=60 l=0.5 as=17.4 ad=17.4 ps=120.6 pd=120.6
xmcb o1b vbpc nb nb sky130_fd_pr__pfet_01v8 w=60 l=0.5 as=17.4 ad=17.4 ps=120.6 pd=120.6

* cascode gate replica, holds na and nb 0.3 V below vdd
xrbc vdd sbc vss sky130_fd_pr__res_high_po w=1 l=184
xmbc vbpc vbpc sbc sbc sky130_fd_pr__pfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.6 pd=40.6
xmnbc vbpc ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* nmos cascode load, gates from the cmfb
xmnca o1a vbnc xa vss sky130_fd_pr__nfet_01v8 w=24 l=1 as=6.96 ad=6.96 ps=48.58 pd=48.58   ; sinks more than a source at full cmfb drive, so a start from cm = 0 unlatches
xmncb o1b vbnc xb vss sky130_fd_pr__nfet_01v8 w=24 l=1 as=6.96 ad=6.96 ps=48.58 pd=48.58
xmnla xa vcmfb la vss sky130_fd_pr__nfet_01v8 w=32 l=4 as=9.28 ad=9.28 ps=64.58 pd=64.58
xmnlb xb vcmfb lb vss sky130_fd_pr__nfet_01v8 w=32 l=4 as=9.28 ad=9.28 ps=64.58 pd=64.58
xrla la vss vss sky130_fd_pr__res_high_po w=5 l=50   ; 50 mV, so the load still sinks a source current at ss 85 C
xrlb lb vss vss sky130_fd_pr__res_high_po w=5 l=50

* nmos cascode gate replica
xrpn vdd spn vss sky130_fd_pr__res_high_po w=1.111 l=54
xmpn vbnc vbp spn vdd sky130_fd_pr__pfet_01v8 w=13.33 l=4 as=3.87 ad=3.87 ps=27.24 pd=27.24
xdnc vbnc vbnc snc vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xrnc snc vss vss sky130_fd_pr__res_high_po w=1 l=184   ; 0.3 V keeps the load 50 mV out of triode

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
xmc1 vcmfb cmi tc vss sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmc2 dc2 vref tc vss sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmtc tc ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmcp2 dc2 dc2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmcp1 vcmfb dc2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xrzc vcmfb zc vss sky130_fd_pr__res_high_po w=0.69 l=212
xczc zc vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* common-mode rescue, on only when the load is nearly starved
* the cascode drain-to-well diodes hold o1a and o1b near na once the squarers take the whole source
* current, so the outputs themselves are pulled down
xmz z vcmfb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmiz z vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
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
cw_y y vss 5f   ; estimate
cw_z z vss 5f   ; estimate
.ends erramp

.subckt detcore vss gp gn outp outn cm na nb

* input squarers
xmp1 na gp vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 as=2.32 ad=4.64 ps=16.29 pd=32.58   ; 256 um2 for matching, W/L=1 keeps I near 15 uA
xmp2 na gn vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 as=2.32 ad=4.64 ps=16.29 pd=32.58

* feedback squarers
xmf1 nb fp vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 as=2.32 ad=4.64 ps=16.29 pd=32.58
xmf2 nb fn vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 as=2.32 ad=4.64 ps=16.29 pd=32.58

* divider outp-r1-fp-r2-cm-r2-fn-r1-outn, 10 kohm units
* units are 1.41 um wide so that the halves match to about 0.1 %
xr1p1 outp p1 vss sky130_fd_pr__res_high_po w=1.41 l=42
xr1p2 p1 p2 vss sky130_fd_pr__res_high_po w=1.41 l=42
xr1p3 p2 p3 vss sky130_fd_pr__res_high_po w=1.41 l=42
xr1p4 p3 p4 vss sky130_fd_pr__res_high_po w=1.41 l=42
xr1p5 p4 p5 vss sky130_fd_pr__res_high_po w=1.41 l=42
xr1p6 p5 p6 vss sky130_fd_pr__res_high_po w=1.41 l=42
xr1p7 p6 p7 vss sky130_fd_pr__res_high_po w=1.41 l=42
xr1p8 p7 p8 vss sky130_fd_pr__res_high_po w=1.41 l=42
xr1p9 p8 fp vss sky130_fd_pr__res_high_po w=1.41 l=42
xr2p1 fp q1 vss sky130_fd_pr__res_high_po w=1.41 l=42
xr2p2 q1 q2 vss sky130_fd_pr__res_high_po w=1.41 l=42
xr2p3 q2 q3 vss sky130_fd_pr__res_high_po w=1.41 l=42
xr2p4 q3 cm vss sky130_fd_pr__res_high_po w=1.41 l=42
xr2n4 cm r3 vss sky130_fd_pr__res_high_po w=1.41 l=42
xr2n3 r3 r2 vss sky130_fd_pr__res_high_po w=1.41 l=42
xr2n2 r2 r1 vss sky130_fd_pr__res_high_po w=1.41 l=42
xr2n1 r1 fn vss sky130_fd_pr__res_high_po w=1.41 l=42
xr1n9 fn n8 vss sky130_fd_pr__res_high_po w=1.41 l=42
xr1n8 n8 n7 vss sky130_fd_pr__res_high_po w=1.41 l=42
xr1n7 n7 n6 vss sky130_fd_pr__res_high_po w=1.41 l=42
xr1n6 n6 n5 vss sky130_fd_pr__res_high_po w=1.41 l=42
xr1n5 n5 n4 vss sky130_fd_pr__res_high_po w=1.41 l=42
xr1n4 n4 n3 vss sky130_fd_pr__res_high_po w=1.41 l=42
xr1n3 n3 n2 vss sky130_fd_pr__res_high_po w=1.41 l=42
xr1n2 n2 n1 vss sky130_fd_pr__res_high_po w=1.41 l=42
xr1n1 n1 outn vss sky130_fd_pr__res_high_po w=1.41 l=42

.ends detcore

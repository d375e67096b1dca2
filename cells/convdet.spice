.subckt convdet vdd vss inp inn vg out

* coupling and gate bias, as for the detector's input pair
xccp inp gp sky130_fd_pr__cap_mim_m3_1 w=79.2 l=79.2   ; 12.6 pF, as the detector
xccn inn gn sky130_fd_pr__cap_mim_m3_1 w=79.2 l=79.2
xrbp vg gp vss sky130_fd_pr__res_high_po w=0.35 l=107.5   ; 100 kohm, as the detector
xrbn vg gn vss sky130_fd_pr__res_high_po w=0.35 l=107.5

* squarer pair
xm1 out gp vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 as=4.64 ad=4.64 ps=32.58 pd=32.58
xm2 out gn vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 as=4.64 ad=4.64 ps=32.58 pd=32.58

* load and ripple filter
xrload vdd out vss sky130_fd_pr__res_high_po w=1.41 l=120   ; 28 kohm leaves the drain 0.12 V above vov + 0.1 V at ss 85 C, 200 fF
xcfilter out vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 m=22   ; 440 pF, rc above 8 us at ff -40 C keeps 2 MHz ripple under 2 % of the 200 fF change

* wire estimates
cw_gp gp vss 15f   ; estimate
cw_gn gn vss 15f   ; estimate
cw_out out vss 20f   ; estimate
.ends convdet

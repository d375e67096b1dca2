.subckt detector vdd vss vp vn outp outn cm vref ib en

* coupling and gate bias of the input squarers
xccp vp gp sky130_fd_pr__cap_mim_m3_1 w=79.2 l=79.2   ; 12.6 pF, over 5 Cox W L of a squarer at the low cap corner and ff oxide
xccn vn gn sky130_fd_pr__cap_mim_m3_1 w=79.2 l=79.2
xrbp cm gp vss sky130_fd_pr__res_high_po w=0.35 l=107.5   ; 100 kohm, 1.4 us with Cc and Cgg, so the gates follow cm soon after an overload and less common-mode noise reaches them
xrbn cm gn vss sky130_fd_pr__res_high_po w=0.35 l=107.5

xcore vss gp gn outp outn cm na nb detcore
xamp vdd vss na nb gp gn cm outp outn cms cms vref ib en erramp

cw_gp gp vss 15f   ; estimate
cw_gn gn vss 15f   ; estimate
.ends detector

dumlaw detector loops at 400 fF
.include ../cells/bias.spice
.include ../cells/chargeamp.spice
.include ../cells/detcore.spice
.include ../cells/erramp.spice
.include ../cells/filter.spice
.include bridge.inc

.param dcap=400
.param tone=1m

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
iref vdd iref 10u

xbias vdd 0 iref vcm ib_ca ib_det ib_flt en bias
xca vdd 0 inp inn outp_ca outn_ca ib_ca en chargeamp

* detector with both loops opened
* differential: series tones between the amplifier outputs (outp, outn) and the divider and filter (xp, xn)
* common mode: the cmfb sense node cms against the cmfb input cmi, for tian injection
xccp outp_ca gp sky130_fd_pr__cap_mim_m3_1 w=79.2 l=79.2
xccn outn_ca gn sky130_fd_pr__cap_mim_m3_1 w=79.2 l=79.2
xrbp cm gp 0 sky130_fd_pr__res_high_po w=0.35 l=107.5
xrbn cm gn 0 sky130_fd_pr__res_high_po w=0.35 l=107.5
* gate offsets through rb, 0 except in the common-mode loop's operating point
igap cm gp dc 0
igan gn cm dc 0
xcore 0 gp gn xp xn cm na nb detcore
xamp vdd 0 na nb gp gn cm outp outn cms cmi vcm ib_det en erramp
vcminj cmi cms dc 0 ac 0
icminj 0 cmi dc 0 ac 0
vtp0 ip0 outp dc 0 sin(0 {tone} 50000)
vtp1 ip1 ip0 dc 0 sin(0 {tone} 100000)
vtp2 ip2 ip1 dc 0 sin(0 {tone} 200000)
vtp3 ip3 ip2 dc 0 sin(0 {tone} 400000)
vtp4 xp ip3 dc 0 sin(0 {tone} 800000)
vtn0 in0 outn dc 0 sin(0 {-tone} 50000)
vtn1 in1 in0 dc 0 sin(0 {-tone} 100000)
vtn2 in2 in1 dc 0 sin(0 {-tone} 200000)
vtn3 in3 in2 dc 0 sin(0 {-tone} 400000)
vtn4 xn in3 dc 0 sin(0 {-tone} 800000)
xflt vdd 0 xp vout ib_flt en filter

* coupling ratio probes, a squarer at vgsq and a copy of cc
vgq gq vcm dc 0 ac 0
xsq sqd gq 0 0 sky130_fd_pr__nfet_01v8 w=16 l=16 as=4.64 ad=4.64 ps=32.58 pd=32.58
vsqd sqd 0 0.7
vcc ccp 0 dc 0 ac 0
xccprobe ccp 0 sky130_fd_pr__cap_mim_m3_1 w=79.2 l=79.2

.control
set wr_singlescale

* coupling ratio
alter vgq ac=1
alter vcc ac=1
ac lin 1 10k 10k
let cgg = mag(i(vgq))/(2*pi*10k)
let cc = mag(i(vcc))/(2*pi*10k)
let cc_cgg = cc/cgg
echo cc_cgg = $&cc_cgg
op
let vth = @m.xsq.msky130_fd_pr__nfet_01v8[vth]
set squarer_vth = $&vth
alter vgq ac=0
alter vcc ac=0

* differential loop, tones with the carrier present
save v(xp) v(xn) v(outp) v(outn) v(na) v(nb) v(vcm) v(xamp.vbpc) v(gp) v(gn) v(cm) v(cms) v(cmi) i(vcminj)
tran 10n 120u 0 20n
meas tran na_min min v(na) from=100u to=120u
meas tran nb_min min v(nb) from=100u to=120u
meas tran vbpc avg v(xamp.vbpc) from=100u to=120u
meas tran vgsq avg v(vcm) from=100u to=120u
let sq_margin_mv = 1000*(min(na_min, nb_min)-(vgsq-$squarer_vth)-0.1)
let vbpc_mv = 1000*vbpc
echo sq_margin_mv = $&sq_margin_mv
echo vbpc_mv = $&vbpc_mv
let vx = v(xp)-v(xn)
let vy = v(outp)-v(outn)
wrdata dmloop.txt vx vy

* common-mode loop, tian, in the 400 fF state of the run above
* without carrier the solver stops at the polarity clamp or on the slow drift near vo = 0, and the row is
* for normal operation: igap and igan hold the gates at cm +- the run's rms gate swing, which gives the
* squarers the run's mean square and vo, and the carrier leaves their common-mode gain as it is
let gp_sq = (v(gp)-v(cm))^2
let gn_sq = (v(gn)-v(cm))^2
meas tran gp_ms avg gp_sq from=100u to=120u
meas tran gn_ms avg gn_sq from=100u to=120u
meas tran vo_tran avg vy from=100u to=120u
let cm_state_tran_gate_mv = 1000*sqrt((gp_ms+gn_ms)/2)
let cm_state_tran_vo_mv = 1000*vo_tran
echo cm_state_tran_gate_mv = $&cm_state_tran_gate_mv
echo cm_state_tran_vo_mv = $&cm_state_tran_vo_mv
set gate_mv = $&cm_state_tran_gate_mv
set tran_vo_mv = $&cm_state_tran_vo_mv
* the offset currents, set again with the rb of the corner
let ig = 1e-3*cm_state_tran_gate_mv/100k
set ig = $&ig
alter igap dc = $ig
alter igan dc = $ig
op
let igp = $ig*$gate_mv/(1000*(v(gp)-v(cm)))
let ign = $ig*$gate_mv/(1000*(v(cm)-v(gn)))
alter igap dc = $&igp
alter igan dc = $&ign
op
* the state: vo above 0 and within 1 % of the run's mean, else no loop gain and the run fails
let cm_state_gate_mv = 500*(v(gp)-v(gn))
let cm_state_vo_mv = 1000*(v(outp)-v(outn))
let cm_state_err_pct = 100*(cm_state_vo_mv/$tran_vo_mv - 1)
echo cm_state_gate_mv = $&cm_state_gate_mv
echo cm_state_vo_mv = $&cm_state_vo_mv
echo cm_state_err_pct = $&cm_state_err_pct
if (cm_state_vo_mv > 0) & (mag(cm_state_err_pct) < 1)
  alter vcminj ac=1
  ac dec 20 1k 100meg
  let tv = -v(cms)/v(cmi)
  set tv_plot = $curplot
  alter vcminj ac=0
  alter icminj ac=1
  ac dec 20 1k 100meg
  let tv_re = real({$tv_plot}.tv)
  let tv_im = imag({$tv_plot}.tv)
  let iy_re = real(i(vcminj))
  let iy_im = imag(i(vcminj))
  wrdata cmloop.txt tv_re tv_im iy_re iy_im
  alter icminj ac=0
else
  echo Error: the operating point of the common-mode loop is not the 400 fF state and no loop gain is written
end
.endc
.end

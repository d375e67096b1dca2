dumlaw linearity at 50, 100, 200 and 400 fF
.include ../cells/bias.spice
.include ../cells/chargeamp.spice
.include ../cells/detcore.spice
.include ../cells/erramp.spice
.include ../cells/filter.spice
.include ../cells/detector.spice
.include ../cells/dumlaw.spice

.param dcap=200
.param c0=2p

vdd vdd 0 {vdd}
iref vdd iref 10u

* sensor bridge, kit mim so that it follows the cap corner of cf
vexp exp 0 dc 0.9 sin(0.9 0.9 1meg)
vexn exn 0 dc 0.9 sin(0.9 -0.9 1meg)
rexp exp exp_b 100
rexn exn exn_b 100
xcsp exp_b inp sky130_fd_pr__cap_mim_m3_1 w={sqrt((c0+dcap*1e-15)/2e-15)} l={sqrt((c0+dcap*1e-15)/2e-15)}
xcsn exp_b inn sky130_fd_pr__cap_mim_m3_1 w={sqrt((c0-dcap*1e-15)/2e-15)} l={sqrt((c0-dcap*1e-15)/2e-15)}
xcrp exn_b inp sky130_fd_pr__cap_mim_m3_1 w={sqrt(c0/2e-15)} l={sqrt(c0/2e-15)}
xcrn exn_b inn sky130_fd_pr__cap_mim_m3_1 w={sqrt(c0/2e-15)} l={sqrt(c0/2e-15)}

xdut vdd 0 inp inn iref vout vcm dumlaw

* adc sampling load
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xcref vcm 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62

* ruler for the folded current, a copy of the load degeneration strip at 10 uA
iruler 0 ruler 10u
xruler ruler 0 0 sky130_fd_pr__res_high_po w=5 l=50

.control
save v(vout) v(vcm) v(xdut.xdet.xamp.la) v(xdut.xdet.xamp.lb) v(ruler)
foreach level 50 100 200 400
  alterparam dcap=$level
  reset
  tran 10n 100u 0 20n
  let vo = v(vout)-v(vcm)
  meas tran out avg vo from=90u to=100u
  meas tran vmax max vo from=95u to=100u
  meas tran vmin min vo from=95u to=100u
  meas tran la_min min v(xdut.xdet.xamp.la) from=95u to=100u
  meas tran lb_min min v(xdut.xdet.xamp.lb) from=95u to=100u
  meas tran ruler_v avg v(ruler) from=95u to=100u
  let out_mv = 1000*out
  let ripple_mvpp = 1000*(vmax-vmin)
  let fold_ua = 10*min(la_min, lb_min)/ruler_v
  echo level $level $&out_mv $&ripple_mvpp $&fold_ua
end
.endc
.end

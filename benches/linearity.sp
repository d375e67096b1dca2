dumlaw linearity at 50, 100, 200 and 400 fF
.include ../cells/bias.spice
.include ../cells/chargeamp.spice
.include ../cells/detcore.spice
.include ../cells/erramp.spice
.include ../cells/filter.spice
.include ../cells/detector.spice
.include ../cells/dumlaw.spice
.include bridge.inc

.param dcap=200

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
iref vdd iref 10u

xdut vdd 0 inp inn iref vout vcm en dumlaw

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

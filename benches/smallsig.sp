dumlaw small-signal conformance at 0 to 400 fF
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

.control
save v(vout) v(vcm)
foreach level 0 20 50 100 200 400
  alterparam dcap=$level
  reset
  tran 10n 100u 0 20n
  let vo = v(vout)-v(vcm)
  meas tran out avg vo from=90u to=100u
  let out_mv = 1000*out
  echo level $level $&out_mv
end
.endc
.end

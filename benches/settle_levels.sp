dumlaw settling time against the final level, falls from 400 fF
.include ../cells/bias.spice
.include ../cells/chargeamp.spice
.include ../cells/detcore.spice
.include ../cells/erramp.spice
.include ../cells/filter.spice
.include ../cells/detector.spice
.include ../cells/dumlaw.spice
.include bridge.inc

.param dcap=100
.param dstep={400-dcap}
.param tstep=60u
.param rise=0

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
iref vdd iref 10u

xdut vdd 0 inp inn iref vout vcm en dumlaw

.include step.inc

.control
save v(vout) v(vcm)
set wr_singlescale
foreach final 25 50 100 200 300
  alterparam dcap=$final
  reset
  tran 10n 120u 0 20n
  let vo = v(vout)-v(vcm)
  wrdata fall_$final vo
end
.endc
.end

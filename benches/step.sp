dumlaw dC step from 100 to 300 fF
.include ../cells/bias.spice
.include ../cells/chargeamp.spice
.include ../cells/detcore.spice
.include ../cells/erramp.spice
.include ../cells/filter.spice
.include ../cells/detector.spice
.include ../cells/dumlaw.spice
.include bridge.inc

.param dcap=100
.param dstep=200
.param tstep=60u
.param rise=1

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
iref vdd iref 10u

xdut vdd 0 inp inn iref vout vcm en dumlaw

.include step.inc

.control
save v(vout) v(vcm)
set wr_singlescale

* steady levels of the same deck, added capacitors held and driven
alterparam tstep=1
reset
tran 10n 100u 0 20n
let vo = v(vout)-v(vcm)
meas tran low avg vo from=90u to=100u
set low = $&low
alterparam tstep=0
reset
tran 10n 100u 0 20n
let vo = v(vout)-v(vcm)
meas tran high avg vo from=90u to=100u
set high = $&high

* the step
alterparam tstep=60u
reset
tran 10n 120u 0 20n
let vo = v(vout)-v(vcm)
meas tran before avg vo from=55u to=60u
meas tran after avg vo from=110u to=120u
wrdata step.txt vo

let low_mv = 1000*$low
let high_mv = 1000*$high
let before_mv = 1000*before
let after_mv = 1000*after
let level_err_pct = 100*max(abs(before/$low - 1), abs(after/$high - 1))
echo low_mv = $&low_mv
echo high_mv = $&high_mv
echo before_mv = $&before_mv
echo after_mv = $&after_mv
echo level_err_pct = $&level_err_pct
.endc
.end

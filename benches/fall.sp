dumlaw dC falls from 300 to 100 fF and from 600 to 100 fF, and an 800 fF hold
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

* 300 to 100 fF, after a steady 100 fF run with the added capacitors held
alterparam tstep=0
reset
tran 10n 100u 0 20n
let vo = v(vout)-v(vcm)
meas tran low200 avg vo from=90u to=100u
set low200 = $&low200
alterparam tstep=60u
reset
tran 10n 120u 0 20n
let vo = v(vout)-v(vcm)
meas tran after200 avg vo from=110u to=120u
set after200 = $&after200
wrdata fall300.txt vo

* 600 to 100 fF, overload recovery
alterparam dstep=500
alterparam tstep=0
reset
tran 10n 100u 0 20n
let vo = v(vout)-v(vcm)
meas tran low500 avg vo from=90u to=100u
set low500 = $&low500
alterparam tstep=60u
reset
tran 10n 120u 0 20n
let vo = v(vout)-v(vcm)
meas tran before500 avg vo from=55u to=60u
meas tran after500 avg vo from=110u to=120u
wrdata fall600.txt vo

let over_mv = 1000*before500
let after_mv = 1000*after500
let fall_level_err_pct = 100*max(abs($after200/$low200 - 1), abs(after500/$low500 - 1))
echo over_mv = $&over_mv
echo after_mv = $&after_mv
echo fall_level_err_pct = $&fall_level_err_pct

* 800 fF held, twice full scale
alterparam dstep=700
reset
tran 10n 60u 0 20n
let vo = v(vout)-v(vcm)
meas tran hold800 avg vo from=40u to=60u
let hold800_mv = 1000*hold800
echo hold800_mv = $&hold800_mv
wrdata hold800.txt vo
.endc
.end

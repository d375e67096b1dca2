dumlaw wake-up from power-down at 200 fF
.include ../cells/bias.spice
.include ../cells/chargeamp.spice
.include ../cells/detcore.spice
.include ../cells/erramp.spice
.include ../cells/filter.spice
.include ../cells/detector.spice
.include ../cells/dumlaw.spice
.include bridge.inc

.param dcap=200
.param awake=0
.param tdown=1u
.param tup=5u

vdd vdd 0 {vdd}

* enable from a cmos driver, low from tdown to tup; awake = 0 starts the run powered down
ven en_s 0 pwl(0 {awake*vdd} {tdown} {awake*vdd} {tdown+100n} 0 {tup} 0 {tup+100n} {vdd})
ren en_s en 1k

* reference generator, switched by the same enable, on its own supply
vref_supply ref_supply 0 {vdd}
iref ref_supply iref pwl(0 {awake*10u} {tdown} {awake*10u} {tdown+100n} 0 {tup} 0 {tup+100n} 10u)
rref ref_supply iref 50meg   ; output resistance of the reference

xdut vdd 0 inp inn iref vout vcm en dumlaw

.control
save v(vout) v(vcm)
set wr_singlescale

* long power-down: the run starts from the powered-down operating point
tran 10n 135u 0 20n
let vo = v(vout)-v(vcm)
meas tran down_out avg vo from=0 to=5u
let down_mv = 1000*down_out
echo down_mv = $&down_mv
wrdata wake_long.txt vo

* 2 us low pulse from the settled 200 fF output
alterparam awake=1
alterparam tdown=80u
alterparam tup=82u
reset
tran 10n 212u 0 20n
let vo = v(vout)-v(vcm)
meas tran before avg vo from=70u to=80u
let before_mv = 1000*before
echo before_mv = $&before_mv
wrdata wake_pulse.txt vo
.endc
.end

dumlaw output at 200 fF with the carrier at 0.9, 1.0 and 1.1 MHz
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

* the last 10 us hold a whole number of carrier periods at each frequency
tran 10n 100u 0 20n
let vo = v(vout)-v(vcm)
meas tran nominal avg vo from=90u to=100u
set nominal = $&nominal
alterparam fcar=0.9meg
reset
tran 10n 100u 0 20n
let vo = v(vout)-v(vcm)
meas tran low avg vo from=90u to=100u
set low = $&low
alterparam fcar=1.1meg
reset
tran 10n 100u 0 20n
let vo = v(vout)-v(vcm)
meas tran high avg vo from=90u to=100u

let out_1m_mv = 1000*$nominal
let out_0m9_mv = 1000*$low
let out_1m1_mv = 1000*high
let carrier_dev_pct = 100*max(abs($low/$nominal - 1), abs(high/$nominal - 1))
echo out_1m_mv = $&out_1m_mv
echo out_0m9_mv = $&out_0m9_mv
echo out_1m1_mv = $&out_1m1_mv
echo carrier_dev_pct = $&carrier_dev_pct
.endc
.end

dumlaw output at 200 fF through 100 mV supply steps
.include ../cells/bias.spice
.include ../cells/chargeamp.spice
.include ../cells/detcore.spice
.include ../cells/erramp.spice
.include ../cells/filter.spice
.include ../cells/detector.spice
.include ../cells/dumlaw.spice
.include bridge.inc

.param dcap=200

* 100 mV in 1 us toward the middle of the supply range, and back 50 us later
.param dvdd={vdd < 1.7 ? 0.1 : -0.1}
vdd vdd 0 pwl(0 {vdd} 80u {vdd} 81u {vdd+dvdd} 130u {vdd+dvdd} 131u {vdd})
ven en_s 0 pwl(0 {vdd} 80u {vdd} 81u {vdd+dvdd} 130u {vdd+dvdd} 131u {vdd})
ren en_s en 1k
iref vdd iref 10u

xdut vdd 0 inp inn iref vout vcm en dumlaw

.control
save v(vout) v(vcm) v(vdd)
set wr_singlescale
tran 10n 180u 0 20n
let vo = v(vout)-v(vcm)
wrdata supply.txt vo
meas tran vdd_low min v(vdd)
meas tran vdd_high max v(vdd)
let supply_step_mv = 1000*(vdd_high - vdd_low)
echo supply_step_mv = $&supply_step_mv
.endc
.end

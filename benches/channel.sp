dumlaw channel at 200 fF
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
tran 10n 100u 0 20n
let vo = v(vout)-v(vcm)
meas tran out200 avg vo from=90u to=100u
meas tran idd avg i(vdd) from=90u to=100u
let out200_mv = 1000*out200
let power_uw = -1e6*idd*v(vdd)[0]
echo out200_mv = $&out200_mv
echo power_uw = $&power_uw
.endc
.end

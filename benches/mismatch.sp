dumlaw detector output at 200 fF, and the channel output at 50, 20 and 0 fF, for mismatch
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
save v(xdut.outp) v(vcm) v(vout)
tran 10n 60u 0 20n
let vd = v(xdut.outp)-v(vcm)
meas tran det200 avg vd from=50u to=60u
let det200_mv = 1000*det200
echo det200_mv = $&det200_mv

* reported only: channel output at low levels and with no carrier
alterparam dcap=50
reset
tran 10n 100u 0 20n
let vo = v(vout)-v(vcm)
meas tran out50 avg vo from=90u to=100u
let out50_mv = 1000*out50
echo out50_mv = $&out50_mv
alterparam dcap=20
reset
tran 10n 100u 0 20n
let vo = v(vout)-v(vcm)
meas tran out20 avg vo from=90u to=100u
let out20_mv = 1000*out20
echo out20_mv = $&out20_mv
alterparam dcap=0
reset
tran 10n 40u 0 20n
let vo = v(vout)-v(vcm)
meas tran zero avg vo from=30u to=40u
let zero_mv = 1000*zero
echo zero_mv = $&zero_mv
.endc
.end

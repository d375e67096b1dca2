dumlaw channel at 200 fF with a fixed-value sensor
.include ../cells/bias.spice
.include ../cells/chargeamp.spice
.include ../cells/detcore.spice
.include ../cells/erramp.spice
.include ../cells/filter.spice
.include ../cells/detector.spice
.include ../cells/dumlaw.spice
.include carrier.inc

* off-chip sensor c0 +- dcap and reference pair c0, plain capacitors that keep their value at every corner
csp exp_b inp {c0+dcap*1e-15}
csn exp_b inn {c0-dcap*1e-15}
crp exn_b inp {c0}
crn exn_b inn {c0}

.param dcap=200

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
iref vdd iref 10u

xdut vdd 0 inp inn iref vout vcm en dumlaw

.control
tran 10n 100u 0 20n
let vo = v(vout)-v(vcm)
meas tran fixed200 avg vo from=90u to=100u
let fixed200_mv = 1000*fixed200
echo fixed200_mv = $&fixed200_mv
.endc
.end

.include {ROOT}/cells/detector.spice
.include {ROOT}/cells/dumlaw.spice
.include {ROOT}/benches/bridge.inc

.param dcap=200

vdd vdd 0 {vdd}
iref vdd iref 10u

xdut vdd 0 inp inn iref vout vcm dumlaw

.control
set num_threads=1
tran 10n 100u 0 20n
let vo = v(vout)-v(vcm)
meas tran out200 avg vo from=90u to=100u
let out200_mv = 1000*out200
echo out200_mv = $&out200_mv
.endc
.end

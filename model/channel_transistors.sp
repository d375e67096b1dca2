.include {ROOT}/cells/detector.spice
.include {ROOT}/cells/dumlaw.spice
.include {ROOT}/benches/bridge.inc

.param dcap={DCAP}

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
iref vdd iref 10u

xdut vdd 0 inp inn iref vout vcm en dumlaw

.control
set num_threads=1
tran 10n {STOP}u 0 20n
let vo = v(vout)-v(vcm)
meas tran out avg vo from={FROM}u to={STOP}u
let out_mv = 1000*out
echo out_mv = $&out_mv
.endc
.end

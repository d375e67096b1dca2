.include {ROOT}/benches/bridge.inc

.param dcap=0

vdd vdd 0 {vdd}
iref vdd iref 10u

ndut vdd 0 inp inn iref vout vcm dumlaw_card
.model dumlaw_card dumlaw_model vx={vx} cf={cf} rf={rf} eps_ca={eps_ca}
+ ka={ka} e0={e0} gl={gl} f0={f0} qf={qf} vos={vos} dcm={dcm} vcm0={vcm0}

* small levels settle slowly (time constant 1/(2 gl Vo)), so every point runs 600 us
* the driver writes one run for each level below
.control
{RUNS}
.endc
.end

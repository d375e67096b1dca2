.include {ROOT}/benches/bridge.inc

.param dcap=200

* en and the reference current fall at en_fall and rise at en_rise (beyond the run unless set)
.param en_fall=1 en_rise=2
vdd vdd 0 {vdd}
ven en_s 0 pwl(0 {vdd} {en_fall} {vdd} {en_fall + 100n} 0 {en_rise} 0 {en_rise + 100n} {vdd})
ren en_s en 1k
iref vdd iref pwl(0 10u {en_fall} 10u {en_fall + 100n} 0 {en_rise} 0 {en_rise + 100n} 10u)

ndut vdd 0 inp inn iref vout vcm en dumlaw_card
* fitted parameters only; gin, vclamp, rout and idd keep the model's defaults
.model dumlaw_card dumlaw_model vx={vx} cf={cf} rf={rf} eps_ca={eps_ca}
+ ka={ka} e0={e0} gl={gl} f0={f0} qf={qf} vos={vos} dcm={dcm} vcm0={vcm0}

* the driver writes the runs: the 200 fF point, or one run a level of the dC sweep
* ndut#vo is the model's detector output, outp - cm on the transistors
.control
{RUNS}
.endc
.end

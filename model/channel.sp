.include {ROOT}/benches/bridge.inc

.param dcap=200

vdd vdd 0 {vdd}
iref vdd iref 10u

ndut vdd 0 inp inn iref vout vcm dumlaw_card
* fitted parameters only; gin, vclamp, rout and idd keep the model's defaults
.model dumlaw_card dumlaw_model vx={vx} cf={cf} rf={rf} eps_ca={eps_ca}
+ ka={ka} e0={e0} gl={gl} f0={f0} qf={qf} vos={vos} dcm={dcm} vcm0={vcm0}

* the driver writes the runs: the 200 fF point, or one run a level of the dC sweep
* ndut#vo is the model's detector output, outp - cm on the transistors
.control
{RUNS}
.endc
.end

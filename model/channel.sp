.include {ROOT}/benches/bridge.inc

.param dcap=200

vdd vdd 0 {vdd}
iref vdd iref 10u

ndut vdd 0 inp inn iref vout vcm dumlaw_card
* fitted parameters only; gin, vclamp, rout and idd keep the model's defaults
.model dumlaw_card dumlaw_model vx={vx} cf={cf} rf={rf} eps_ca={eps_ca}
+ ka={ka} e0={e0} gl={gl} f0={f0} qf={qf} vos={vos} dcm={dcm} vcm0={vcm0}

* ndut#vo is the model's detector output, outp - cm on the transistors
.control
tran 10n 100u 0 10n
let vo = v(vout)-v(vcm)
meas tran out200 avg vo from=90u to=100u
meas tran ripple_outp pp ndut#vo from=96u to=100u
let out200_mv = 1000*out200
let ripple_outp_mvpp = 1000*ripple_outp
echo out200_mv = $&out200_mv
echo ripple_outp_mvpp = $&ripple_outp_mvpp
.endc
.end

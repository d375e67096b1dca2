dumlaw power-down entered from 400 fF with the carrier running
.include ../cells/bias.spice
.include ../cells/chargeamp.spice
.include ../cells/detcore.spice
.include ../cells/erramp.spice
.include ../cells/filter.spice
.include ../cells/detector.spice
.include ../cells/dumlaw.spice
.include bridge.inc

.param dcap=400
.param tdown=90u
.param thold=40u

vdd vdd 0 {vdd}

* enable from a cmos driver, falls once the 400 fF output has settled
ven en_s 0 pwl(0 {vdd} {tdown} {vdd} {tdown+100n} 0)
ren en_s en 1k

* reference generator, switched off by the same enable, on its own supply
vref_supply ref_supply 0 {vdd}
iref ref_supply iref pwl(0 10u {tdown} 10u {tdown+100n} 0)
rref ref_supply iref 50meg   ; output resistance of the reference

xdut vdd 0 inp inn iref vout vcm en dumlaw

.control
save v(vdd) i(vdd) v(vout) v(vcm) v(inp) v(inn) v(xdut.outp) v(xdut.outn) v(xdut.xdet.gp) v(xdut.xdet.gn)
+ v(xdut.xdet.xamp.o1a) v(xdut.xdet.xamp.o1b) v(xdut.xflt.xamplifier.o1)
+ v(xdut.outp_ca) v(xdut.outn_ca) v(xdut.cm) v(xdut.xdet.xamp.ma) v(xdut.xdet.xamp.mb)
+ v(xdut.xflt.xnetwork.x) v(xdut.xflt.y) v(xdut.xflt.xamplifier.z)
+ v(xdut.xca.xcore.t1) v(xdut.xca.xcore.t2) v(xdut.xca.xcore.t3)
tran 10n 130u 0 20n

* settled level before the power-down
let vo = v(vout)-v(vcm)
meas tran out400 avg vo from=80u to=90u
let out400_mv = 1000*out400
echo out400_mv = $&out400_mv

* supply current at the end of the hold
meas tran idd avg i(vdd) from=125u to=130u
let powerdown_ua = -1e6*idd
echo powerdown_ua = $&powerdown_ua

* outputs at the end of the hold
meas tran vout_end avg v(vout) from=129u to=130u
meas tran vcm_end avg v(vcm) from=129u to=130u
let outputs_mv = 1000*max(abs(vout_end), abs(vcm_end))
echo outputs_mv = $&outputs_mv

* least margin to -0.3 V and vdd + 0.3 V over the whole run
let supply = v(vdd)[0]
let low = vecmin(v(inp))
let low = min(low, vecmin(v(inn)))
let low = min(low, vecmin(v(xdut.outp)))
let low = min(low, vecmin(v(xdut.outn)))
let low = min(low, vecmin(v(xdut.xdet.gp)))
let low = min(low, vecmin(v(xdut.xdet.gn)))
let low = min(low, vecmin(v(xdut.xdet.xamp.o1a)))
let low = min(low, vecmin(v(xdut.xdet.xamp.o1b)))
let low = min(low, vecmin(v(xdut.xflt.xamplifier.o1)))
let high = vecmax(v(inp))
let high = max(high, vecmax(v(inn)))
let high = max(high, vecmax(v(xdut.outp)))
let high = max(high, vecmax(v(xdut.outn)))
let high = max(high, vecmax(v(xdut.xdet.gp)))
let high = max(high, vecmax(v(xdut.xdet.gn)))
let high = max(high, vecmax(v(xdut.xdet.xamp.o1a)))
let high = max(high, vecmax(v(xdut.xdet.xamp.o1b)))
let high = max(high, vecmax(v(xdut.xflt.xamplifier.o1)))
let least_mv = 1000*low
let most_mv = 1000*high
let rails_mv = 1000*min(low + 0.3, supply + 0.3 - high)
echo least_mv = $&least_mv
echo most_mv = $&most_mv
echo rails_mv = $&rails_mv

* inner nodes, printed only
let inner = vecmin(v(xdut.outp_ca))
let inner = min(inner, vecmin(v(xdut.outn_ca)))
let inner = min(inner, vecmin(v(xdut.cm)))
let inner = min(inner, vecmin(v(xdut.xdet.xamp.ma)))
let inner = min(inner, vecmin(v(xdut.xdet.xamp.mb)))
let inner = min(inner, vecmin(v(xdut.xflt.xnetwork.x)))
let inner = min(inner, vecmin(v(xdut.xflt.y)))
let inner = min(inner, vecmin(v(xdut.xflt.xamplifier.z)))
let inner = min(inner, vecmin(v(xdut.xca.xcore.t1)))
let inner = min(inner, vecmin(v(xdut.xca.xcore.t2)))
let inner = min(inner, vecmin(v(xdut.xca.xcore.t3)))
let inner_least_mv = 1000*inner
echo inner_least_mv = $&inner_least_mv
.endc
.end

dumlaw power-up at zero carrier, then 50 fF and 200 fF
.include ../cells/bias.spice
.include ../cells/chargeamp.spice
.include ../cells/detcore.spice
.include ../cells/erramp.spice
.include ../cells/filter.spice
.include ../cells/detector.spice
.include ../cells/dumlaw.spice
.include bridge.inc

.param dcap=50
.param tramp=1u

vdd vdd 0 pwl(0 0 {tramp} {vdd})
ven en_s 0 pwl(0 0 {tramp} {vdd})
ren en_s en 1k
iref vdd iref pwl(0 0 {tramp} 10u)

xdut vdd 0 inp inn iref vout vcm en dumlaw

.control
save v(vout) v(vcm)
set wr_singlescale

* zero carrier until 100 us, then 50 fF
alterparam tcarrier=100u
reset
tran 10n 250u 0 20n uic
let vo = v(vout)-v(vcm)
wrdata carrier.txt vo

* the same start, then 200 fF
alterparam dcap=200
reset
tran 10n 250u 0 20n uic
let vo = v(vout)-v(vcm)
wrdata carrier200.txt vo

* this part's own 200 fF output, from its operating point
alterparam tcarrier=0
reset
tran 10n 100u 0 20n
let vo = v(vout)-v(vcm)
wrdata steady200.txt vo
.endc
.end

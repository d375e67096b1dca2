dumlaw start-up from a supply ramp
.include ../cells/bias.spice
.include ../cells/chargeamp.spice
.include ../cells/detcore.spice
.include ../cells/erramp.spice
.include ../cells/filter.spice
.include ../cells/detector.spice
.include ../cells/dumlaw.spice
.include bridge.inc

.param dcap=200
.param tramp=1u
.param forcelow=0
.param forcehigh=0
.param eplus=0
.param eminus=0

vdd vdd 0 pwl(0 0 {tramp} {vdd})
ven en_s 0 pwl(0 0 {tramp} {vdd})
ren en_s en 1k
iref vdd iref pwl(0 0 {tramp} 10u)

xdut vdd 0 inp inn iref vout vcm en dumlaw

* forced starts, cm and both outputs held at a rail until 10 us
vfl fl 0 pwl(0 {forcelow*vdd} 10u {forcelow*vdd} 10.005u 0)
vfh fh 0 pwl(0 {vdd*(1-forcehigh)} 10u {vdd*(1-forcehigh)} 10.005u {vdd})
xflc xdut.xdet.cm fl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
xflp xdut.xdet.outp fl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
xfln xdut.xdet.outn fl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
xfhc xdut.xdet.cm fh vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58
xfhp xdut.xdet.outp fh vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58
xfhn xdut.xdet.outn fh vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 as=11.6 ad=11.6 ps=80.58 pd=80.58

* quiescent imbalance of about +-7e-4 V2, 0.17 uA taken from one summing node
iep xdut.xdet.na 0 {eplus}
iem xdut.xdet.nb 0 {eminus}

.control
save v(vout) v(vcm)
set wr_singlescale

* supply ramps and forced starts, 200 fF carrier from the start
tran 10n 150u 0 20n uic
let vo = v(vout)-v(vcm)
wrdata ramp_fast.txt vo
alterparam tramp=100u
reset
tran 10n 250u 0 20n uic
let vo = v(vout)-v(vcm)
wrdata ramp_slow.txt vo
alterparam tramp=1u
alterparam forcelow=1
reset
tran 10n 150u 0 20n uic
let vo = v(vout)-v(vcm)
wrdata force_low.txt vo
alterparam forcelow=0
alterparam forcehigh=1
reset
tran 10n 150u 0 20n uic
let vo = v(vout)-v(vcm)
wrdata force_high.txt vo
alterparam forcehigh=0

* power-up at zero carrier, carrier applied at 100 us
alterparam tcarrier=100u
alterparam dcap=50
reset
tran 10n 250u 0 20n uic
let vo = v(vout)-v(vcm)
wrdata carrier.txt vo
alterparam dcap=200
alterparam eplus=0.17u
reset
tran 10n 250u 0 20n uic
let vo = v(vout)-v(vcm)
wrdata carrier_eplus.txt vo
alterparam eplus=0
alterparam eminus=0.17u
reset
tran 10n 250u 0 20n uic
let vo = v(vout)-v(vcm)
wrdata carrier_eminus.txt vo
.endc
.end

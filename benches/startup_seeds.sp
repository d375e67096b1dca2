dumlaw power-up at zero carrier, then 50 fF
.include ../cells/bias.spice
.include ../cells/chargeamp.spice
.include ../cells/detcore.spice
.include ../cells/erramp.spice
.include ../cells/filter.spice
.include ../cells/detector.spice
.include ../cells/dumlaw.spice

.param dcap=50
.param c0=2p
.param tramp=1u
.param tcarrier=100u

vdd vdd 0 pwl(0 0 {tramp} {vdd})
iref vdd iref pwl(0 0 {tramp} 10u)

* sensor bridge, kit mim so that it follows the cap corner of cf
vexp exp 0 dc 0.9 sin(0.9 0.9 1meg {tcarrier})
vexn exn 0 dc 0.9 sin(0.9 -0.9 1meg {tcarrier})
rexp exp exp_b 100
rexn exn exn_b 100
xcsp exp_b inp sky130_fd_pr__cap_mim_m3_1 w={sqrt((c0+dcap*1e-15)/2e-15)} l={sqrt((c0+dcap*1e-15)/2e-15)}
xcsn exp_b inn sky130_fd_pr__cap_mim_m3_1 w={sqrt((c0-dcap*1e-15)/2e-15)} l={sqrt((c0-dcap*1e-15)/2e-15)}
xcrp exn_b inp sky130_fd_pr__cap_mim_m3_1 w={sqrt(c0/2e-15)} l={sqrt(c0/2e-15)}
xcrn exn_b inn sky130_fd_pr__cap_mim_m3_1 w={sqrt(c0/2e-15)} l={sqrt(c0/2e-15)}

xdut vdd 0 inp inn iref vout vcm dumlaw

* adc sampling load
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xcref vcm 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62


.control
save v(vout) v(vcm)
set wr_singlescale
tran 10n 250u 0 20n uic
let vo = v(vout)-v(vcm)
wrdata carrier.txt vo
.endc
.end

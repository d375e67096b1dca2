dumlaw channel at 200 fF
.include ../cells/bias.spice
.include ../cells/chargeamp.spice
.include ../cells/detcore.spice
.include ../cells/erramp.spice
.include ../cells/filter.spice
.include ../cells/detector.spice
.include ../cells/dumlaw.spice

.param dcap=200
.param c0=2p

vdd vdd 0 {vdd}
iref vdd iref 10u

* sensor bridge, kit mim so that it follows the cap corner of cf
vexp exp 0 dc 0.9 sin(0.9 0.9 1meg)
vexn exn 0 dc 0.9 sin(0.9 -0.9 1meg)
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
tran 10n 100u 0 20n
let vo = v(vout)-v(vcm)
meas tran out200 avg vo from=90u to=100u
meas tran idd avg i(vdd) from=90u to=100u
let out200_mv = 1000*out200
let power_uw = -1e6*idd*v(vdd)[0]
echo out200_mv = $&out200_mv
echo power_uw = $&power_uw
.endc
.end

dumlaw detector output at 200 fF, for mismatch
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
save v(xdut.outp) v(vcm)
tran 10n 60u 0 20n
let vd = v(xdut.outp)-v(vcm)
meas tran det200 avg vd from=50u to=60u
let det200_mv = 1000*det200
echo det200_mv = $&det200_mv
.endc
.end

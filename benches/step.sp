dumlaw dC step from 100 to 300 fF
.include ../cells/bias.spice
.include ../cells/chargeamp.spice
.include ../cells/detcore.spice
.include ../cells/erramp.spice
.include ../cells/filter.spice
.include ../cells/detector.spice
.include ../cells/dumlaw.spice

.param dcap=100
.param c0=2p
.param dstep=200f

vdd vdd 0 {vdd}
iref vdd iref 10u

* sensor bridge, kit mim so that it follows the cap corner of cf
vexp exp 0 dc 0.9 sin(0.9 0.9 1meg)
vexn exn 0 dc 0.9 sin(0.9 -0.9 1meg)
rexp exp exp_b 100
rexn exn exn_b 100
xcsp exp_b inp sky130_fd_pr__cap_mim_m3_1 w={sqrt((c0+dcap*1e-15)/2e-15)} l={sqrt((c0+dcap*1e-15)/2e-15)}
xcsn exp_b inn sky130_fd_pr__cap_mim_m3_1 w={sqrt((c0-dcap*1e-15-dstep)/2e-15)} l={sqrt((c0-dcap*1e-15-dstep)/2e-15)}
xcrp exn_b inp sky130_fd_pr__cap_mim_m3_1 w={sqrt(c0/2e-15)} l={sqrt(c0/2e-15)}
xcrn exn_b inn sky130_fd_pr__cap_mim_m3_1 w={sqrt(c0/2e-15)} l={sqrt(c0/2e-15)}

xdut vdd 0 inp inn iref vout vcm dumlaw

* adc sampling load
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xcref vcm 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62


* step switches, +200 fF onto the inp arm and -200 fF off the inn arm at 60 us
* each switch sits on the virtual-ground side, so 1.8 V of gate drive turns it fully on
vsw swon 0 pulse(0 {vdd} 60u 5n 5n 1 2)
vswb swoff 0 pulse({vdd} 0 60u 5n 5n 1 2)
xcadd exp_b addp sky130_fd_pr__cap_mim_m3_1 w={sqrt(dstep/2e-15)} l={sqrt(dstep/2e-15)}
xswadd addp swon inp 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xccut exp_b cutn sky130_fd_pr__cap_mim_m3_1 w={sqrt(dstep/2e-15)} l={sqrt(dstep/2e-15)}
xswcut cutn swoff inn 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
.control
save v(vout) v(vcm)
set wr_singlescale
tran 10n 120u 0 20n
let vo = v(vout)-v(vcm)
meas tran before avg vo from=55u to=60u
meas tran after avg vo from=110u to=120u
let before_mv = 1000*before
let after_mv = 1000*after
echo before_mv = $&before_mv
echo after_mv = $&after_mv
wrdata step.txt vo
.endc
.end

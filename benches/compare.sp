dumlaw channel with the conventional detector on its charge amplifier
.include ../cells/bias.spice
.include ../cells/chargeamp.spice
.include ../cells/detcore.spice
.include ../cells/erramp.spice
.include ../cells/filter.spice
.include ../cells/detector.spice
.include ../cells/dumlaw.spice
.include ../cells/convdet.spice

.param dcap=200f
.param c0=2p

vdd vdd 0 {vdd}
iref vdd iref 10u

* sensor bridge, kit mim so that it follows the cap corner of cf
vexp exp 0 dc 0.9 sin(0.9 0.9 1meg)
vexn exn 0 dc 0.9 sin(0.9 -0.9 1meg)
rexp exp exp_b 100
rexn exn exn_b 100
xcsp exp_b inp sky130_fd_pr__cap_mim_m3_1 w={sqrt((c0+dcap)/2e-15)} l={sqrt((c0+dcap)/2e-15)}
xcsn exp_b inn sky130_fd_pr__cap_mim_m3_1 w={sqrt((c0-dcap)/2e-15)} l={sqrt((c0-dcap)/2e-15)}
xcrp exn_b inp sky130_fd_pr__cap_mim_m3_1 w={sqrt(c0/2e-15)} l={sqrt(c0/2e-15)}
xcrn exn_b inn sky130_fd_pr__cap_mim_m3_1 w={sqrt(c0/2e-15)} l={sqrt(c0/2e-15)}

* channel, joined as in dumlaw so that the charge amplifier outputs are reachable
xbias vdd 0 iref vcm ib_ca ib_det ib_flt bias
xca vdd 0 inp inn outp_ca outn_ca ib_ca chargeamp
xdet vdd 0 outp_ca outn_ca outp outn cm vcm ib_det detector
xflt vdd 0 outp vout ib_flt filter
cw_outp_ca outp_ca 0 20f   ; estimate
cw_outn_ca outn_ca 0 20f   ; estimate
cw_vcm vcm 0 20f   ; estimate

* conventional detector on the same charge amplifier outputs
xconv vdd 0 outp_ca outn_ca vcm out convdet

* adc sampling load
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xcref vcm 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62

.control
alterparam dcap=0
reset
tran 10n 80u 0 20n
meas tran level0 avg v(out) from=70u to=80u
set level0 = $&level0

alterparam dcap=200f
reset
tran 10n 80u 0 20n
meas tran level200 avg v(out) from=70u to=80u

let conv0_mv = 1000*$level0
let conv200_mv = 1000*level200
let conv_mv = conv0_mv - conv200_mv
echo conv_mv = $&conv_mv
echo conv0_mv = $&conv0_mv
echo conv200_mv = $&conv200_mv
.endc
.end

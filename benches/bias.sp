bias block from 1 us and 100 us supply ramps
.include ../cells/bias.spice

* 1 us ramp
vdd vdd 0 pwl(0 0 1u {vdd})
ven en_s 0 pwl(0 0 1u {vdd})
ren en_s en 1k
iref vdd iref pwl(0 0 1u 10u)
xbias vdd 0 iref vgsq ib_ca ib_det ib_flt en bias

* consumers
vmeter_ca ib_ca load_ca 0
vmeter_det ib_det load_det 0
vmeter_flt ib_flt load_flt 0
xload_ca load_ca load_ca 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
xload_det load_det load_det 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
xload_flt load_flt load_flt 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
cwire_ca ib_ca 0 20f
cwire_det ib_det 0 20f
cwire_flt ib_flt 0 20f
xsample vgsq 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
cwire_vgsq vgsq 0 50f

* squarer at vgsq
vdrain drain 0 0.7
xsq drain vgsq 0 0 sky130_fd_pr__nfet_01v8 w=16 l=16 as=4.64 ad=4.64 ps=32.58 pd=32.58

* 100 us ramp
vdd_slow vdd_slow 0 pwl(0 0 100u {vdd})
ven_slow en_slow_s 0 pwl(0 0 100u {vdd})
ren_slow en_slow_s en_slow 1k
iref_slow vdd_slow iref_slow pwl(0 0 100u 10u)
xbias_slow vdd_slow 0 iref_slow vgsq_slow ib_ca_slow ib_det_slow ib_flt_slow en_slow bias
xload_ca_slow ib_ca_slow ib_ca_slow 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
xload_det_slow ib_det_slow ib_det_slow 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
xload_flt_slow ib_flt_slow ib_flt_slow 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
xsample_slow vgsq_slow 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.control
save all @m.xsq.msky130_fd_pr__nfet_01v8[vth] @m.xsq.msky130_fd_pr__nfet_01v8[id]
tran 10n 150u 0 100n

* settled values
meas tran mean_vgsq avg v(vgsq) from=140u to=150u
meas tran mean_vth avg @m.xsq.msky130_fd_pr__nfet_01v8[vth] from=140u to=150u
meas tran mean_isq avg @m.xsq.msky130_fd_pr__nfet_01v8[id] from=140u to=150u
meas tran mean_ib_ca avg i(vmeter_ca) from=140u to=150u
meas tran mean_ib_det avg i(vmeter_det) from=140u to=150u
meas tran mean_ib_flt avg i(vmeter_flt) from=140u to=150u
meas tran mean_idd avg i(vdd) from=140u to=150u
meas tran mean_vgsq_slow avg v(vgsq_slow) from=140u to=150u
meas tran mean_load_slow avg v(ib_ca_slow) from=140u to=150u

* start-up, the last exit from a 1 % band
let error_vgsq = abs(v(vgsq)/mean_vgsq - 1)
let error_ib = abs(i(vmeter_ca)/mean_ib_ca - 1)
let band_fast = (error_vgsq + error_ib + abs(error_vgsq - error_ib))/2
let error_vgsq_slow = abs(v(vgsq_slow)/mean_vgsq_slow - 1)
let error_ib_slow = abs(v(ib_ca_slow)/mean_load_slow - 1)
let band_slow = (error_vgsq_slow + error_ib_slow + abs(error_vgsq_slow - error_ib_slow))/2
meas tran settle_fast when band_fast=0.01 cross=last
meas tran settle_slow when band_slow=0.01 cross=last

let vov_mv = 1000*(mean_vgsq - mean_vth)
let vgsq_mv = 1000*mean_vgsq
let ib_ca_ua = 1e6*mean_ib_ca
let ib_det_ua = 1e6*mean_ib_det
let ib_flt_ua = 1e6*mean_ib_flt
let idd_ua = -1e6*mean_idd
let isq_ua = 1e6*mean_isq
let up_fast_us = 1e6*settle_fast
let up_slow_us = 1e6*settle_slow
echo vov_mv = $&vov_mv
echo vgsq_mv = $&vgsq_mv
echo ib_ca_ua = $&ib_ca_ua
echo ib_det_ua = $&ib_det_ua
echo ib_flt_ua = $&ib_flt_ua
echo idd_ua = $&idd_ua
echo isq_ua = $&isq_ua
echo up_fast_us = $&up_fast_us
echo up_slow_us = $&up_slow_us
.endc
.end

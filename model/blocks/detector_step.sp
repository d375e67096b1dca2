.include {ROOT}/cells/detector.spice
.param amplitude=0.1 rise=0.05 tstep=40u fcar=1meg

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
iref vdd iref 10u
xbias vdd 0 iref vcm ib_ca ib_det ib_flt en bias
xload_ca ib_ca ib_ca 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58

* carrier at the 200 fF level, 5 % more from a whole period on, through 100 ohm
vsp sp0 0 dc 0.85 sin(0.85 {amplitude} {fcar})
vsn sn0 0 dc 0.85 sin(0.85 {-amplitude} {fcar})
vstepp sp sp0 dc 0 sin(0 {rise*amplitude} {fcar} {tstep})
vstepn sn sn0 dc 0 sin(0 {-rise*amplitude} {fcar} {tstep})
rsp sp vp 100
rsn sn vn 100
cw_vp vp 0 20f
cw_vn vn 0 20f

xdet vdd 0 vp vn outp outn cm vcm ib_det en detector

* filter and adc load
xflt vdd 0 outp vout ib_flt en filter
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xcref vcm 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
cw_vcm vcm 0 20f

.control
set num_threads=1
save outp cm
tran 10n 65u 0 20n

* carrier-period means on a 10 ns grid, before the step, after it and each period from it on
linearize outp cm
let vo = v(outp)-v(cm)
let before = mean(vo[3500,3999])
let after = mean(vo[6000,6499])
echo before = $&before
echo after = $&after
let k = 1
while k <= 20
  let first = 3900 + 100*k
  let period = mean(vo[first,first+99])
  echo period_$&k = $&period
  let k = k + 1
end
.endc
.end

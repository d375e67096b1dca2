.include {ROOT}/cells/detector.spice
.param amplitude=0.05 fcar=1meg

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
iref vdd iref 10u
xbias vdd 0 iref vcm ib_ca ib_det ib_flt en bias
xload_ca ib_ca ib_ca 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58

* charge amplifier outputs, a differential carrier through 100 ohm
vsp sp 0 dc 0.85 sin(0.85 {amplitude} {fcar})
vsn sn 0 dc 0.85 sin(0.85 {-amplitude} {fcar})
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
save vp vn outp cm vcm

* 50 mV a side, near the 100 fF level, longer because the loop is slow near zero output
tran 10n 90u 0 20n
linearize vp vn outp cm vcm
let side = (v(vp)-v(vn))/2
let vo = v(outp)-v(cm)
let vpk = sqrt(2*mean(side[8000,8999]^2))
let vo_late = mean(vo[8000,8999])
let vo_early = mean(vo[7000,7999])
let cm_offset = mean(v(cm)[8000,8999]-v(vcm)[8000,8999])
echo vpk_low = $&vpk
echo vo_low = $&vo_late
echo vo_low_early = $&vo_early
echo cm_offset_low = $&cm_offset

* 150 mV a side, near the 300 fF level
alterparam amplitude=0.15
reset
tran 10n 60u 0 20n
linearize vp vn outp cm vcm
let side = (v(vp)-v(vn))/2
let vo = v(outp)-v(cm)
let vpk = sqrt(2*mean(side[5000,5999]^2))
let vo_late = mean(vo[5000,5999])
let vo_early = mean(vo[4000,4999])
let cm_offset = mean(v(cm)[5000,5999]-v(vcm)[5000,5999])
echo vpk_high = $&vpk
echo vo_high = $&vo_late
echo vo_high_early = $&vo_early
echo cm_offset_high = $&cm_offset
.endc
.end

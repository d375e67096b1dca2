vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
iref vdd iref 10u
xbias vdd 0 iref vgsq ib_ca ib_det ib_flt en bias
xload_ca ib_ca ib_ca 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
xload_det ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58

* detector output through 10 kohm, set to vgsq + 0.2 V once the bias is solved
vsource source 0 dc 1.1 ac 1
rsource source in 10k
xflt vdd 0 in out ib_flt en filter

* adc sampling load and its reference
xcload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xcref vgsq 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62

.control
set num_threads=1
op
let level = v(vgsq)+0.2
alter vsource dc = $&level
op
let vos = v(out)-v(in)
let vin = v(in)
echo vin = $&vin
echo vos = $&vos
ac dec 10 10k 300k
let k = 0
while k < length(frequency)
  let f = real(frequency[k])
  let hre = real(v(out)[k]/v(source)[k])
  let him = imag(v(out)[k]/v(source)[k])
  echo freq_$&k = $&f
  echo re_$&k = $&hre
  echo im_$&k = $&him
  let k = k + 1
end
.endc
.end

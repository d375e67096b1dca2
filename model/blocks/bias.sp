vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
iref vdd iref 10u
xbias vdd 0 iref vgsq ib_ca ib_det ib_flt en bias

* consumers and the adc reference load, as the bias bench
xload_ca ib_ca ib_ca 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
xload_det ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
xload_flt ib_flt ib_flt 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
xsample vgsq 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
vdrain drain 0 0.7
xsq drain vgsq 0 0 sky130_fd_pr__nfet_01v8 w=16 l=16 as=4.64 ad=4.64 ps=32.58 pd=32.58

.control
set num_threads=1
op
let vgsq = v(vgsq)
echo vgsq = $&vgsq
.endc
.end

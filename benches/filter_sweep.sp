filter input swept across the detector output range
.include ../cells/filter.spice

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
ibias vdd ib 10u

* detector output through 10 kohm
vsource source 0 dc 0.85
rsource source in 10k

xdut vdd 0 in out ib en filter

* sampling load
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
cw_load out 0 20f

.control
foreach device xmbias xmtail xmsinkc xmsinkp xm1 xm2 xm7 xm8 xm9
  save @m.xdut.xamplifier.{$device}.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xamplifier.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
end
foreach device xmbiasc xmbiasp xm5 xm6 xm10
  save @m.xdut.xamplifier.{$device}.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xamplifier.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
end
save in out
dc vsource 0.85 1.35 0.005

* gain error against the first point
let error = v(out) - v(in)
let deviation = abs(error - error[0])
let gain_err_pct = 100*vecmax(deviation)/0.5

* least headroom over the sweep
let margin = 10
foreach device xmbias xmtail xmsinkc xmsinkp xm1 xm2 xm7 xm8 xm9
  let headroom = abs(@m.xdut.xamplifier.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xamplifier.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
  let margin = min(margin, vecmin(headroom))
end
foreach device xmbiasc xmbiasp xm5 xm6 xm10
  let headroom = abs(@m.xdut.xamplifier.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xamplifier.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
  let margin = min(margin, vecmin(headroom))
end
let margin_mv = 1000*margin

echo gain_err_pct = $&gain_err_pct
echo margin_mv = $&margin_mv
.endc
.end

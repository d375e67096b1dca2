dumlaw channel with the conventional detector on its charge amplifier
.include ../cells/bias.spice
.include ../cells/chargeamp.spice
.include ../cells/detcore.spice
.include ../cells/erramp.spice
.include ../cells/filter.spice
.include ../cells/detector.spice
.include ../cells/dumlaw.spice
.include ../cells/convdet.spice
.include bridge.inc

.param dcap=200

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
iref vdd iref 10u

* channel, joined as in dumlaw so that the charge amplifier outputs are reachable
xbias vdd 0 iref vcm ib_ca ib_det ib_flt en bias
xca vdd 0 inp inn outp_ca outn_ca ib_ca en chargeamp
xdet vdd 0 outp_ca outn_ca outp outn cm vcm ib_det en detector
xflt vdd 0 outp vout ib_flt en filter
cw_outp_ca outp_ca 0 20f   ; estimate
cw_outn_ca outn_ca 0 20f   ; estimate
cw_vcm vcm 0 20f   ; estimate

* conventional detector on the same charge amplifier outputs
xconv vdd 0 outp_ca outn_ca vcm out convdet

.control
alterparam dcap=0
reset
tran 10n 80u 0 20n
meas tran level0 avg v(out) from=70u to=80u
set level0 = $&level0

alterparam dcap=200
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

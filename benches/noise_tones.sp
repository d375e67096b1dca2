dumlaw tones through the two linearized noise paths at 200 fF
.include ../cells/bias.spice
.include ../cells/chargeamp.spice
.include ../cells/detcore.spice
.include ../cells/erramp.spice
.include ../cells/filter.spice
.include ../cells/detector.spice
.include bridge.inc

.param dcap=200

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
iref vdd iref 10u

* the channel, charge amplifier outputs at the top
xbias vdd 0 iref vcm ib_ca ib_det ib_flt en bias
xca vdd 0 inp inn outp_ca outn_ca ib_ca en chargeamp
xdet vdd 0 outp_ca outn_ca outp outn cm vcm ib_det en detector
xflt vdd 0 outp vout ib_flt en filter
cw_outp_ca outp_ca 0 20f
cw_outn_ca outn_ca 0 20f
cw_vcm vcm 0 20f

* differential sideband 20 kHz above the carrier, about 1 mV a side
isbp 0 inp dc 0 sin(0 11.5n 1.02meg)
isbn 0 inn dc 0 sin(0 -11.5n 1.02meg)

* common-mode tone at 30 kHz on the charge amplifier outputs
icmp 0 outp_ca dc 0 sin(0 0.5u 30k)
icmn 0 outn_ca dc 0 sin(0 0.5u 30k)

.control
save v(vout) v(vcm) v(outp_ca) v(outn_ca)
tran 10n 180u 0 20n
let vo = v(vout)-v(vcm)
let cm_ca = (v(outp_ca)+v(outn_ca))/2
let dm_ca = v(outp_ca)-v(outn_ca)

* amplitudes over 80 to 180 us, a whole number of periods of every tone and of the carrier
let window = 100u
let vo_in = vo*sin(2*pi*20k*time)
let vo_quad = vo*cos(2*pi*20k*time)
meas tran s integ vo_in from=80u to=180u
meas tran c integ vo_quad from=80u to=180u
let out_20k = 2*sqrt(s^2 + c^2)/window
let vo_in = vo*sin(2*pi*30k*time)
let vo_quad = vo*cos(2*pi*30k*time)
meas tran s integ vo_in from=80u to=180u
meas tran c integ vo_quad from=80u to=180u
let out_30k = 2*sqrt(s^2 + c^2)/window
let cm_in = cm_ca*sin(2*pi*30k*time)
let cm_quad = cm_ca*cos(2*pi*30k*time)
meas tran s integ cm_in from=80u to=180u
meas tran c integ cm_quad from=80u to=180u
let cm_30k = 2*sqrt(s^2 + c^2)/window
let dm_in = dm_ca*sin(2*pi*1.02meg*time)
let dm_quad = dm_ca*cos(2*pi*1.02meg*time)
meas tran s integ dm_in from=80u to=180u
meas tran c integ dm_quad from=80u to=180u
let sideband = 2*sqrt(s^2 + c^2)/window
meas tran out_avg avg vo from=80u to=180u

let out_mv = 1000*out_avg
let sideband_mv = 1000*sideband
let cm_tone_mv = 1000*cm_30k
let mixed_gain_20k = out_20k/sideband
let cm_gain_30k = out_30k/cm_30k
echo out_mv = $&out_mv
echo sideband_mv = $&sideband_mv
echo cm_tone_mv = $&cm_tone_mv
echo mixed_gain_20k = $&mixed_gain_20k
echo cm_gain_30k = $&cm_gain_30k
.endc
.end

dumlaw output noise estimate at 200 fF from .noise, detector linearized at its operating point
.include ../cells/bias.spice
.include ../cells/chargeamp.spice
.include ../cells/detcore.spice
.include ../cells/erramp.spice
.include ../cells/filter.spice
.include ../cells/detector.spice
.include ../cells/dumlaw.spice
.include bridge.inc

.param dcap=200

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
iref vdd iref 10u

xbias vdd 0 iref vcm ib_ca ib_det ib_flt en bias
cw_vcm vcm 0 20f

* charge amplifier on the bridge, loaded by a copy of the detector input
* the copy's gate bias is a buffered vcm, so that its coupling current stays out of vcm
xca vdd 0 inp inn outp_ca outn_ca ib_ca en chargeamp
cw_outp_ca outp_ca 0 20f
cw_outn_ca outn_ca 0 20f
xclp outp_ca glp sky130_fd_pr__cap_mim_m3_1 w=79.2 l=79.2
xcln outn_ca gln sky130_fd_pr__cap_mim_m3_1 w=79.2 l=79.2
xrlp cml glp 0 sky130_fd_pr__res_high_po w=0.35 l=107.5
xrln cml gln 0 sky130_fd_pr__res_high_po w=0.35 l=107.5
xmlp vdd glp 0 0 sky130_fd_pr__nfet_01v8 w=16 l=16 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmln vdd gln 0 0 sky130_fd_pr__nfet_01v8 w=16 l=16 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmlbp vdd glp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58   ; the fold boost's copy of the squarers
xmlbn vdd gln 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
cw_glp glp 0 15f
cw_gln gln 0 15f
ecml cml 0 vcm 0 1

* its common mode alone drives the detector couplings
* a differential carrier and its differential noise reach the squarers only through the square,
* which .noise cannot follow, so that share is estimated in the control section
ecmp cmh 0 outp_ca 0 0.5
ecmn cmx cmh outn_ca 0 0.5
vplate cmca cmx dc 0 ac 0

* detector input, gates held at cm +- delta/2 by dc instead of the carrier
* delta = sqrt(2) a v gives the pair the mean square of the 200 fF carrier
vdelta delta 0 dc 0 ac 0
edp gp gxp delta 0 0.5
edn gxn gn delta 0 0.5
xccp cmca gxp sky130_fd_pr__cap_mim_m3_1 w=79.2 l=79.2
xccn cmca gxn sky130_fd_pr__cap_mim_m3_1 w=79.2 l=79.2
xrbp cm gxp 0 sky130_fd_pr__res_high_po w=0.35 l=107.5
xrbn cm gxn 0 sky130_fd_pr__res_high_po w=0.35 l=107.5
cw_gp gp 0 15f
cw_gn gn 0 15f
cshortp gxp 0 1f   ; raised to 1 F for the gain from delta alone
cshortn gxn 0 1f

xcore 0 gp gn outp outn cm na nb detcore
xamp vdd 0 na nb gp gn cm outp outn cms cms vcm ib_det en erramp
xflt vdd 0 outp vout ib_flt en filter

* kit strips on 1 uA, for their noise against 4kT/R: an rb strip, rf and a four-unit divider arm
* the corner models leave the strips noisy, so the circuit above needs no noise sources of its own
ichk1 0 chk1 dc 1u ac 0
xchk1 chk1 0 0 sky130_fd_pr__res_high_po w=0.35 l=107.5
ichk2 0 chk2 dc 1u ac 0
xchk2 chk2 0 0 sky130_fd_pr__res_high_po w=0.35 l=1404
ichk3 0 chk3 dc 1u ac 0
xchk3a chk3 c3a 0 sky130_fd_pr__res_high_po w=1.41 l=42
xchk3b c3a c3b 0 sky130_fd_pr__res_high_po w=1.41 l=42
xchk3c c3b c3c 0 sky130_fd_pr__res_high_po w=1.41 l=42
xchk3d c3c 0 0 sky130_fd_pr__res_high_po w=1.41 l=42
btemp temperature 0 v = temper

* the whole channel on a bridge of its own, for the 200 fF output that the linearized operating
* point must reproduce
rexpc exp exp_c 100
rexnc exn exn_c 100
xcspc exp_c inpc sky130_fd_pr__cap_mim_m3_1 w={sqrt((c0+dcap*1e-15)/2e-15)} l={sqrt((c0+dcap*1e-15)/2e-15)}
xcsnc exp_c innc sky130_fd_pr__cap_mim_m3_1 w={sqrt((c0-dcap*1e-15)/2e-15)} l={sqrt((c0-dcap*1e-15)/2e-15)}
xcrpc exn_c inpc sky130_fd_pr__cap_mim_m3_1 w={sqrt(c0/2e-15)} l={sqrt(c0/2e-15)}
xcrnc exn_c innc sky130_fd_pr__cap_mim_m3_1 w={sqrt(c0/2e-15)} l={sqrt(c0/2e-15)}
irefc vdd irefc 10u
xdut vdd 0 inpc innc irefc voutc vcmc en dumlaw
xcloadc voutc 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xcrefc vcmc 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62

.control
* charge amplifier output and coupling ratio at the carrier
alter vexp acmag = 0.9
alter vexn acmag = 0.9
alter vexn acphase = 180
ac lin 1 1meg 1meg
let carrier_diff = mag(v(outp_ca)-v(outn_ca))
let coupling = mag(v(glp)-v(gln))/carrier_diff
let delta = sqrt(2)*coupling*carrier_diff/2
let ca_out_mv = 1000*carrier_diff/2
let delta_mv = 1000*delta
echo ca_out_mv = $&ca_out_mv
echo coupling = $&coupling
echo delta_mv = $&delta_mv
set coupling = $&coupling
alter vexp acmag = 0
alter vexn acmag = 0

* operating point, against the channel's 200 fF output
alter vdelta dc = $&delta
op
let vo_mv = 1000*(v(outp)-v(cm))
let out_mv = 1000*(v(vout)-v(vcm))
echo vo_mv = $&vo_mv
echo out_mv = $&out_mv
set out_mv = $&out_mv
let four_kt = 4*boltz*(v(temperature) + 273.15)
set four_kt = $&four_kt
set plot_op = $curplot

* strip noise against 4kT/R
foreach strip 1 2 3
  setplot $plot_op
  let r_strip = v(chk$strip)/1u
  set r_strip = $&r_strip
  noise v(chk$strip) ichk$strip dec 1 1k 10k
  setplot previous
  let ratio = onoise_spectrum[0]/sqrt($four_kt*$r_strip)
  set ratio$strip = $&ratio
end
setplot $plot_op
let strip_noise_err_pct = 100*max(abs($ratio1 - 1), max(abs($ratio2 - 1), abs($ratio3 - 1)))
echo thermal_check_rb = $ratio1
echo thermal_check_rf = $ratio2
echo thermal_check_arm = $ratio3
echo strip_noise_err_pct = $&strip_noise_err_pct

* detector, bias and filter, charge amplifier decoupled
alter ecmp gain = 0
alter ecmn gain = 0
noise v(vout,vcm) vdelta dec 20 100 10meg
setplot previous
let det_1k_nv = 1e9*onoise_spectrum[20]
let det_10k_nv = 1e9*onoise_spectrum[40]
echo det_1k_nv = $&det_1k_nv
echo det_10k_nv = $&det_10k_nv
set det_1k_nv = $&det_1k_nv
set det_10k_nv = $&det_10k_nv
noise v(vout,vcm) vdelta dec 20 100 1meg 1
print all > contributions_detector.txt
let det_uv = 1e6*onoise_total
echo det_uv = $&det_uv
set det_uv = $&det_uv

* charge amplifier common mode on the couplings as well
alter ecmp gain = 0.5
alter ecmn gain = 0.5
noise v(vout,vcm) vdelta dec 20 100 10meg
setplot previous
let linear_1k_nv = 1e9*onoise_spectrum[20]
let linear_10k_nv = 1e9*onoise_spectrum[40]
let ca_cm_1k_nv = sqrt(linear_1k_nv^2 - $det_1k_nv^2)
let ca_cm_10k_nv = sqrt(linear_10k_nv^2 - $det_10k_nv^2)
echo ca_cm_1k_nv = $&ca_cm_1k_nv
echo ca_cm_10k_nv = $&ca_cm_10k_nv
set linear_1k_nv = $&linear_1k_nv
set linear_10k_nv = $&linear_10k_nv
noise v(vout,vcm) vdelta dec 20 100 1meg 1
print all > contributions.txt
let linear_uv = 1e6*onoise_total
let ca_cm_uv = sqrt(linear_uv^2 - $det_uv^2)
echo ca_cm_uv = $&ca_cm_uv
set linear_uv = $&linear_uv

* gain from the coupling plates' common mode, for the tone check
alter vplate acmag = 1
ac lin 1 30k 30k
let cm_gain_30k = mag(v(vout)-v(vcm))
echo cm_gain_30k = $&cm_gain_30k
alter vplate acmag = 0

* charge amplifier differential noise about the carrier
noise v(outp_ca,outn_ca) vdelta lin 3 0.9meg 1.1meg
setplot previous
let ca_900k_nv = 1e9*onoise_spectrum[0]
let ca_1m_nv = 1e9*onoise_spectrum[1]
let ca_1100k_nv = 1e9*onoise_spectrum[2]
echo ca_900k_nv = $&ca_900k_nv
echo ca_1m_nv = $&ca_1m_nv
echo ca_1100k_nv = $&ca_1100k_nv
set ca_1m_nv = $&ca_1m_nv

* gain from delta to the output, gates driven from delta alone
alter cshortp capacitance = 1
alter cshortn capacitance = 1
alter vdelta acmag = 1
* per volt of differential sideband at the charge amplifier, as the tone deck measures it
ac lin 1 20k 20k
let mixed_gain_20k = mag(v(vout)-v(vcm))*$coupling/sqrt(2)
echo mixed_gain_20k = $&mixed_gain_20k
ac dec 50 100 1meg
let gain = mag(v(vout)-v(vcm))
let gain_dc = gain[0]
echo gain_dc = $&gain_dc

* differential share, mixed to baseband by the squarers
* with u the differential output noise of the charge amplifier and s = sin(2 pi fcar t), the pair
* current moves by 2K a^2 v s u, which the dc model reads as delta moving by sqrt(2) a s u.
* s u has the baseband density (S_u(fcar + f) + S_u(fcar - f))/4, so delta sees a^2 S_u(fcar)
* wherever S_u is straight about fcar
let mixed = (gain*$coupling*$ca_1m_nv*1e-9)^2
let f = real(frequency)
let last = length(f) - 1
let before = last - 1
let area = mean((mixed[1,$&last] + mixed[0,$&before])*(f[1,$&last] - f[0,$&before]))*last/2
let ca_mixed_1k_nv = 1e9*sqrt(mixed[50])
let ca_mixed_10k_nv = 1e9*sqrt(mixed[100])
let ca_mixed_uv = 1e6*sqrt(area)
echo ca_mixed_1k_nv = $&ca_mixed_1k_nv
echo ca_mixed_10k_nv = $&ca_mixed_10k_nv
echo ca_mixed_uv = $&ca_mixed_uv

let total_1k_nv = sqrt($linear_1k_nv^2 + ca_mixed_1k_nv^2)
let total_10k_nv = sqrt($linear_10k_nv^2 + ca_mixed_10k_nv^2)
let total_uv = sqrt($linear_uv^2 + ca_mixed_uv^2)
echo total_1k_nv = $&total_1k_nv
echo total_10k_nv = $&total_10k_nv
echo noise_est_uv = $&total_uv

* the channel itself at 200 fF, against the linearized operating point
tran 10n 100u 0 20n
let vo_channel = v(voutc)-v(vcmc)
meas tran out200 avg vo_channel from=90u to=100u
let out200_mv = 1000*out200
echo out200_mv = $&out200_mv
let noise_point_err_pct = 100*abs($out_mv/out200_mv - 1)
echo noise_point_err_pct = $&noise_point_err_pct
.endc
.end

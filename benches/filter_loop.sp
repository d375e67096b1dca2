filter amplifier loop with the 2 pF sampling load
.include ../cells/filter.spice

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
ibias vdd ib 10u

* detector output at mid-range through 10 kohm
vsource source 0 dc 1.1 ac 0
rsource source in 10k

* filter, loop opened at the amplifier output
xnetwork in y out 0 filter_network
xamplifier vdd 0 y out drive ib en filter_amplifier
cw_out out 0 10f
vinject out drive dc 0 ac 0
iinject 0 out dc 0 ac 0

* sampling load
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
cw_load out 0 20f

.control
op
let idd_ua = -1e6*i(vdd)
echo idd_ua = $&idd_ua

* tian injection, voltage then current
alter vinject acmag = 1
ac dec 40 1k 100meg
let va1 = v(drive)
let vb1 = v(out)
let ib1 = -i(vinject)
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 40 1k 100meg
let v2 = v(out)
let ib2 = -i(vinject)
let det = ac1.vb1*ib2 - ac1.ib1*v2
let gain = (ac1.ib1*v2 - ac1.va1*ib2)/det
let zout = -v2/det
let loopgain = gain/(1 + zout*ac1.ib1/ac1.vb1)
let loopmag = mag(loopgain)
let loopphase = 180/pi*cph(loopgain)
meas ac ugf when loopmag=1 fall=1
meas ac phase_ugf find loopphase when loopmag=1 fall=1
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf/1e6
echo pm_deg = $&pm_deg
echo ugf_mhz = $&ugf_mhz

* closed-loop response from the source
alter iinject acmag = 0
alter vsource acmag = 1
ac dec 40 1k 100meg
let response_db = db(v(out))
meas ac dc_db find response_db at=1k
let corner_db = dc_db - 3.0103
meas ac fc when response_db=corner_db fall=1
meas ac at2m find response_db at=2meg
let fc_khz = fc/1e3
let att2m_db = dc_db - at2m

echo fc_khz = $&fc_khz
echo att2m_db = $&att2m_db
.endc
.end

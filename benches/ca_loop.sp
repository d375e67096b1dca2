chargeamp loop gain at 400 fF
.include ../cells/chargeamp.spice
.param c0=2p dcap=400f
.param vinj_p=0 vinj_n=0 iinj_p=0 iinj_n=0

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
vss vss 0 0
iib vdd ib 10u

* sensor bridge
vexcp excp_src 0 sin(0 0.9 1meg)
vexcn excn_src 0 sin(0 -0.9 1meg)
rexcp excp_src excp 100
rexcn excn_src excn 100
xcsp excp inp sky130_fd_pr__cap_mim_m3_1 w={sqrt((c0+dcap)*5e14)-0.15} l={sqrt((c0+dcap)*5e14)-0.15}
xcsn excp inn sky130_fd_pr__cap_mim_m3_1 w={sqrt((c0-dcap)*5e14)-0.15} l={sqrt((c0-dcap)*5e14)-0.15}
xcrp excn inp sky130_fd_pr__cap_mim_m3_1 w={sqrt(c0*5e14)-0.15} l={sqrt(c0*5e14)-0.15}
xcrn excn inn sky130_fd_pr__cap_mim_m3_1 w={sqrt(c0*5e14)-0.15} l={sqrt(c0*5e14)-0.15}

* amplifier, broken at its outputs ahead of the feedback, sense and load
xcore vdd vss inp inn corep coren cms ib en chargeamp_core
vinjp outp corep dc 0 ac {vinj_p}
vinjn outn coren dc 0 ac {vinj_n}
iinjp 0 outp dc 0 ac {iinj_p}
iinjn 0 outn dc 0 ac {iinj_n}
xfeedback inp inn outp outn cms vss chargeamp_feedback

* detector input stage on each output
vdetcm detcm 0 0.9
vdetna detna 0 1.2 ; squarer drains off vdd, so idd_ua is the amplifier alone
cwirep outp 0 20f
cwiren outn 0 20f
xccp outp gp sky130_fd_pr__cap_mim_m3_1 w=79.2 l=79.2
xccn outn gn sky130_fd_pr__cap_mim_m3_1 w=79.2 l=79.2
xrbp gp detcm vss sky130_fd_pr__res_high_po w=0.35 l=107.5
xrbn gn detcm vss sky130_fd_pr__res_high_po w=0.35 l=107.5
xmsqp detna gp vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmsqn detna gn vss vss sky130_fd_pr__nfet_01v8 w=16 l=16 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmbsp detna gp vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58   ; the fold boost's copy of the squarers
xmbsn detna gn vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58

.control
set num_threads=1
save outp outn corep coren vinjp#branch vinjn#branch vdd#branch

* differential mode, voltage then current injection
alterparam vinj_p=1
alterparam vinj_n=-1
reset
ac dec 40 10k 1g
alterparam vinj_p=0
alterparam vinj_n=0
alterparam iinj_p=1
alterparam iinj_n=-1
reset
ac dec 40 10k 1g

* common mode, voltage then current injection
alterparam vinj_p=1
alterparam vinj_n=1
alterparam iinj_p=0
alterparam iinj_n=0
reset
ac dec 40 10k 1g
alterparam vinj_p=0
alterparam vinj_n=0
alterparam iinj_p=1
alterparam iinj_n=1
reset
ac dec 40 10k 1g

* loop gain from both injections, t = (tv*ti - 1)/(tv + ti + 2)
let tv_dm = -(ac1.v(corep)-ac1.v(coren))/(ac1.v(outp)-ac1.v(outn))
let ti_dm = (ac2.vinjp#branch-ac2.vinjn#branch)/(2-ac2.vinjp#branch+ac2.vinjn#branch)
let t_dm = (tv_dm*ti_dm-1)/(tv_dm+ti_dm+2)
let tv_cm = -(ac3.v(corep)+ac3.v(coren))/(ac3.v(outp)+ac3.v(outn))
let ti_cm = (ac4.vinjp#branch+ac4.vinjn#branch)/(2-ac4.vinjp#branch-ac4.vinjn#branch)
let t_cm = (tv_cm*ti_cm-1)/(tv_cm+ti_cm+2)
let dm_db = db(t_dm)
let dm_ph = 180/pi*cph(t_dm)
let cm_db = db(t_cm)
let cm_ph = 180/pi*cph(t_cm)
let freq = ac1.frequency
setplot ac4
let dm_db = ac4.dm_db
meas ac ugf_dm when dm_db=0 fall=last
meas ac ph_dm find dm_ph at=ugf_dm
meas ac gain1m_dm_db find dm_db at=1meg
meas ac ugf_cm when cm_db=0 fall=last
meas ac ph_cm find cm_ph at=ugf_cm
let pm_dm_deg = 180+ph_dm
let pm_cm_deg = 180+ph_cm
let ugf_dm_mhz = ugf_dm/1e6
let gain1m_dm = 10^(gain1m_dm_db/20)
echo pm_dm_deg = $&pm_dm_deg
echo pm_cm_deg = $&pm_cm_deg
echo ugf_dm_mhz = $&ugf_dm_mhz
echo gain1m_dm = $&gain1m_dm

* supply current with the carrier running
alterparam iinj_p=0
alterparam iinj_n=0
reset
tran 5n 10u 0 5n
meas tran idd avg vdd#branch from=8u to=10u
let idd_ua = -1e6*idd

echo idd_ua = $&idd_ua
.endc
.end

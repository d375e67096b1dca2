.param c0=2p dcap=200

vdd vdd 0 {vdd}
ven en_s 0 {vdd}
ren en_s en 1k
iref vdd iref 10u
xbias vdd 0 iref vgsq ib_ca ib_det ib_flt en bias
xload_det ib_det ib_det 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
xload_flt ib_flt ib_flt 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58

* carrier and sensor bridge as the channel bench
vexp exp 0 dc 0.9 ac 1
vexn exn 0 dc 0.9 ac 1 180
rexp exp exp_b 100
rexn exn exn_b 100
xcsp exp_b inp sky130_fd_pr__cap_mim_m3_1 w={sqrt((c0+dcap*1e-15)/2e-15)} l={sqrt((c0+dcap*1e-15)/2e-15)}
xcsn exp_b inn sky130_fd_pr__cap_mim_m3_1 w={sqrt((c0-dcap*1e-15)/2e-15)} l={sqrt((c0-dcap*1e-15)/2e-15)}
xcrp exn_b inp sky130_fd_pr__cap_mim_m3_1 w={sqrt(c0/2e-15)} l={sqrt(c0/2e-15)}
xcrn exn_b inn sky130_fd_pr__cap_mim_m3_1 w={sqrt(c0/2e-15)} l={sqrt(c0/2e-15)}

* the same bridge into held nodes gives the charge of an ideal virtual ground
vexp_ideal exp_ideal 0 dc 0.9 ac 1
vexn_ideal exn_ideal 0 dc 0.9 ac 1 180
rexp_ideal exp_ideal exp_ideal_b 100
rexn_ideal exn_ideal exn_ideal_b 100
xcsp_ideal exp_ideal_b qp sky130_fd_pr__cap_mim_m3_1 w={sqrt((c0+dcap*1e-15)/2e-15)} l={sqrt((c0+dcap*1e-15)/2e-15)}
xcsn_ideal exp_ideal_b qn sky130_fd_pr__cap_mim_m3_1 w={sqrt((c0-dcap*1e-15)/2e-15)} l={sqrt((c0-dcap*1e-15)/2e-15)}
xcrp_ideal exn_ideal_b qp sky130_fd_pr__cap_mim_m3_1 w={sqrt(c0/2e-15)} l={sqrt(c0/2e-15)}
xcrn_ideal exn_ideal_b qn sky130_fd_pr__cap_mim_m3_1 w={sqrt(c0/2e-15)} l={sqrt(c0/2e-15)}
vqp qp 0 0
vqn qn 0 0

xca vdd 0 inp inn outp outn ib_ca en chargeamp
cw_outp outp 0 20f
cw_outn outn 0 20f

* detector input as the load: cc, rb to vgsq and the squarer gates
xccp outp gp sky130_fd_pr__cap_mim_m3_1 w=79.2 l=79.2
xccn outn gn sky130_fd_pr__cap_mim_m3_1 w=79.2 l=79.2
xrbp vgsq gp 0 sky130_fd_pr__res_high_po w=0.35 l=107.5
xrbn vgsq gn 0 sky130_fd_pr__res_high_po w=0.35 l=107.5
xmp1 na gp 0 0 sky130_fd_pr__nfet_01v8 w=16 l=16 as=2.32 ad=4.64 ps=16.29 pd=32.58
xmp2 na gn 0 0 sky130_fd_pr__nfet_01v8 w=16 l=16 as=2.32 ad=4.64 ps=16.29 pd=32.58
xmba na gp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58   ; the fold boost's copy of the squarers
xmbb na gn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 as=1.16 ad=1.16 ps=8.58 pd=8.58
vna na 0 {vdd-0.5}   ; the error amplifier holds na about 0.5 V below vdd
cw_gp gp 0 15f
cw_gn gn 0 15f
xadc vgsq 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62

.control
set num_threads=1
op
let vx = (v(inp)+v(inn))/2
echo vx = $&vx
ac lin 1 1meg 1meg
let charge = (i(vqp)-i(vqn))/(2*pi*1e6)
let ca_gain = mag(v(outp)-v(outn))/mag(charge)
echo ca_gain = $&ca_gain
.endc
.end

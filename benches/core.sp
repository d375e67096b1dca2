detector core alone: squarer pairs' balance with the divider closing the loop's static law
* The error amplifier holds outp - outn at 2 vd and the input gates at cm +- beta vd when the loop
* is settled, with beta = R2 / (R1 + R2) = 4/13. Drive exactly that here: the input pair (gp, gn)
* and the feedback pair (fp, fn, from the divider) then see the same gate swings, so their summed
* drain currents agree, and any difference is the drawn core's own error (divider halves' ratio,
* squarer sizes, contacts). The difference is printed against the signal current it would
* corrupt, 2K (x^2) summed over a pair, taken from a second operating point with no swing.
.include ../cells/detcore.spice

.param vq = 0.86          ; squarer gate bias, near vgsq (0.85 to 0.87 V over the corners)
.param vd = 0.1           ; half of Vo at 200 fF (about 200 mV)
.param beta = {4/13}

vcm cm 0 {vq}
* the error amplifier's output stage, inside its own loop, holds outp and outn
voutp outp 0 {vq + vd}
voutn outn 0 {vq - vd}
* the coupling capacitors' far side holds the input gates; Rb is open at DC
vgp gp 0 {vq + beta*vd}
vgn gn 0 {vq - beta*vd}
* the folding nodes sit at one cascode source voltage; the sources read the pair currents
vna na 0 0.5
vnb nb 0 0.5

xcore 0 gp gn outp outn cm na nb detcore

.control
op
let ina = -i(vna)
let inb = -i(vnb)
let beta_p = (v(xcore.fp) - v(cm))/(v(outp) - v(cm))
let beta_n = (v(cm) - v(xcore.fn))/(v(cm) - v(outn))
let beta_err_pct = 100*((beta_p + beta_n)/2/(4/13) - 1)
let halves_pct = 100*(beta_p - beta_n)/(4/13)
echo beta_err_pct = $&beta_err_pct
echo halves_pct = $&halves_pct
* the same with no swing: the pairs' quiescent current
alterparam vd = 0
reset
op
let iq = -i(vna)
let isig = op1.ina - iq
let balance_pct = 100*(op1.inb - op1.ina)/isig
let isig_ua = 1e6*isig
let iq_ua = 1e6*iq
echo balance_pct = $&balance_pct
echo isig_ua = $&isig_ua
echo iq_ua = $&iq_ua
.endc
.end

detector core alone: squarer pairs' balance with the divider closing the loop's static law
* gates and divider ends are held at the settled loop's levels, so both pairs see the same swing;
* their current difference is the core's own error, against the pair's signal current
.include ../cells/detcore.spice

.param vq = 0.86          ; squarer gate bias, near vgsq (0.855 to 0.896 V over the corners)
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

dumlaw supply rejection at 200 fF, 10 kHz to 1 MHz
.include ../cells/bias.spice
.include ../cells/chargeamp.spice
.include ../cells/detcore.spice
.include ../cells/erramp.spice
.include ../cells/filter.spice
.include ../cells/detector.spice
.include ../cells/dumlaw.spice
.include bridge.inc

.param dcap=200
.param fsupply=10k
.param asupply=10m

* supply tone from 60 us, once the output has settled
vdd vdd 0 dc {vdd} sin({vdd} {asupply} {fsupply} 60u)
ven en_s 0 dc {vdd} sin({vdd} {asupply} {fsupply} 60u)
ren en_s en 1k
iref vdd iref 10u

xdut vdd 0 inp inn iref vout vcm en dumlaw

.control
save v(vout) v(vcm)
foreach frequency 10e3 30e3 100e3 300e3 1e6
  alterparam fsupply=$frequency
  reset
  * a whole number of tone periods, at least 20 us
  let window = ceil(20e-6*$frequency)/$frequency
  let stop = 60e-6 + window
  tran 10n $&stop 0 20n
  let vo = v(vout)-v(vcm)
  let in_phase = vo*sin(2*pi*$frequency*(time-60e-6))
  let quadrature = vo*cos(2*pi*$frequency*(time-60e-6))
  meas tran s integ in_phase from=60u to=$&stop
  meas tran c integ quadrature from=60u to=$&stop
  let amplitude = 2*sqrt(s^2 + c^2)/window
  let psrr_db = 20*log10(amplitude/10m)
  echo psrr $frequency $&amplitude $&psrr_db
end
.endc
.end

* charge amplifier feedback network alone, outputs driven, inputs held near vx
vinp inp 0 0.8
vinn inn 0 0.8
voutp outp 0 dc 0.9 ac 1
voutn outn 0 dc 0.7 ac 1 180
xfeedback inp inn outp outn cms 0 chargeamp_feedback

.control
set num_threads=1
op
let rf = 0.1/abs(i(vinp))
echo rf = $&rf
ac lin 1 1meg 1meg
let cf = abs(imag(i(vinp)))/(2*pi*1e6)
echo cf = $&cf
.endc
.end

two-pole loop with a resistive source and an rc load, opened by tian injection
* t(s) = a1 rl/(rl+rs) / ((1 + s r1 c1)(1 + s cl rl rs/(rl+rs)))

* amplifier, inverting, first pole at r1 c1
e1 a 0 x 0 -1000
r1 a b 10k
c1 b 0 1.59155n
e2 c 0 b 0 1

* resistive source driving the break, rc load behind it
rs c y 100k
rl x 0 100k
cl x 0 1p

* break, placed as in the detector loop bench: + on the load side, current into the load side
vinj x y dc 0 ac 0
iinj 0 x dc 0 ac 0

.control
set wr_singlescale
alter vinj ac=1
ac dec 40 1k 1g
let tv = -v(y)/v(x)
set tv_plot = $curplot
alter vinj ac=0
alter iinj ac=1
ac dec 40 1k 1g
let tv_re = real({$tv_plot}.tv)
let tv_im = imag({$tv_plot}.tv)
let iy_re = real(i(vinj))
let iy_im = imag(i(vinj))
wrdata double_injection.txt tv_re tv_im iy_re iy_im
.endc
.end

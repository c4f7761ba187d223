Two-pole loop with a known phase margin
* Loop gain T(s) = 100 / ((1 + s/(2 pi 1 MHz)) (1 + s/(2 pi 100 MHz))), positive
* at low frequency. |T| = 1 at 78.6 MHz, where the phase margin is 52.6 deg.

* forward path: inverting gain 40 and pole at 1 MHz
e1 drive1 0 forward 0 -40
r1 drive1 pole1 1k
c1 pole1 0 159.155p

* second stage: gain 10 and pole at 100 MHz
e2 drive2 0 pole1 0 10
r2 drive2 pole2 1k
c2 pole2 0 1.59155p
e3 back 0 pole2 0 1

* return divider across the break, gain 0.25; Rf and Ra differ so that Tv
* and Ti differ too
rf back return 30k
ra forward 0 10k

* break: series voltage and shunt current injection at the forward node
vinj forward return dc 0 ac 0
iinj 0 forward dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* inject voltage, then current
alter @vinj[acmag] = 1
ac dec 50 1e6 1e11
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 1e6 1e11

* ratios, signed positive at low frequency for negative feedback
let tv = -ac1.v(return)/ac1.v(forward)
let ti = i(vinj)/(1 - i(vinj))
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata stab_1.txt tv_re tv_im ti_re ti_im
.endc
.end

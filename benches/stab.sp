Self-bias loop gain of the LO buffer

* The feedback rppd of each loop in xbuf0 is opened in the control section
* (its length set to 1 m, its parasitic areas to zero) and rebuilt here with
* the same size between the stage output and a new node back_K. The series
* voltage source vinj_K then closes the loop at the stage's NMOS gate, and
* iinj_K injects current into that gate, so each loop is broken at one
* point without editing the cell.

vdd vdd 0 {vdd}
ibias vdd ib_lo 100u

* LO source off
vlo src 0 dc 0
rsrc src lo_in 50

xsplit lo_in lo_p lo_n ib_lo vdd 0 figlo_losplit
xpoly lo_p lo_n ph0 ph90 ph180 ph270 0 figlo_polyphase
xbuf0 ph0 lo180 lo0 vdd 0 figlo_lobuf
xbuf90 ph90 lo270 lo90 vdd 0 figlo_lobuf
xbuf180 ph180 lo0 lo180 vdd 0 figlo_lobuf
xbuf270 ph270 lo90 lo270 vdd 0 figlo_lobuf

* drawn core as the gate load, tails held at vdd, RF port terminated
ibrf vdd ib_rf 100u
rrf rf_in 0 50
xrfcore rf_in lo0 lo90 lo180 lo270 mix_p mix_n vdd vdd ib_rf vdd 0 figlo_rfcore

* rebuilt feedback resistors and injection sources
xcopy1 xbuf0.stage1 back1 0 rppd w=0.5u l=80u
vinj1 xbuf0.gate_n1 back1 dc 0 ac 0
iinj1 0 xbuf0.gate_n1 dc 0 ac 0
xcopy2 xbuf0.stage2 back2 0 rppd w=0.5u l=80u
vinj2 xbuf0.gate_n2 back2 dc 0 ac 0
iinj2 0 xbuf0.gate_n2 dc 0 ac 0
xcopy3 xbuf0.stage3 back3 0 rppd w=0.5u l=80u
vinj3 xbuf0.gate3 back3 dc 0 ac 0
iinj3 0 xbuf0.gate3 dc 0 ac 0

* Tie every node to ground through 10 Gohm so the operating point converges
* at ss_cold with the extracted core. With the feedback resistors opened, gmin
* and source stepping both failed there; the shunt is over five decades above
* the 42 kohm loops.
.option rshunt=1e10

.control
set wr_singlescale
set wr_vecnames

* open the feedback resistors inside the cell
alter @n.xbuf0.xrf1.nr1[l] = 1
alter @n.xbuf0.xrf1.nr1[a1] = 0
alter @n.xbuf0.xrf1.nr1[a2] = 0
alter @n.xbuf0.xrf1.nr1[p1] = 0
alter @n.xbuf0.xrf1.nr1[p2] = 0
alter @n.xbuf0.xrf2.nr1[l] = 1
alter @n.xbuf0.xrf2.nr1[a1] = 0
alter @n.xbuf0.xrf2.nr1[a2] = 0
alter @n.xbuf0.xrf2.nr1[p1] = 0
alter @n.xbuf0.xrf2.nr1[p2] = 0
alter @n.xbuf0.xrf3.nr1[l] = 1
alter @n.xbuf0.xrf3.nr1[a1] = 0
alter @n.xbuf0.xrf3.nr1[a2] = 0
alter @n.xbuf0.xrf3.nr1[p1] = 0
alter @n.xbuf0.xrf3.nr1[p2] = 0
op
echo "operating point: gate and return of each loop"
print v(xbuf0.gate_n1) v(back1) v(xbuf0.gate_n2) v(back2) v(xbuf0.gate3) v(back3)

* loop 1: voltage injection, then current injection
alter @vinj1[acmag] = 1
ac dec 50 1e6 1e11
alter @vinj1[acmag] = 0
alter @iinj1[acmag] = 1
ac dec 50 1e6 1e11
alter @iinj1[acmag] = 0
let tv = -ac1.v(back1)/ac1.v(xbuf0.gate_n1)
let ti = i(vinj1)/(1 - i(vinj1))
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata stab_1.txt tv_re tv_im ti_re ti_im

* loop 2
alter @vinj2[acmag] = 1
ac dec 50 1e6 1e11
alter @vinj2[acmag] = 0
alter @iinj2[acmag] = 1
ac dec 50 1e6 1e11
alter @iinj2[acmag] = 0
let tv = -ac3.v(back2)/ac3.v(xbuf0.gate_n2)
let ti = i(vinj2)/(1 - i(vinj2))
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata stab_2.txt tv_re tv_im ti_re ti_im

* loop 3
alter @vinj3[acmag] = 1
ac dec 50 1e6 1e11
alter @vinj3[acmag] = 0
alter @iinj3[acmag] = 1
ac dec 50 1e6 1e11
alter @iinj3[acmag] = 0
let tv = -ac5.v(back3)/ac5.v(xbuf0.gate3)
let ti = i(vinj3)/(1 - i(vinj3))
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata stab_3.txt tv_re tv_im ti_re ti_im
.endc
.end

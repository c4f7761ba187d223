FIGLO two-tone second-order intercept
.include $ROOT/spice/figlo_inductor.spice
.include $ROOT/spice/figlo.spice

* two tones of -30 dBm available each, open-circuit peak 20 mV
.param atone=20m atone_high=20m

vdd vdd 0 {vdd}
ibrf vdd ib_rf 100u
iblo vdd ib_lo 100u
ibif vdd ib_if 50u

* 50 ohm RF source with two tones
vrf1 rf_src 0 dc 0 sin(0 {atone} 5.25e9)
vrf2 rf_mid rf_src dc 0 sin(0 {atone_high} 5.26e9)
rrf rf_mid rf_in 50

* 50 ohm LO source, 0 dBm
vlo lo_src 0 dc 0 sin(0 632.5m 2.6e9)
rlo lo_src lo_in 50

* baseband filter input
rlp if_p 0 5k
clp if_p 0 0.5p
rln if_n 0 5k
cln if_n 0 0.5p

xdut rf_in lo_in if_p if_n ib_rf ib_lo ib_if vdd vdd vdd 0 0 0 figlo

.control
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(rf_mid)

* two tones, one 100 ns window after 30 ns of settling
* Hold every run to the same 2.5 ps step, which the solver never has to cut.
* With a 5 ps or 4 ps step it cuts steps where each run's waveform asks, and
* the four runs' errors no longer cancel: the floor read 5.3 and 10.4 uV.
tran 2.5p 130n 30n 2.5p
linearize
let if_diff = v(if_p) - v(if_n)
let source_v = v(rf_mid)
wrdata iip2_two.txt if_diff source_v

* each tone alone, then the LO alone, over the same window
alterparam atone_high=0
reset
tran 2.5p 130n 30n 2.5p
linearize
let if_diff = v(if_p) - v(if_n)
wrdata iip2_low.txt if_diff

alterparam atone=0
alterparam atone_high=20m
reset
tran 2.5p 130n 30n 2.5p
linearize
let if_diff = v(if_p) - v(if_n)
wrdata iip2_high.txt if_diff

alterparam atone_high=0
reset
tran 2.5p 130n 30n 2.5p
linearize
let if_diff = v(if_p) - v(if_n)
wrdata iip2_lo.txt if_diff
.endc
.end

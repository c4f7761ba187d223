FIGLO model block run: the input stage and core at the band edges
.include $ROOT/spice/figlo_inductor.spice
.include $ROOT/spice/figlo.spice

* RF tone of -40 dBm available with the LO tracking, so the IF stays at 50 MHz
.param frf=5.15e9 flo=2.55e9

vdd vdd 0 {vdd}
ibrf vdd ib_rf 100u
iblo vdd ib_lo 100u
ibif vdd ib_if 50u

* 50 ohm RF source
vrf rf_src 0 dc 0 sin(0 6.325m {frf})
rrf rf_src rf_in 50

* 50 ohm LO source, 0 dBm
vlo lo_src 0 dc 0 sin(0 632.5m {flo})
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
save v(rf_in) v(xdut.mix_p) v(xdut.mix_n)

* lower band edge
tran 2.5p 40n 20n 2.5p
linearize
let mix_diff = v(xdut.mix_p) - v(xdut.mix_n)
let port_v = v(rf_in)
wrdata front_low.txt mix_diff port_v

* upper band edge
alterparam frf=5.35e9
alterparam flo=2.65e9
reset
tran 2.5p 40n 20n 2.5p
linearize
let mix_diff = v(xdut.mix_p) - v(xdut.mix_n)
let port_v = v(rf_in)
wrdata front_high.txt mix_diff port_v
.endc
.end

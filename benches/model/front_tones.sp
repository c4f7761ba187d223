FIGLO model block run: two tones through the input stage and core
.include $ROOT/spice/figlo_inductor.spice
.include $ROOT/spice/figlo.spice

* two tones of -25 dBm available at 5.25 and 5.26 GHz, IF at 50 and 60 MHz
* The third-order products fall at 40 and 70 MHz, clear of the second-order
* ones (10, 100, 110 and 120 MHz); a 100 ns window holds them all whole.

vdd vdd 0 {vdd}
ibrf vdd ib_rf 100u
iblo vdd ib_lo 100u
ibif vdd ib_if 50u

* 50 ohm RF source
vrf rf_src rf_second dc 0 sin(0 35.57m 5.25e9)
vsecond rf_second 0 dc 0 sin(0 35.57m 5.26e9)
rrf rf_src rf_in 50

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
save v(rf_in) v(xdut.mix_p) v(xdut.mix_n)
tran 2.5p 120n 20n 2.5p
linearize
let mix_diff = v(xdut.mix_p) - v(xdut.mix_n)
let port_v = v(rf_in)
wrdata front_two_tone.txt mix_diff port_v
.endc
.end

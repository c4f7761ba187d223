FIGLO model block run: input stage and core into the IF amplifier's input
.include $ROOT/spice/figlo_inductor.spice
.include $ROOT/spice/figlo.spice

* RF tone: open-circuit peak of -40 dBm available, 6.325 mV
.param frf=5.25e9 arf=6.325m

vdd vdd 0 {vdd}
ibrf vdd ib_rf 100u
iblo vdd ib_lo 100u
ibif vdd ib_if 50u

* 50 ohm RF source and port ammeter
vrf rf_src 0 dc 0 sin(0 {arf} {frf})
rrf rf_src rf_port 50
vport rf_port rf_in 0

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
save v(rf_in) vport#branch v(xdut.mix_p) v(xdut.mix_n)

* small signal at 2 LO plus IF
tran 2.5p 40n 20n 2.5p
linearize
let mix_diff = v(xdut.mix_p) - v(xdut.mix_n)
let mix_cm = 0.5 * (v(xdut.mix_p) + v(xdut.mix_n))
let port_v = v(rf_in)
let port_i = vport#branch
wrdata front_small.txt mix_diff mix_cm port_v port_i

* input at LO plus IF
alterparam frf=2.65e9
reset
tran 2.5p 40n 20n 2.5p
linearize
let mix_diff = v(xdut.mix_p) - v(xdut.mix_n)
let port_v = v(rf_in)
wrdata front_fund.txt mix_diff port_v

* -22 dBm at 2 LO plus IF
alterparam frf=5.25e9
alterparam arf=50.24m
reset
tran 2.5p 40n 20n 2.5p
linearize
let mix_diff = v(xdut.mix_p) - v(xdut.mix_n)
let port_v = v(rf_in)
wrdata front_large.txt mix_diff port_v
.endc
.end

FIGLO channel at one RF frequency and level, for the model sweeps
.include $ROOT/spice/figlo_inductor.spice
.include $ROOT/spice/figlo.spice

* RF tone: open-circuit peak of -40 dBm available, 6.325 mV; the LO at 0 dBm
* A 40 ns window holds whole periods of an RF on a 25 MHz grid.
.param frf=5.25e9 arf=6.325m flo=2.6e9

vdd vdd 0 {vdd}
ibrf vdd ib_rf 100u
iblo vdd ib_lo 100u
ibif vdd ib_if 50u

* 50 ohm RF source
vrf rf_src 0 dc 0 sin(0 {arf} {frf})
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
save v(rf_in) v(if_p) v(if_n)
tran 2.5p 60n 20n 2.5p
linearize
let if_diff = v(if_p) - v(if_n)
let port_v = v(rf_in)
wrdata channel.txt if_diff port_v
.endc
.end

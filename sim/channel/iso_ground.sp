LO-to-RF isolation with package inductance on every pin

* Run with blocksim --cells (and --extracted), once with split=1 and once
* with split=0: split gives each ground pin its own 0.5 nH, joined ties the
* three ground pins on chip and returns them through one 0.5 nH. rf_bonds=2
* bonds both vss_rf pads of the drawn core, each through its own 0.5 nH.
.include $ROOT/spice/figlo_inductor.spice
.include $ROOT/spice/figlo.spice
.param split=1 lpin=0.5n rpin=0.1 rf_bonds=1

* bench supply and ground, each chip pin through its bond
vdd vdd 0 {vdd}
lvdd_rf vdd vdd_rf_mid {lpin}
rvdd_rf vdd_rf_mid vdd_rf {rpin}
lvdd_lo vdd vdd_lo_mid {lpin}
rvdd_lo vdd_lo_mid vdd_lo {rpin}
lvdd_if vdd vdd_if_mid {lpin}
rvdd_if vdd_if_mid vdd_if {rpin}

* split grounds: one bond each; joined: the pins tied, one bond
* The unused path is left open through 1 Gohm.
lvss_rf vss_rf_mid 0 {lpin / rf_bonds}
rvss_rf vss_rf vss_rf_mid {split ? rpin / rf_bonds : 1e9}
lvss_lo vss_lo_mid 0 {lpin}
rvss_lo vss_lo vss_lo_mid {split ? rpin : 1e9}
lvss_if vss_if_mid 0 {lpin}
rvss_if vss_if vss_if_mid {split ? rpin : 1e9}
rjoin_rf vss_rf vss_common {split ? 1e9 : 1m}
rjoin_lo vss_lo vss_common {split ? 1e9 : 1m}
rjoin_if vss_if vss_common {split ? 1e9 : 1m}
rjoin vss_common vss_joined_mid {split ? 1e9 : rpin}
ljoin vss_joined_mid 0 {lpin}

* bench bias from the supply, returned to the bench ground
ibrf vdd ib_rf 100u
iblo vdd ib_lo 100u
ibif vdd ib_if 50u

* RF port terminated in 50 ohm at the bench
rrf rf_in 0 50

* 50 ohm LO source, 0 dBm
vlo lo_src 0 dc 0 sin(0 632.5m 2.6e9)
rlo lo_src lo_in 50

* baseband filter input
rlp if_p 0 5k
clp if_p 0 0.5p
rln if_n 0 5k
cln if_n 0 0.5p

xdut rf_in lo_in if_p if_n ib_rf ib_lo ib_if vdd_rf vdd_lo vdd_if vss_rf vss_lo vss_if figlo

.control
set wr_singlescale
set wr_vecnames
save v(rf_in) v(if_p) v(if_n) v(xdut.tail_p) v(xdut.tail_n)
tran 2.5p 40n 20n 2.5p
linearize
let port_v = v(rf_in)
let if_diff = v(if_p) - v(if_n)
let tail_p = v(xdut.tail_p)
let tail_n = v(xdut.tail_n)
wrdata iso.txt port_v if_diff tail_p tail_n
.endc
.end

FIGLO model block run: band-pass from the RF port to the tails
.include $ROOT/spice/figlo_inductor.spice

vdd vdd 0 {vdd}
ibrf vdd ib_rf 100u
ibif vdd ib_if 50u

* 50 ohm RF source
vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_in 50

* LO held with lo0 and lo90 low, so each tail sees one conducting path
vlo0 lo0 0 0
vlo90 lo90 0 0
vlo180 lo180 0 {vdd}
vlo270 lo270 0 {vdd}

xrfcore rf_in lo0 lo90 lo180 lo270 mix_p mix_n tail_p tail_n ib_rf vdd 0 figlo_rfcore
xtank_p vdd tail_p figlo_inductor
xtank_n vdd tail_n figlo_inductor
xifamp mix_p mix_n if_p if_n ib_if vdd 0 figlo_ifamp

* wire loads as in the channel
cw_rf rf_in 0 10f
cw_tail_p tail_p 0 15f
cw_tail_n tail_n 0 15f
cw_mix_p mix_p 0 10f
cw_mix_n mix_n 0 10f
cw_lo0 lo0 0 20f
cw_lo90 lo90 0 20f
cw_lo180 lo180 0 20f
cw_lo270 lo270 0 20f

* baseband filter input
rlp if_p 0 5k
clp if_p 0 0.5p
rln if_n 0 5k
cln if_n 0 0.5p

.control
set wr_singlescale
set wr_vecnames
save v(rf_in) v(tail_p) v(tail_n)
ac lin 401 3e9 8e9
let response = mag((v(tail_p) - v(tail_n)) / v(rf_in))
wrdata tank.txt response
.endc
.end

FIGLO conversion gain, match, power, fundamental rejection and compression
.include $ROOT/spice/figlo_inductor.spice
.include $ROOT/spice/figlo.spice

* RF tone: open-circuit peak of -40 dBm available, 6.325 mV
.param frf=5.25e9 arf=6.325m

* supplies, one ammeter per section
vdd vdd 0 {vdd}
vmrf vdd vdd_rf 0
vmlo vdd vdd_lo 0
vmif vdd vdd_if 0

* bench bias currents
ibrf vdd_rf ib_rf 100u
iblo vdd_lo ib_lo 100u
ibif vdd_if ib_if 50u

* 50 ohm RF source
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

xdut rf_in lo_in if_p if_n ib_rf ib_lo ib_if vdd_rf vdd_lo vdd_if 0 0 0 figlo

.control
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(rf_in) v(vdd) vport#branch vdd#branch vmrf#branch vmlo#branch vmif#branch

* small signal at 2 LO plus IF
tran 2.5p 40n 20n 2.5p
linearize
let if_diff = v(if_p) - v(if_n)
let port_v = v(rf_in)
let port_i = vport#branch
let supply_p = -v(vdd) * vdd#branch
let rf_i = vmrf#branch
let lo_i = vmlo#branch
let if_i = vmif#branch
wrdata conv_small.txt if_diff port_v port_i supply_p rf_i lo_i if_i

* input at LO plus IF
alterparam frf=2.65e9
reset
tran 2.5p 40n 20n 2.5p
linearize
let if_diff = v(if_p) - v(if_n)
let port_v = v(rf_in)
wrdata conv_fund.txt if_diff port_v

* -22 dBm at 2 LO plus IF
alterparam frf=5.25e9
alterparam arf=50.24m
reset
tran 2.5p 40n 20n 2.5p
linearize
let if_diff = v(if_p) - v(if_n)
let port_v = v(rf_in)
wrdata conv_large.txt if_diff port_v
.endc
.end

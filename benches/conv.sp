FIGLO conversion gain, match, power, fundamental rejection and compression
.include $ROOT/spice/figlo_inductor.spice
.include $ROOT/spice/figlo.spice

* RF tone: open-circuit peak of -40 dBm available, 6.325 mV
.param frf=5.25e9 arf=6.325m

* supply skew: each section pin may sit below the bench supply
.param skew_rf=0 skew_lo=0 skew_if=0

* supplies, one ammeter per section
vdd vdd 0 {vdd}
vmrf vdd vdd_rf {skew_rf}
vmlo vdd vdd_lo {skew_lo}
vmif vdd vdd_if {skew_if}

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

* one quad switch for the conduction level, on its own supplies
* The level is the gate voltage at which it carries 5 uA (0.5 uA per um of
* width) with 50 mV from source to drain. Its source is moved to the tails'
* DC voltage before the sweep, and its bulk stays at vdd as the quad's does.
vcond_b cond_b 0 {vdd - skew_rf}
vcond_s cond_s 0 {vdd}
vcond_ds cond_s cond_d 50m
vcond_g cond_g 0 0
xcond cond_d cond_g cond_s cond_b sg13_lv_pmos w=10u l=0.13u ng=2 m=1

.control
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(rf_in) v(vdd) vport#branch vdd#branch vmrf#branch vmlo#branch vmif#branch
save v(xdut.tail_p) v(xdut.tail_n) v(xdut.lo0) v(xdut.lo90) v(xdut.lo180) v(xdut.lo270) vcond_ds#branch

* conduction level at the tails' DC voltage
op
let tail_dc = 0.5 * (v(xdut.tail_p) + v(xdut.tail_n))
alter vcond_s dc = tail_dc
dc vcond_g 0 1.4 2m
let drain_i = -vcond_ds#branch
wrdata conduction.txt drain_i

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
let lo0 = v(xdut.lo0)
let lo90 = v(xdut.lo90)
let lo180 = v(xdut.lo180)
let lo270 = v(xdut.lo270)
wrdata conv_small.txt if_diff port_v port_i supply_p rf_i lo_i if_i lo0 lo90 lo180 lo270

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

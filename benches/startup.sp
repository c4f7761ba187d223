LO path start-up from a supply ramp

* supply skew: the LO path or the core may sit below the bench supply
.param skew_rf=0 skew_lo=0

* supply and bias ramp together over 10 ns, from start_fraction of their final value
.param start_fraction=0
vramp vdd 0 pwl(0 {start_fraction * (vdd - skew_lo)} 10n {vdd - skew_lo})
vramp_rf vdd_rf 0 pwl(0 {start_fraction * (vdd - skew_rf)} 10n {vdd - skew_rf})
ibias vdd ib_lo pwl(0 {start_fraction * 100u} 10n 100u)

* LO source, 0 dBm available from 50 ohm, starting at lo_start
.param alo=0.6325 lo_start=0
vlo src 0 dc 0 sin(0 {alo} 2.6e9 {lo_start})
rsrc src lo_in 50

xsplit lo_in lo_p lo_n ib_lo vdd 0 figlo_losplit
xpoly lo_p lo_n ph0 ph90 ph180 ph270 0 figlo_polyphase
xbuf0 ph0 lo180 lo0 vdd 0 figlo_lobuf
xbuf90 ph90 lo270 lo90 vdd 0 figlo_lobuf
xbuf180 ph180 lo0 lo180 vdd 0 figlo_lobuf
xbuf270 ph270 lo90 lo270 vdd 0 figlo_lobuf

* drawn core as the gate load, tails held at vdd_rf, RF port terminated
ibrf vdd_rf ib_rf pwl(0 0 10n 100u)
rrf rf_in 0 50
xrfcore rf_in lo0 lo90 lo180 lo270 mix_p mix_n vdd_rf vdd_rf ib_rf vdd_rf 0 figlo_rfcore

* channel wire estimates
cw_lo_in lo_in 0 10f
cw_lo_p lo_p 0 8f
cw_lo_n lo_n 0 8f
cw_ph0 ph0 0 5f
cw_ph90 ph90 0 5f
cw_ph180 ph180 0 5f
cw_ph270 ph270 0 5f
cw_lo0 lo0 0 20f
cw_lo90 lo90 0 20f
cw_lo180 lo180 0 20f
cw_lo270 lo270 0 20f

* one quad switch for the conduction level, on its own supply
* The level is the gate voltage at which it carries 5 uA (0.5 uA per um of
* width) with 50 mV from source to drain, its source at the tails' voltage.
vcond cond_s 0 {vdd - skew_rf}
vcond_ds cond_s cond_d 50m
vcond_g cond_g 0 0
xcond cond_d cond_g cond_s cond_s sg13_lv_pmos w=10u l=0.13u ng=2 m=1

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(src) v(lo0) v(lo90) v(lo180) v(lo270) vcond_ds#branch

* sweep the switch gate
dc vcond_g 0 1.4 2m
let drain_i = -vcond_ds#branch
wrdata conduction.txt drain_i

* supply ramp with the LO on
tran 2.5p 60n 0 2.5p
linearize
let supply = v(vdd)
let lo_src = v(src)
let lo0 = v(lo0)
let lo90 = v(lo90)
let lo180 = v(lo180)
let lo270 = v(lo270)
wrdata startup.txt supply lo_src lo0 lo90 lo180 lo270

* LO starting 15 ns after the supply ramp
alterparam lo_start=25n
reset
tran 2.5p 85n 0 2.5p
linearize
let supply = v(vdd)
let lo_src = v(src)
let lo0 = v(lo0)
let lo90 = v(lo90)
let lo180 = v(lo180)
let lo270 = v(lo270)
wrdata startup_late.txt supply lo_src lo0 lo90 lo180 lo270

* LO 3 dB weak and strong, then vdd_lo 60 mV low, each from the settled supply
alterparam lo_start=0
alterparam start_fraction=1
alterparam alo=0.4478
reset
tran 2.5p 30n 0 2.5p
linearize
let supply = v(vdd)
let lo0 = v(lo0)
let lo90 = v(lo90)
let lo180 = v(lo180)
let lo270 = v(lo270)
wrdata startup_weak.txt supply lo0 lo90 lo180 lo270

alterparam alo=0.8934
reset
tran 2.5p 30n 0 2.5p
linearize
let supply = v(vdd)
let lo0 = v(lo0)
let lo90 = v(lo90)
let lo180 = v(lo180)
let lo270 = v(lo270)
wrdata startup_strong.txt supply lo0 lo90 lo180 lo270

alterparam alo=0.6325
alterparam skew_lo=0.06
reset
tran 2.5p 30n 0 2.5p
linearize
let supply = v(vdd)
let lo0 = v(lo0)
let lo90 = v(lo90)
let lo180 = v(lo180)
let lo270 = v(lo270)
wrdata startup_skew.txt supply lo0 lo90 lo180 lo270
.endc
.end

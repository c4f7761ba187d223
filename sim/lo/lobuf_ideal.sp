LO buffers from ideal quadrature phases
.include $ROOT/build/figlo_lobuf.spice
.include $ROOT/build/figlo_quad.spice

* phase amplitude, source resistance and vdd_lo below vdd_rf
.param aph=0.25 rph=300 skew_lo=0

* one supply per buffer, so each buffer's current reads alone
vrf vdd_rf 0 {vdd}
v0 vdd0 0 {vdd - skew_lo}
v90 vdd90 0 {vdd - skew_lo}
v180 vdd180 0 {vdd - skew_lo}
v270 vdd270 0 {vdd - skew_lo}

* quadrature phases through the polyphase's source resistance
vs0 s0 0 sin(0 {aph} 2.6e9 0 0 0)
vs90 s90 0 sin(0 {aph} 2.6e9 0 0 -90)
vs180 s180 0 sin(0 {aph} 2.6e9 0 0 -180)
vs270 s270 0 sin(0 {aph} 2.6e9 0 0 -270)
r0 s0 ph0 {rph}
r90 s90 ph90 {rph}
r180 s180 ph180 {rph}
r270 s270 ph270 {rph}

xbuf0 ph0 lo180 lo0 vdd0 0 figlo_lobuf
xbuf90 ph90 lo270 lo90 vdd90 0 figlo_lobuf
xbuf180 ph180 lo0 lo180 vdd180 0 figlo_lobuf
xbuf270 ph270 lo90 lo270 vdd270 0 figlo_lobuf

* schematic quad as the gate load, feed and wire estimate on each phase
xquad vdd_rf vdd_rf lo0 lo90 lo180 lo270 mix_p mix_n vdd_rf 0 figlo_quad
cw0 lo0 0 35f
cw90 lo90 0 35f
cw180 lo180 0 35f
cw270 lo270 0 35f

* one quad switch for the conduction level
vcond cond_s 0 {vdd}
vcond_ds cond_s cond_d 50m
vcond_g cond_g 0 0
xcond cond_d cond_g cond_s cond_s sg13_lv_pmos w=10u l=0.13u ng=2 m=1

.control
set wr_singlescale
set wr_vecnames
save v(vdd0) v(lo0) v(lo90) v(lo180) v(lo270) vcond_ds#branch i(v0) i(v90) i(v180) i(v270)

* sweep the switch gate
dc vcond_g 0 1.4 2m
let drain_i = -vcond_ds#branch
wrdata conduction.txt drain_i

* run with the LO on, then read the last 10 ns
tran 2.5p 20n 0 2.5p
linearize
let supply = v(vdd0)
let lo0 = v(lo0)
let lo90 = v(lo90)
let lo180 = v(lo180)
let lo270 = v(lo270)
wrdata timing.txt supply lo0 lo90 lo180 lo270
meas tran current0 avg i(v0) from=10n to=20n
meas tran current90 avg i(v90) from=10n to=20n
meas tran current180 avg i(v180) from=10n to=20n
meas tran current270 avg i(v270) from=10n to=20n

* idle current with the LO off
alterparam aph=0
reset
tran 2.5p 10n 0 2.5p
meas tran idle0 avg i(v0) from=5n to=10n
.endc
.end

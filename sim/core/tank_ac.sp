Tank resonance, differential and common mode
.include $ROOT/build/figlo_rfin.spice
.include $ROOT/build/figlo_quad.spice
.include $ROOT/spice/figlo_inductor.spice
.include $ROOT/spice/figlo_core.spice

* supply, bias, terminated RF port
Vdd vdd 0 {vdd}
Ibias vdd ib_rf 100u
Rrf rf_in 0 50

* LO frozen with lo0 and lo90 low, so each tail sees one conducting path
Vlo0 lo0 0 0
Vlo90 lo90 0 0
Vlo180 lo180 0 {vdd}
Vlo270 lo270 0 {vdd}

Xrfin rf_in tail_p tail_n ib_rf vdd 0 figlo_rfin
Xcore tail_p tail_n lo0 lo90 lo180 lo270 mix_p mix_n vdd 0 figlo_core
Cwire_p tail_p 0 15f
Cwire_n tail_n 0 15f
XCif_p mix_p 0 cap_cmim w=4.47u l=4.47u
XCif_n mix_n 0 cap_cmim w=4.47u l=4.47u
Itest_p 0 tail_p dc 0 ac 1
Itest_n 0 tail_n dc 0 ac 1

.control
op

* find the common-mode, then the differential peak of the tail impedance
ac lin 301 3e9 9e9
let z_cm = mag(v(tail_p)+v(tail_n))/2
meas ac f_cm max_at z_cm from=3e9 to=9e9
alter Itest_n ac=-1
ac lin 301 3e9 9e9
let z_dm = mag(v(tail_p)-v(tail_n))/2
meas ac f_dm max_at z_dm from=3e9 to=9e9
.endc
.end

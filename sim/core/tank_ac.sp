Tank resonance, differential and common mode

* Run with blocksim --cells, and --extracted for the drawn core.
.include $ROOT/spice/figlo_inductor.spice

* supply, bias, terminated RF port
Vdd vdd 0 {vdd}
Ibias vdd ib_rf 100u
Rrf rf_in 0 50

* LO frozen with lo0 and lo90 low, so each tail sees one conducting path
Vlo0 lo0 0 0
Vlo90 lo90 0 0
Vlo180 lo180 0 {vdd}
Vlo270 lo270 0 {vdd}

Xrfcore rf_in lo0 lo90 lo180 lo270 mix_p mix_n tail_p tail_n ib_rf vdd 0 figlo_rfcore
Xtank_p vdd tail_p figlo_inductor
Xtank_n vdd tail_n figlo_inductor
Cwire_p tail_p 0 15f
Cwire_n tail_n 0 15f
XCif_p mix_p 0 cap_cmim w=4.47u l=4.47u
XCif_n mix_n 0 cap_cmim w=4.47u l=4.47u
Itest_p 0 tail_p dc 0 ac 1
Itest_n 0 tail_n dc 0 ac 1

.control
op

* resonance where the tail reactance turns from inductive to capacitive
ac lin 601 3e9 9e9
let z_cm = (v(tail_p) + v(tail_n)) / 2
let x_cm = imag(z_cm)
meas ac f_cm when x_cm=0 cross=1
alter Itest_n ac=-1
ac lin 601 3e9 9e9
let z_dm = (v(tail_p) - v(tail_n)) / 2
let x_dm = imag(z_dm)
let mag_dm = mag(z_dm)
meas ac f_dm when x_dm=0 cross=1
meas ac f_dm_peak max_at mag_dm
meas ac z_dm_rf find mag_dm at=5.25e9
.endc
.end

FIGLO drawn core into the IF amplifier
.include $ROOT/spice/figlo_inductor.spice

* RF tone: open-circuit peak of -40 dBm available, 6.325 mV
.param frf=5.25e9 arf=6.325m

* LO phases: 48% low time, 30 ps edges
.param period={1/2.6e9} low={0.48*period} edge=30p

vdd vdd 0 {vdd}
ibrf vdd ib_rf 100u
ibif vdd ib_if 50u

* 50 ohm RF source
vrf rf_src 0 dc 0 sin(0 {arf} {frf})
rrf rf_src rf_port 50
vport rf_port rf_in 0

* LO phases, a quarter period apart
* Each goes through 40 ohm, between the drive inverter's NMOS (29 ohm) and
* PMOS (47 ohm) on resistance at tt.
vlo0 lo0_drive 0 pulse({vdd} 0 0 {edge} {edge} {low-edge} {period})
vlo90 lo90_drive 0 pulse({vdd} 0 {period/4} {edge} {edge} {low-edge} {period})
vlo180 lo180_drive 0 pulse({vdd} 0 {period/2} {edge} {edge} {low-edge} {period})
vlo270 lo270_drive 0 pulse({vdd} 0 {3*period/4} {edge} {edge} {low-edge} {period})
rlo0 lo0_drive lo0 40
rlo90 lo90_drive lo90 40
rlo180 lo180_drive lo180 40
rlo270 lo270_drive lo270 40

xrfcore rf_in lo0 lo90 lo180 lo270 mix_p mix_n tail_p tail_n ib_rf vdd 0 figlo_rfcore
xtank_p vdd tail_p figlo_inductor
xtank_n vdd tail_n figlo_inductor
xifamp mix_p mix_n if_p if_n ib_if vdd 0 figlo_ifamp

* lead estimates of the channel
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
save v(mix_p) v(mix_n) v(if_p) v(if_n) v(rf_in)
tran 2.5p 40n 20n 2.5p
linearize
let mix_diff = v(mix_p) - v(mix_n)
let if_diff = v(if_p) - v(if_n)
let port_v = v(rf_in)
wrdata rfcore.txt mix_diff if_diff port_v
.endc
.end

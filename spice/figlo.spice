* FIGLO channel

* Each section has its own supply and ground pin so that its current can be
* measured and so that the LO port's return current stays off the input
* stage's ground; tie them together where one supply serves.
.subckt figlo rf_in lo_in if_p if_n ib_rf ib_lo ib_if vdd_rf vdd_lo vdd_if vss_rf vss_lo vss_if

* drawn RF core and its tank
xrfcore rf_in lo0 lo90 lo180 lo270 mix_p mix_n tail_p tail_n ib_rf vdd_rf vss_rf figlo_rfcore
xtank_p vdd_rf tail_p figlo_inductor
xtank_n vdd_rf tail_n figlo_inductor

* LO splitter, quadrature and buffers
xsplit lo_in lo_p lo_n ib_lo vdd_lo vss_lo figlo_losplit
xpoly lo_p lo_n ph0 ph90 ph180 ph270 vss_lo figlo_polyphase
xbuf0 ph0 lo180 lo0 vdd_lo vss_lo figlo_lobuf
xbuf90 ph90 lo270 lo90 vdd_lo vss_lo figlo_lobuf
xbuf180 ph180 lo0 lo180 vdd_lo vss_lo figlo_lobuf
xbuf270 ph270 lo90 lo270 vdd_lo vss_lo figlo_lobuf

* IF amplifier
xifamp mix_p mix_n if_p if_n ib_if vdd_if vss_if figlo_ifamp

* wire-load estimates outside the drawn core
* Routing estimates for a compact floorplan, about 0.2 fF/um on Metal3 to
* Metal5. The LO feeds are the longest runs; rf_in is the lead to the pad.
cw_rf rf_in vss_rf 10f
cw_tail_p tail_p vss_rf 15f
cw_tail_n tail_n vss_rf 15f
cw_mix_p mix_p vss_if 10f
cw_mix_n mix_n vss_if 10f
cw_lo_in lo_in vss_lo 10f
cw_lo_p lo_p vss_lo 8f
cw_lo_n lo_n vss_lo 8f
cw_ph0 ph0 vss_lo 5f
cw_ph90 ph90 vss_lo 5f
cw_ph180 ph180 vss_lo 5f
cw_ph270 ph270 vss_lo 5f
cw_lo0 lo0 vss_lo 20f
cw_lo90 lo90 vss_lo 20f
cw_lo180 lo180 vss_lo 20f
cw_lo270 lo270 vss_lo 20f
cw_if_p if_p vss_if 10f
cw_if_n if_n vss_if 10f
.ends figlo

* FIGLO channel

* Each section has its own supply pin so that its current can be measured and
* so that LO supply ripple stays off the RF section; tie them together where
* one supply serves.
.subckt figlo rf_in lo_in if_p if_n ib_rf ib_lo ib_if vdd_rf vdd_lo vdd_if vss

* RF input stage and switching core
xrfin rf_in tail_p tail_n ib_rf vdd_rf vss figlo_rfin
xcore tail_p tail_n lo0 lo90 lo180 lo270 mix_p mix_n vdd_rf vss figlo_core

* LO splitter, quadrature and buffers
xsplit lo_in lo_p lo_n ib_lo vdd_lo vss figlo_losplit
xpoly lo_p lo_n ph0 ph90 ph180 ph270 vss figlo_polyphase
xbuf0 ph0 lo0 vdd_lo vss figlo_lobuf
xbuf90 ph90 lo90 vdd_lo vss figlo_lobuf
xbuf180 ph180 lo180 vdd_lo vss figlo_lobuf
xbuf270 ph270 lo270 vdd_lo vss figlo_lobuf

* IF amplifier
xifamp mix_p mix_n if_p if_n ib_if vdd_if vss figlo_ifamp

* wire-load estimates until the blocks are drawn
* Values are routing estimates for a compact floorplan (about 0.2 fF/um on
* Metal3 to Metal5); the LO feeds are the longest runs.
cw_rf rf_in vss 10f
cw_tail_p tail_p vss 15f
cw_tail_n tail_n vss 15f
cw_mix_p mix_p vss 10f
cw_mix_n mix_n vss 10f
cw_lo_in lo_in vss 10f
cw_lo_p lo_p vss 8f
cw_lo_n lo_n vss 8f
cw_ph0 ph0 vss 5f
cw_ph90 ph90 vss 5f
cw_ph180 ph180 vss 5f
cw_ph270 ph270 vss 5f
cw_lo0 lo0 vss 20f
cw_lo90 lo90 vss 20f
cw_lo180 lo180 vss 20f
cw_lo270 lo270 vss 20f
cw_if_p if_p vss 10f
cw_if_n if_n vss 10f
.ends figlo

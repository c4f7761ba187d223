* coupling test netlist with a garbled value
.subckt figlo_rfcore rf_in lo0 lo90 lo180 lo270 mix_p mix_n tail_p tail_n ib_rf vdd_rf vss_rf
Cw0 lo0 rf_in 0.5x
.ends

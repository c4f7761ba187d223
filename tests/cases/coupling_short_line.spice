* coupling test netlist with a capacitor line that lacks a node
.subckt figlo_rfcore rf_in lo0 lo90 lo180 lo270 mix_p mix_n tail_p tail_n ib_rf vdd_rf vss_rf
Cw0 lo0 vss_rf 1e-15
Cw1 lo90 2e-16
.ends

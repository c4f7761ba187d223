* coupling test netlist, values in farad
.subckt figlo_rfcore rf_in lo0 lo90 lo180 lo270 mix_p mix_n tail_p tail_n ib_rf vdd_rf vss_rf
Cw0 lo0 rf_in 5e-16
Cw1 rf_in lo0 2.5e-16
Cw2 lo180 tail_p 1e-15
Cw3 lo0 tail_n 4e-16
Cw4 tail_p lo0 2e-16
Cw5 lo90 xrfin_input 3e-16
Cw6 lo270 xrfin_gate_input 1e-17
Cw7 lo180 xrfin_gate_tail 2e-17
Cw8 xrfin_gate_cg vss_rf 5e-15
Cw9 lo90 mix_p 6e-16
Cw10 mix_n lo270
+ 9e-16
Cw11 tail_n vss_rf 1e-14
.ends

* coupling test netlist with every phase pair, values in farad
.subckt figlo_rfcore rf_in lo0 lo90 lo180 lo270 mix_p mix_n tail_p tail_n ib_rf vdd_rf vss_rf
Cp0 lo0 lo90 3e-16
Cp1 lo180 lo0 1e-16
Cp2 lo0 lo270 2e-16
Cp3 lo90 lo180 4e-16
Cp4 lo270 lo90 5e-17
Cp5 lo180 lo270 2.5e-16
Cs0 lo0 vss_rf 1e-14
Cs1 lo90 vss_rf 9e-15
Cs2 vss_rf lo180 1.1e-14
Cs3 lo270 vss_rf 9.6e-15
Cs4 lo180 vss_lo 5e-16
Cs5 lo0 vdd_rf 2e-15
Cs6 lo90 vdd_rf 1e-15
Cs7 lo180 vdd_rf 3e-15
Cs8 lo270 vdd_rf 1.5e-15
Cr0 lo0 rf_in 2e-16
Cr1 lo90 xrfin_input 1e-16
Cr2 lo270 xrfin_gate_input 4e-16
Cr3 lo180 xrfin_gate_tail 3e-16
Cr4 xrfin_gate_cg vss_rf 1e-15
Ct0 lo0 tail_p 5e-16
Ct1 lo90 tail_p 2e-16
Ct2 tail_p lo180 3e-16
Ct3 lo270 tail_p 1e-16
Ct4 lo0 tail_n 4e-16
Ct5 lo90 tail_n 2e-16
Ct6 lo180 tail_n 2e-16
Ct7 lo270 tail_n 2e-16
Cm0 lo0 mix_p 1e-16
Cm1 lo90 mix_p 3e-16
Cm2 lo180 mix_p 1e-16
Cm3 lo270 mix_p 2e-16
Cm4 lo0 mix_n 2e-16
Cm5 lo90 mix_n 1e-16
Cm6 lo180 mix_n 4e-16
Cm7 lo270
+ mix_n 1e-16
.ends

// FIGLO model parameters at ss_cold
// Written by benches/model/model.tcl from block runs; do not edit.
`define FIGLO_ZIN_RE_OHM 43.7734
`define FIGLO_ZIN_IM_OHM -20.3728
`define FIGLO_PARAMETERS \
    .RF_HZ(5.25e+09), \
    .FUND_HZ(2.65e+09), \
    .IF_HZ(50000000), \
    .FRONT_GAIN_DB(10.142649), \
    .FRONT_FUND_DB(-43.07444), \
    .FRONT_IIP3_V(0.23704522), \
    .IFAMP_GAIN_DB(7.2903025), \
    .IFAMP_POLE_HZ(6.8955804e+08), \
    .IFAMP_IIP3_V(0.48593093), \
    .TANK_HZ(5.1236997e+09), \
    .TANK_Q(3.9515317), \
    .LEAK_LO_V(2.2193139e-07), \
    .LEAK_2LO_V(5.1168284e-05), \
    .OFFSET_V(0.0001677675)

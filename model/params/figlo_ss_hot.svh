// FIGLO model parameters at ss_hot
// Written by benches/model/model.tcl from block runs; do not edit.
`define FIGLO_ZIN_RE_OHM 47.9148
`define FIGLO_ZIN_IM_OHM -24.1854
`define FIGLO_PARAMETERS \
    .RF_HZ(5.25e+09), \
    .FUND_HZ(2.65e+09), \
    .IF_HZ(50000000), \
    .FRONT_GAIN_DB(9.203088), \
    .FRONT_FUND_DB(-49.100297), \
    .FRONT_IIP3_V(0.27967708), \
    .IFAMP_GAIN_DB(5.5784513), \
    .IFAMP_POLE_HZ(7.4814155e+08), \
    .IFAMP_IIP3_V(0.34748634), \
    .TANK_HZ(5.152125e+09), \
    .TANK_Q(3.9260116), \
    .LEAK_LO_V(1.8689432e-07), \
    .LEAK_2LO_V(3.9999262e-05), \
    .OFFSET_V(0.0001980785)

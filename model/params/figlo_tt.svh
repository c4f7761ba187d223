// FIGLO model parameters at tt
// Written by benches/model/model.tcl from block runs; do not edit.
`define FIGLO_ZIN_RE_OHM 45.5736
`define FIGLO_ZIN_IM_OHM -21.7448
`define FIGLO_PARAMETERS \
    .RF_HZ(5.25e+09), \
    .FUND_HZ(2.65e+09), \
    .IF_HZ(50000000), \
    .FRONT_GAIN_DB(11.488194), \
    .FRONT_FUND_DB(-47.903969), \
    .FRONT_IIP3_V(0.41091333), \
    .IFAMP_GAIN_DB(5.7358648), \
    .IFAMP_POLE_HZ(7.9215873e+08), \
    .IFAMP_IIP3_V(0.44189594), \
    .TANK_HZ(5.3874992e+09), \
    .TANK_Q(4.1460198), \
    .LEAK_LO_V(2.4505939e-07), \
    .LEAK_2LO_V(1.9437509e-06), \
    .OFFSET_V(9.96511e-06)

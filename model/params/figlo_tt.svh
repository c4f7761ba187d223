// FIGLO model parameters at tt
// Written by benches/model/model.tcl from block runs; do not edit.
`define FIGLO_ZIN_RE_OHM 45.5748
`define FIGLO_ZIN_IM_OHM -21.7426
`define FIGLO_PARAMETERS \
    .RF_HZ(5.25e+09), \
    .FUND_HZ(2.65e+09), \
    .IF_HZ(50000000), \
    .FRONT_GAIN_DB(11.495227), \
    .FRONT_FUND_DB(-47.89735), \
    .FRONT_IIP3_V(0.42090594), \
    .IFAMP_GAIN_DB(5.5870207), \
    .IFAMP_POLE_HZ(7.1575149e+08), \
    .IFAMP_IIP3_V(0.56646065), \
    .TANK_HZ(5.3873901e+09), \
    .TANK_Q(4.1504773), \
    .LEAK_LO_V(2.8686054e-07), \
    .LEAK_2LO_V(2.0759191e-06), \
    .OFFSET_V(9.8257454e-06)

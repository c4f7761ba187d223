// FIGLO model parameters at ss_hot
// Written by benches/model/model.tcl from block runs; do not edit.
`define FIGLO_ZIN_RE_OHM 47.9156
`define FIGLO_ZIN_IM_OHM -24.1855
`define FIGLO_PARAMETERS \
    .RF_HZ(5.25e+09), \
    .FUND_HZ(2.65e+09), \
    .IF_HZ(50000000), \
    .FRONT_GAIN_DB(9.2162144), \
    .FRONT_FUND_DB(-49.081052), \
    .FRONT_IIP3_V(0.27928625), \
    .IFAMP_GAIN_DB(5.6330392), \
    .IFAMP_POLE_HZ(6.6319445e+08), \
    .IFAMP_IIP3_V(0.5526909), \
    .TANK_HZ(5.152332e+09), \
    .TANK_Q(3.9291682), \
    .LEAK_LO_V(1.868875e-07), \
    .LEAK_2LO_V(3.9996736e-05), \
    .OFFSET_V(0.0001993083)

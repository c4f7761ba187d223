// FIGLO model parameters at ff_cold
// Written by benches/model/model.tcl from block runs; do not edit.
`define FIGLO_ZIN_RE_OHM 42.6555
`define FIGLO_ZIN_IM_OHM -19.8723
`define FIGLO_PARAMETERS \
    .RF_HZ(5.25e+09), \
    .FUND_HZ(2.65e+09), \
    .IF_HZ(50000000), \
    .FRONT_GAIN_DB(11.313255), \
    .FRONT_FUND_DB(-44.339843), \
    .FRONT_IIP3_V(0.48156766), \
    .IFAMP_GAIN_DB(5.7802414), \
    .IFAMP_POLE_HZ(7.6786974e+08), \
    .IFAMP_IIP3_V(0.55878402), \
    .TANK_HZ(5.6125285e+09), \
    .TANK_Q(3.9236403), \
    .LEAK_LO_V(6.1465706e-07), \
    .LEAK_2LO_V(1.752672e-05), \
    .OFFSET_V(-0.00027043844)

// FIGLO model parameters at tt
// Written by benches/model/model.tcl from block runs; do not edit.
`define FIGLO_ZIN_RE_OHM 46.2838
`define FIGLO_ZIN_IM_OHM -23.0892
`define FIGLO_PARAMETERS \
    .RF_HZ(5.25e+09), \
    .FUND_HZ(2.65e+09), \
    .IF_HZ(50000000), \
    .FRONT_GAIN_DB(7.889624), \
    .FRONT_FUND_DB(-52.098742), \
    .FRONT_IIP3_V(0.43597396), \
    .IFAMP_GAIN_DB(5.7581779), \
    .IFAMP_POLE_HZ(7.9008949e+08), \
    .IFAMP_IIP3_V(0.51634743), \
    .TANK_HZ(5.6241105e+09), \
    .TANK_Q(2.6730862), \
    .LEAK_LO_V(2.4645896e-06), \
    .LEAK_2LO_V(4.1906279e-05), \
    .OFFSET_V(0.00014058439)

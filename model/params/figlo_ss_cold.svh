// FIGLO model parameters at ss_cold
// Written by benches/model/model.tcl from block runs; do not edit.
`define FIGLO_ZIN_RE_OHM 43.7741
`define FIGLO_ZIN_IM_OHM -20.3734
`define FIGLO_PARAMETERS \
    .RF_HZ(5.25e+09), \
    .FUND_HZ(2.65e+09), \
    .IF_HZ(50000000), \
    .FRONT_GAIN_DB(10.165922), \
    .FRONT_FUND_DB(-43.043757), \
    .FRONT_IIP3_V(0.23899496), \
    .IFAMP_GAIN_DB(7.0297511), \
    .IFAMP_POLE_HZ(6.3316089e+08), \
    .IFAMP_IIP3_V(0.54221051), \
    .TANK_HZ(5.1244218e+09), \
    .TANK_Q(3.9538863), \
    .LEAK_LO_V(2.0773441e-07), \
    .LEAK_2LO_V(5.1176995e-05), \
    .OFFSET_V(0.00016260846)

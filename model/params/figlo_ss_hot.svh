// FIGLO model parameters at ss_hot
// Written by benches/model/model.tcl from block runs; do not edit.
`define FIGLO_ZIN_RE_OHM 48.9803
`define FIGLO_ZIN_IM_OHM -25.3647
`define FIGLO_PARAMETERS \
    .RF_HZ(5.25e+09), \
    .FUND_HZ(2.65e+09), \
    .IF_HZ(50000000), \
    .FRONT_GAIN_DB(7.7848307), \
    .FRONT_FUND_DB(-60.889955), \
    .FRONT_IIP3_V(0.31256681), \
    .IFAMP_GAIN_DB(5.7867695), \
    .IFAMP_POLE_HZ(7.3226831e+08), \
    .IFAMP_IIP3_V(0.45863786), \
    .TANK_HZ(5.4859084e+09), \
    .TANK_Q(3.0048319), \
    .LEAK_LO_V(1.0051823e-06), \
    .LEAK_2LO_V(9.1602438e-05), \
    .OFFSET_V(0.00012524299)

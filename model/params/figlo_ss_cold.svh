// FIGLO model parameters at ss_cold
// Written by benches/model/model.tcl from block runs; do not edit.
`define FIGLO_ZIN_RE_OHM 44.6227
`define FIGLO_ZIN_IM_OHM -21.7082
`define FIGLO_PARAMETERS \
    .RF_HZ(5.25e+09), \
    .FUND_HZ(2.65e+09), \
    .IF_HZ(50000000), \
    .FRONT_GAIN_DB(9.6767739), \
    .FRONT_FUND_DB(-54.859047), \
    .FRONT_IIP3_V(0.25045353), \
    .IFAMP_GAIN_DB(7.3122977), \
    .IFAMP_POLE_HZ(6.8528605e+08), \
    .IFAMP_IIP3_V(0.57101852), \
    .TANK_HZ(5.4643552e+09), \
    .TANK_Q(3.2080393), \
    .LEAK_LO_V(1.0152948e-06), \
    .LEAK_2LO_V(0.00013078066), \
    .OFFSET_V(0.00052460159)

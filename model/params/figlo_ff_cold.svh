// FIGLO model parameters at ff_cold
// Written by benches/model/model.tcl from block runs; do not edit.
`define FIGLO_ZIN_RE_OHM 42.6544
`define FIGLO_ZIN_IM_OHM -19.876
`define FIGLO_PARAMETERS \
    .RF_HZ(5.25e+09), \
    .FUND_HZ(2.65e+09), \
    .IF_HZ(50000000), \
    .FRONT_GAIN_DB(11.308933), \
    .FRONT_FUND_DB(-44.349369), \
    .FRONT_IIP3_V(0.4794275), \
    .IFAMP_GAIN_DB(6.0494878), \
    .IFAMP_POLE_HZ(8.3937605e+08), \
    .IFAMP_IIP3_V(0.4706746), \
    .TANK_HZ(5.6133102e+09), \
    .TANK_Q(3.9187855), \
    .LEAK_LO_V(6.4269072e-07), \
    .LEAK_2LO_V(1.7478513e-05), \
    .OFFSET_V(-0.00027892191)

// FIGLO model parameters, figures of the size that the block runs give at tt
`define FIGLO_ZIN_RE_OHM 46.28
`define FIGLO_ZIN_IM_OHM -23.09
`define FIGLO_PARAMETERS \
    .RF_HZ(5.25e9), .FUND_HZ(2.65e9), .IF_HZ(50e6), \
    .FRONT_GAIN_DB(7.89), .FRONT_FUND_DB(-52.1), .FRONT_IIP3_V(0.45), \
    .IFAMP_GAIN_DB(5.76), .IFAMP_POLE_HZ(792e6), .IFAMP_IIP3_V(0.52), \
    .TANK_HZ(5.62e9), .TANK_Q(1.53), \
    .LEAK_LO_V(2.46e-6), .LEAK_2LO_V(4.19e-5), \
    .OFFSET_V(1.4e-4)

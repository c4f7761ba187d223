// FIGLO model parameters, with an IF amplifier intercept of zero
`define FIGLO_ZIN_RE_OHM 50.0
`define FIGLO_ZIN_IM_OHM 0.0
`define FIGLO_PARAMETERS \
    .RF_HZ(5.25e9), .FUND_HZ(2.65e9), .IF_HZ(50e6), \
    .FRONT_GAIN_DB(8.0), .FRONT_FUND_DB(-22.0), .FRONT_IIP3_V(0.18), \
    .IFAMP_GAIN_DB(6.0), .IFAMP_POLE_HZ(500e6), .IFAMP_IIP3_V(0.0), \
    .TANK_HZ(5.25e9), .TANK_Q(5.0), \
    .LEAK_LO_V(1e-3), .LEAK_2LO_V(3e-4), \
    .OFFSET_V(2e-3), \
    .STEP_PS(5.0)

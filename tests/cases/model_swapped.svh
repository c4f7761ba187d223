// FIGLO model parameters, each pair in the other order, at a 5 ps step
`define FIGLO_ZIN_RE_OHM 42.0
`define FIGLO_ZIN_IM_OHM -12.0
`define FIGLO_PARAMETERS \
    .RF_HZ(5.25e9), .FUND_HZ(2.65e9), .IF_HZ(50e6), \
    .FRONT_GAIN_DB(6.0), .FRONT_FUND_DB(-16.0), .FRONT_IIP3_V(-0.3), \
    .IFAMP_GAIN_DB(8.0), .IFAMP_POLE_HZ(100e6), .IFAMP_IIP3_V(2.0), \
    .TANK_HZ(5.2e9), .TANK_Q(10.0), \
    .LEAK_LO_V(3e-4), .LEAK_2LO_V(1e-3), \
    .OFFSET_V(-1.5e-3), \
    .STEP_PS(5.0)

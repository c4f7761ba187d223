// FIGLO model parameters at ff_cold
// Written by benches/model/model.tcl from block runs; do not edit.
`define FIGLO_ZIN_RE_OHM 43.5293
`define FIGLO_ZIN_IM_OHM -21.4068
`define FIGLO_PARAMETERS \
    .RF_HZ(5.25e+09), \
    .FUND_HZ(2.65e+09), \
    .IF_HZ(50000000), \
    .FRONT_GAIN_DB(7.9267312), \
    .FRONT_FUND_DB(-45.293798), \
    .FRONT_IIP3_V(-0.41100422), \
    .IFAMP_GAIN_DB(6.0562446), \
    .IFAMP_POLE_HZ(8.3856487e+08), \
    .IFAMP_IIP3_V(0.53448875), \
    .TANK_HZ(5.7706637e+09), \
    .TANK_Q(2.3277708), \
    .LEAK_LO_V(4.7163374e-06), \
    .LEAK_2LO_V(1.523914e-05), \
    .OFFSET_V(0.0010221864)

* Tank inductor model

* Q of 8 at 5.25 GHz, series loss only; the inductor is not drawn and has no substrate capacitance
.subckt figlo_inductor a b l=2.2n
L1 a mid {l}
R1 mid b {2*3.14159265*5.25e9*l/8}
.ends figlo_inductor

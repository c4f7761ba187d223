* Switching core with tank

.subckt figlo_core tail_p tail_n lo0 lo90 lo180 lo270 mix_p mix_n vdd vss ltank=3.5n
Xquad tail_p tail_n lo0 lo90 lo180 lo270 mix_p mix_n vdd vss figlo_quad
Xtank_p vdd tail_p figlo_inductor l={ltank}
Xtank_n vdd tail_n figlo_inductor l={ltank}
.ends figlo_core

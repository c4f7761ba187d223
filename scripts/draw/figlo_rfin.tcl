# RF input stage drawing

source [file join [file dirname [info script]] .. schematic.tcl]
set s [header scripts/draw/figlo_rfin.tcl]
append s "T {Low-voltage class-AB micromixer input stage} -600 -520 0 0 0.4 0.4 {}\n"
append s [ports {ipin rf_in opin tail_p opin tail_n ipin ib_rf iopin vdd iopin vss}]
append s [dev cap -300 -300 [cap CB 60e-6 60e-6] {c0 rf_in c1 input} "DC block, 5.4 pF: 6 ohm at 5.25 GHz"]
append s [dev nmos 0 -300 [nmos M1 40u 0.13u 8] {D tail_p G gate_cg S input B vss} "common gate, gm near 10 mS at 0.9 mA"]
append s [dev nmos 0 0 [nmos M2 40u 0.13u 8] {D input G gate_input S vss B vss} "common source on the input, gm near 10 mS, Vdsat under 0.15 V"]
append s [dev nmos 300 0 [nmos M3 36u 0.13u 8] {D tail_n G gate_tail S vss B vss} "narrower than M2: Vds near vdd raises its current"]
append s [dev cap -150 100 [cap C2 20e-6 20e-6] {c0 input c1 gate_input} "0.6 pF, 8x the gate"]
append s [dev cap 150 100 [cap C3 20e-6 20e-6] {c0 input c1 gate_tail} "0.6 pF, 8x the gate"]
append s [dev res -150 300 [res R2 0.5e-6 19e-6] {P ib_rf M gate_input} "10 kohm, pole at 26 MHz"]
append s [dev res 150 300 [res R3 0.5e-6 19e-6] {P ib_rf M gate_tail} "10 kohm, pole at 26 MHz"]
append s [dev res 300 -300 [res R1 0.5e-6 19e-6] {P bias_cg M gate_cg} "10 kohm into C1"]
append s [dev cap 450 -300 [cap C1 25e-6 25e-6] {c0 gate_cg c1 vss} "0.94 pF AC ground for M1"]
append s [dev nmos 600 100 [nmos MB 3.6u 0.13u 1] {D ib_rf G ib_rf S vss B vss} "bias diode, M2 and M3 at 11x"]
append s [dev nmos 800 100 [nmos MC 3.6u 0.13u 1] {D mirror G ib_rf S vss B vss} "copies ib_rf to the PMOS mirror"]
append s [dev pmos 800 -300 [pmos MP 8u 0.3u 2] {S vdd G mirror D mirror B vdd} "0.1 mA mirror, long channel"]
append s [dev pmos 1000 -300 [pmos MQ 8u 0.3u 2] {S vdd G mirror D bias_cg B vdd} "0.2 V from vdd at ss_cold"]
append s [dev nmos 1000 -100 [nmos M1R 4u 0.13u 1] {D bias_cg G bias_cg S replica B vss} "replica of M1 at 1/10"]
append s [dev nmos 1000 100 [nmos M2R 1u 0.13u 1] {D replica G bias_cg S vss B vss} "in triode: holds the replica source, so the input, near 0.2 V"]
emit figlo_rfin.sch $s
symbol [file join $output figlo_rfin.sym] {rf_in in l tail_p out r tail_n out r ib_rf in l vdd inout l vss inout l}

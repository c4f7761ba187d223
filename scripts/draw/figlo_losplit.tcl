# LO splitter drawing

source [file join [file dirname [info script]] .. schematic.tcl]
set s [header scripts/draw/figlo_losplit.tcl]
append s "T {Class-AB LO input stage and limiting pair} -600 -520 0 0 0.4 0.4 {}\n"
append s [ports {ipin lo_in opin lo_p opin lo_n ipin ib_lo iopin vdd iopin vss}]

# bias mirrors
append s [dev nmos 0 -300 [nmos MB1 10u 0.5u 2] {D ib_lo G ib_lo S vss B vss} "reference diode, 100 uA, same L as the tail"]
append s [dev nmos 250 -300 [nmos MB2 2.5u 0.5u 1] {D bias_p G ib_lo S vss B vss} "25 uA into the PMOS diode"]
append s [dev pmos 500 -300 [pmos MP1 16u 0.5u 2] {S vdd G bias_p D bias_p B vdd} "PMOS diode, wide for headroom"]
append s [dev pmos 750 -300 [pmos MP2 16u 0.5u 2] {S vdd G bias_p D bias_cs B vdd} "feeds the M2 replica"]
append s [dev pmos 1000 -300 [pmos MP3 32u 0.5u 4] {S vdd G bias_p D gate_cg B vdd} "feeds the M1 replica, 2x for Vds margin at ss_cold"]
append s [dev nmos 1250 -300 [nmos MR2 2u 0.13u 1] {D bias_cs G bias_cs S vss B vss} "M2 replica at 1/14"]
append s [dev nmos 1500 -300 [nmos MR1 2u 0.13u 1] {D gate_cg G gate_cg S replica B vss} "M1 replica, same density"]
append s [dev res 1750 -300 [res RR1 0.5u 10u] {P replica M vss} "5.2 kohm: input node 0.28 V (lo_op, ss_cold)"]
append s [dev cap 2000 -300 [cap CG1 25u 25u] {c0 gate_cg c1 vss} "AC ground of M1 and pair gates"]

# class-AB input stage
append s [dev cap 0 0 [cap CIN 55u 55u] {c0 lo_in c1 input} "DC block, 4.5 pF"]
append s [dev nmos 250 0 [nmos M1 28u 0.13u 4] {D out1 G gate_cg S input B vss} "common gate, 0.6 mA"]
append s [dev nmos 500 0 [nmos M2 28u 0.13u 4] {D input G gate_cs S vss B vss} "gm1 + gm2 near 20 mS"]
append s [dev nmos 750 0 [nmos M3 28u 0.13u 4] {D out3 G gate_cs S vss B vss} "as M2: out1 and out3 swing alike"]
append s [dev cap 1000 0 [cap CC2 25u 25u] {c0 input c1 gate_cs} "couples the input to M2 and M3"]
append s [dev res 1250 0 [res RB2 0.5u 20u] {P bias_cs M gate_cs} "gate bias, 10 kohm"]
append s [dev res 1500 0 [res R1 2u 1.2u] {P vdd M out1} "175 ohm, M1 stays saturated"]
append s [dev res 1750 0 [res R3 2u 1.2u] {P vdd M out3} "load of M3"]

# pair drive, low-pass into each gate
append s [dev res 0 300 [res RS4 1u 0.6u] {P out3 M drive_p} "160 ohm, low-pass with CF4 against 2 fLO"]
append s [dev res 250 300 [res RS5 1u 0.6u] {P out1 M drive_n} "160 ohm"]
append s [dev cap 500 300 [cap CP4 14u 14u] {c0 drive_p c1 gate_p} "pair coupling, 290 fF"]
append s [dev cap 750 300 [cap CP5 14u 14u] {c0 drive_n c1 gate_n} "pair coupling"]
append s [dev cap 1000 300 [cap CF4 8u 8u] {c0 gate_p c1 vss} "96 fF: gate 2 fLO 0.34 of fundamental (losplit_path, tt)"]
append s [dev cap 1250 300 [cap CF5 9u 9u] {c0 gate_n c1 vss} "122 fF: out1 carries more 2 fLO than out3, evens the gates"]
append s [dev res 1500 300 [res RB4 0.5u 40u] {P gate_cg M gate_p} "pair bias from the M1 gate, 21 kohm"]
append s [dev res 1750 300 [res RB5 0.5u 40u] {P gate_cg M gate_n} "pair bias"]

# limiting pair and tail
append s [dev nmos 0 600 [nmos M4 48u 0.13u 8] {D lo_n G gate_p S tail B vss} "short and wide: tail 0.19 V (losplit_op, ss_cold)"]
append s [dev nmos 250 600 [nmos M5 48u 0.13u 8] {D lo_p G gate_n S tail B vss} "pair"]
append s [dev nmos 500 600 [nmos M6 260u 0.5u 26] {D tail G ib_lo S vss B vss} "tail 2.6 mA, 26 x reference"]

# split load: PMOS sources carry most of the DC, rppd sets the level
append s [dev nmos 750 600 [nmos MB3 10u 0.5u 2] {D bias_load G ib_lo S vss B vss} "100 uA into the load diode"]
append s [dev pmos 1000 600 [pmos MPD 4u 0.13u 1] {S vdd G bias_load D bias_load B vdd} "load reference, same L as ML4"]
append s [dev pmos 1250 600 [pmos ML4 48u 0.13u 4] {S vdd G bias_load D lo_n B vdd} "1.0 of the 1.4 mA per side (losplit_op, tt)"]
append s [dev pmos 1500 600 [pmos ML5 48u 0.13u 4] {S vdd G bias_load D lo_p B vdd} "load source"]
append s [dev res 1750 600 [res RL4 2u 7u] {P vdd M lo_n} "0.9 kohm: outputs at 0.85 V idle (losplit_op, tt)"]
append s [dev res 2000 600 [res RL5 2u 7u] {P vdd M lo_p} "0.9 kohm"]
emit figlo_losplit.sch $s
symbol [file join $output figlo_losplit.sym] {lo_in in l lo_p out r lo_n out r ib_lo in l vdd inout l vss inout l}

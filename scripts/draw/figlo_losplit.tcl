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
append s [dev nmos 750 0 [nmos M3 20u 0.13u 4] {D out3 G gate_cs S vss B vss} "narrower, its 1 V Vds raises Id"]
append s [dev cap 1000 0 [cap CC2 25u 25u] {c0 input c1 gate_cs} "couples the input to M2 and M3"]
append s [dev res 1250 0 [res RB2 0.5u 20u] {P bias_cs M gate_cs} "gate bias, 10 kohm"]
append s [dev res 1500 0 [res R1 2u 1.2u] {P vdd M out1} "175 ohm, M1 stays saturated"]
append s [dev res 1750 0 [res R3 2u 1.2u] {P vdd M out3} "load of M3"]

# limiting pair
append s [dev cap 0 300 [cap CP4 14u 14u] {c0 out3 c1 gate_p} "pair coupling, 290 fF"]
append s [dev cap 250 300 [cap CP5 14u 14u] {c0 out1 c1 gate_n} "pair coupling"]
append s [dev res 500 300 [res RB4 0.5u 40u] {P gate_cg M gate_p} "pair bias from the M1 gate, 21 kohm"]
append s [dev res 750 300 [res RB5 0.5u 40u] {P gate_cg M gate_n} "pair bias"]
append s [dev nmos 1000 300 [nmos M4 40u 0.2u 8] {D lo_n G gate_p S tail B vss} "L 0.2 lowers Vgs: tail 0.24 V (lo_op, ss_cold)"]
append s [dev nmos 1250 300 [nmos M5 40u 0.2u 8] {D lo_p G gate_n S tail B vss} "pair"]
append s [dev nmos 1500 300 [nmos M6 200u 0.5u 20] {D tail G ib_lo S vss B vss} "tail 2 mA, 20 x reference"]
append s [dev res 1750 300 [res RL4 2u 3u] {P vdd M lo_n} "408 ohm, 0.46 V drop (lo_op, tt)"]
append s [dev res 2000 300 [res RL5 2u 3u] {P vdd M lo_p} "408 ohm"]
emit figlo_losplit.sch $s
symbol [file join $output figlo_losplit.sym] {lo_in in l lo_p out r lo_n out r ib_lo in l vdd inout l vss inout l}

# LO buffer drawing

source [file join [file dirname [info script]] .. schematic.tcl]
set s [header scripts/draw/figlo_lobuf.tcl]
append s "T {Split-gate LO buffer and gate driver} -600 -520 0 0 0.4 0.4 {}\n"
append s [ports {ipin in opin out iopin vdd iopin vss}]

# PMOS gate bias
append s [dev pmos 0 -600 [pmos MB 1u 0.13u 1] {S vdd G bias_p D bias_p B vdd} "diode, 1/4 of each gain stage PMOS"]
append s [dev res 250 -600 [res RB 0.5u 40u] {P bias_p M vss} "21 kohm: 20 uA at ss_cold"]

# split-gate gain stages: each gate AC-coupled, NMOS self-biased from the output
set input in
foreach k {1 2} {
  set y [expr {($k - 1) * 300 - 300}]
  append s [dev cap 0 $y [cap CN$k 5u 5u] [list c0 $input c1 gate_n$k] "37 fF, 4x the NMOS gate"]
  append s [dev cap 250 $y [cap CP$k 5u 5u] [list c0 $input c1 gate_p$k] "37 fF"]
  append s [dev res 500 $y [res RF$k 0.5u 80u] [list P stage$k M gate_n$k] "42 kohm output to NMOS gate"]
  append s [dev res 750 $y [res RP$k 0.5u 80u] [list P bias_p M gate_p$k] "42 kohm from the PMOS bias"]
  append s [dev nmos 1000 $y [nmos MN$k 3u 0.13u 1] [list D stage$k G gate_n$k S vss B vss] "output 0.67 V (lo_op, ss_cold)"]
  append s [dev pmos 1250 $y [pmos MP$k 4u 0.13u 1] [list S vdd G gate_p$k D stage$k B vdd] "class-A current from the bias, 4x"]
  set input stage$k
}

# self-biased slicer at its own trip point
append s [dev cap 0 300 [cap CC3 5u 5u] {c0 stage2 c1 gate3} "37 fF"]
append s [dev res 250 300 [res RF3 0.5u 80u] {P stage3 M gate3} "42 kohm self-bias at the trip point"]
append s [dev nmos 500 300 [nmos MN3 4u 0.13u 1] {D stage3 G gate3 S vss B vss} "same N/P ratio as the drivers"]
append s [dev pmos 750 300 [pmos MP3 8u 0.13u 2] {S vdd G gate3 D stage3 B vdd} "trip point of the drivers"]

# rail-to-rail drivers
append s [dev nmos 0 600 [nmos MN4 6u 0.13u 2] {D stage4 G stage3 S vss B vss} "fanout 1.5, same P/N as the slicer"]
append s [dev pmos 250 600 [pmos MP4 12u 0.13u 2] {S vdd G stage3 D stage4 B vdd} "fanout 1.5"]
append s [dev nmos 500 600 [nmos MN5 22u 0.13u 4] {D out G stage4 S vss B vss} "160 fF of quad gates and wire, fall under 40 ps at ss_cold"]
append s [dev pmos 750 600 [pmos MP5 44u 0.13u 8] {S vdd G stage4 D out B vdd} "drives the gates high"]
emit figlo_lobuf.sch $s
symbol [file join $output figlo_lobuf.sym] {in in l out out r vdd inout l vss inout l}

# Switching quad drawing

source [file join [file dirname [info script]] .. schematic.tcl]
set s [header scripts/draw/figlo_quad.tcl]
append s "T {Folded sub-harmonic switching quad} -600 -520 0 0 0.4 0.4 {}\n"
append s [ports {iopin tail_p iopin tail_n ipin lo0 ipin lo90 ipin lo180 ipin lo270 opin mix_p opin mix_n iopin vdd iopin vss}]
# paths: tail, upper phase, lower phase, output
set paths {
  tail_p lo0 lo90 mix_p
  tail_p lo180 lo270 mix_p
  tail_p lo90 lo180 mix_n
  tail_p lo270 lo0 mix_n
  tail_n lo0 lo90 mix_n
  tail_n lo180 lo270 mix_n
  tail_n lo90 lo180 mix_p
  tail_n lo270 lo0 mix_p
}
set i 0
set x 0
foreach {tail upper lower out} $paths {
  incr i
  set side [string index $tail end]
  set mid mid_${side}[expr {($i-1)%4+1}]
  append s [dev pmos $x -200 [pmos MU$i 20u 0.13u 4] [list S $tail G $upper D $mid B vdd] "upper switch, Ron 100 ohm (core_op, tt)"]
  append s [dev pmos $x 0 [pmos ML$i 20u 0.13u 4] [list S $mid G $lower D $out B vdd] "lower switch"]
  incr x 250
}
append s [dev cap 0 300 [cap CMP 15e-6 15e-6] {c0 mix_p c1 vss} "0.34 pF: 45 ohm at 10.4 GHz, 9 kohm at 50 MHz"]
append s [dev cap 250 300 [cap CMN 15e-6 15e-6] {c0 mix_n c1 vss} "0.34 pF"]
append s [dev cap 500 300 [cap CTP 2e-6 2e-6] {c0 tail_p c1 vss} "trim to vss, 6 fF"]
append s [dev cap 750 300 [cap CTN 2e-6 2e-6] {c0 tail_n c1 vss} "trim to vss, 6 fF"]
append s [dev cap 1000 300 [cap CB 5.5e-6 5.5e-6] {c0 tail_p c1 tail_n} "46 fF between the tails lifts the common-mode resonance to 6.6 GHz (tank_ac, tt)"]
append s [dev res 1250 300 [res RD 1e-6 7.6e-6] {P tail_p M tail_n} "2 kohm across the tank: 2.6 dB less core gain (conv, tt) keeps the IF amplifier linear at -22 dBm"]
emit figlo_quad.sch $s
symbol [file join $output figlo_quad.sym] {tail_p inout l tail_n inout l lo0 in l lo90 in l lo180 in l lo270 in l mix_p out r mix_n out r vdd inout r vss inout r}

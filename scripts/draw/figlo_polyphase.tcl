# Quadrature polyphase drawing

source [file join [file dirname [info script]] .. schematic.tcl]
set s [header scripts/draw/figlo_polyphase.tcl]
append s "T {One-stage RC polyphase, inputs 2 and 4 at vss} -600 -520 0 0 0.4 0.4 {}\n"
append s [ports {ipin lo_p ipin lo_n opin ph0 opin ph90 opin ph180 opin ph270 iopin vss}]

# one section per phase: node, its C input, its R input
set sections {
  ph0   lo_p vss
  ph90  vss  lo_p
  ph180 lo_n vss
  ph270 vss  lo_n
}
set x 0
foreach {node from_c from_r} $sections {
  set tag [string range $node 2 end]
  append s [dev cap $x -100 [cap C$tag 5.5u 5.5u] [list c0 $from_c c1 $node] "45 fF: buffer input near 10 fF"]
  append s [dev res $x 200 [res R$tag 1u 5.1u] [list P $from_r M $node] "1.35 kohm, RC 61 ps"]
  incr x 300
}
emit figlo_polyphase.sch $s
symbol [file join $output figlo_polyphase.sym] {lo_p in l lo_n in l ph0 out r ph90 out r ph180 out r ph270 out r vss inout l}

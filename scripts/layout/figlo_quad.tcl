# Switching quad layout

# Device sizes, as in the schematic (um)
set switch_width 5
set switch_length 0.13
set switch_fingers 2
set mix_cap 15
set tail_cap 2
set bridge_cap 8.93
set bridge_room 12
set damp_width 1
set damp_length 7.6

set cell figlo_quad

# Start from an empty cell, as load would read the copy left by the last run
file delete -force ${cell}.mag

# Painting helpers
source [file join [file dirname [file normalize [info script]]] paint.tcl]

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc via {level x y} {
    if {$level == 5} {
        pad m5 $x $y 1.0 1.0
        pad m6 $x $y 1.64 1.64
        pad via5 $x $y 0.62 0.62
    } else {
        pad m$level $x $y 0.5 0.5
        pad m[expr {$level + 1}] $x $y 0.5 0.5
        pad via$level $x $y 0.2 0.2
    }
}

# Narrow Metal2 to Metal3 via where a vertical track meets a horizontal one on a 0.6 um pitch
proc track_via {x y} {
    pad m2 $x $y 0.5 0.3
    pad m3 $x $y 0.3 0.5
    pad via2 $x $y 0.2 0.2
}

proc place {child name x y {orientation 0}} {
    box 0um 0um 0um 0um
    getcell $child $orientation child 0 0 parent [um $x] [um $y]
    identify $name
}

# Metal2 to Metal3 via held inside a 0.4 um source or drain bar
# With two fingers the bar's end strips lie 0.41 um from the via, so a square
# pad that stood out of the bar would leave a notch under the M2.b space.
proc bar_via {x y} {
    pad m2 $x $y 0.5 0.4
    pad m3 $x $y 0.5 0.5
    pad via2 $x $y 0.2 0.2
}

# Swap two horizontal lines between the halves on the axis
# Net across runs from the upper line on the left to the lower one on the
# right through the layer above; net along stays on the line layer.
proc twist {layer width upper lower across along across_from across_to along_from along_to} {
    set above m[expr {[string index $layer end] + 1}]
    set level [string index $layer end]
    set step 1.0
    wire $layer $width $across_from $upper [expr {-$step}] $upper
    via $level [expr {-$step}] $upper
    wire $above 0.4 [expr {-$step}] $upper [expr {-$step}] $lower
    wire $above 0.4 [expr {-$step}] $lower $step $lower
    via $level $step $lower
    wire $layer $width $step $lower $across_to $lower
    wire $layer $width $along_from $lower 0 $lower
    wire $layer $width 0 $lower 0 $upper
    wire $layer $width 0 $upper $along_to $upper
}

# Generate the devices
puts "figlo_quad: generating devices"
set switch_cell [magic::gencell_makecell sg13g2::sg13_lv_pmos w $switch_width \
    l $switch_length nf $switch_fingers guard 1 gtc 0 full_metal 0 viagate 0]
proc mim {size} {
    magic::gencell_makecell sg13g2::cap_cmim w $size l $size wmax 60 lmax 60
}
set mix_cell [mim $mix_cap]
set tail_cell [mim $tail_cap]
set bridge_cell [mim $bridge_cap]

# Damping resistor with its EXTBlock marker
set resistor_cell [marked_rppd $cell $damp_width $damp_length]

# Switch geometry from the generator
set half_width [expr {$switch_width / 2.0}]
set finger_pitch [expr {$switch_length + 0.38}]
set strips {}
for {set k 0} {$k <= $switch_fingers} {incr k} {
    lappend strips [expr {($k - $switch_fingers / 2.0) * $finger_pitch}]
}
set strip_end [expr {$half_width - 0.03}]
set gate_half [expr {($switch_fingers - 1) * $finger_pitch / 2.0 + 0.13}]
set gate_low [expr {$half_width + 0.115}]
set gate_high [expr {$half_width + 0.325}]
set ring_side [expr {$switch_fingers * $finger_pitch / 2.0 + 0.43}]
set ring_reach [expr {$half_width + 0.33}]
set comb_low [expr {$half_width + 0.4}]
set comb_high [expr {$half_width + 0.8}]
set outer_half [expr {[lindex $strips end] + 0.1}]
set inner_half [expr {[lindex $strips end-1] + 0.1}]
set well_half [expr {$switch_fingers * $finger_pitch / 2.0 + 0.97}]
set well_reach [expr {$half_width + 1.05}]
set comb_middle [expr {($comb_low + $comb_high) / 2.0}]
set riser_offset [expr {$gate_half - 0.1}]
set strap_offset [expr {$ring_side + 0.08}]
set riser_reach [expr {$strap_offset - 0.42}]
set riser_jog [expr {$gate_high + 0.4}]

# Array grid
# The upper switches form the bottom row and the lower switches the top row,
# which is flipped so that every gate leaves into the band between the rows.
set track 0.6
set row_y [expr {$comb_high + 4 * $track + 0.7}]
set bottom_y [expr {-$row_y}]
set top_y $row_y
set pitch 6.0
set inner_column 5.0
set dummy_x [expr {$inner_column + 4 * $pitch}]

# Path units from left to right: column, name, then each switch with its phase
# Mirrored units sit at mirrored columns, and the tail_p columns add up to the axis.
set units {
    -3.5 n4 MU8 lo270 ML8 lo0
    -2.5 p3 MU3 lo90  ML3 lo180
    -1.5 p2 MU2 lo180 ML2 lo270
    -0.5 n1 MU5 lo0   ML5 lo90
     0.5 p1 MU1 lo0   ML1 lo90
     1.5 n2 MU6 lo180 ML6 lo270
     2.5 n3 MU7 lo90  ML7 lo180
     3.5 p4 MU4 lo270 ML4 lo0
}
proc column_x {column} {
    global inner_column pitch
    set sign [expr {$column < 0 ? -1 : 1}]
    expr {$sign * ($inner_column + (abs($column) - 0.5) * $pitch)}
}
set mix_of {p1 mix_p p2 mix_p p3 mix_n p4 mix_n n1 mix_n n2 mix_n n3 mix_p n4 mix_p}

# LO phases in bundle order, each with its bus level between the rows
set phases {lo0 lo90 lo270 lo180}
foreach phase $phases index {0 1 2 3} {
    set offset($phase) [expr {(2 * $index - 3) * $track}]
    set level($phase) [expr {(3 - 2 * $index) * $track}]
}
set shield_levels {}
foreach index {-4 -2 0 2 4} {
    lappend shield_levels [expr {$index * $track}]
}
set lowest_bus [expr {-3 * $track}]

# Place the switches and the dummies
puts "figlo_quad: placing the array"
foreach {column path upper upper_phase lower lower_phase} $units {
    set x [column_x $column]
    place $switch_cell $upper $x $bottom_y 0
    place $switch_cell $lower $x $top_y v
}
set dummy 0
foreach x [list [expr {-$dummy_x}] $dummy_x] {
    place $switch_cell MD[incr dummy] $x $bottom_y 0
    place $switch_cell MD[incr dummy] $x $top_y v
}

# Join the gate pads at both ends of every device
proc gate_bars {x y} {
    global gate_half gate_low gate_high
    foreach sign {1 -1} {
        rect m1 [expr {$x - $gate_half}] [expr {$y + $sign * $gate_low}] \
            [expr {$x + $gate_half}] [expr {$y + $sign * $gate_high}]
    }
}

# Extend the strips to Metal2 bars: outer strips away from the band, inner strips towards it
proc combs {x y inward} {
    global strips strip_end comb_low comb_high outer_half inner_half
    set sign [expr {-$inward}]
    foreach strip $strips {
        rect m2 [expr {$x + $strip - 0.1}] [expr {$y - $sign * $strip_end}] \
            [expr {$x + $strip + 0.1}] [expr {$y + $sign * $comb_high}]
        set sign [expr {-$sign}]
    }
    foreach sign [list [expr {-$inward}] $inward] half [list $outer_half $inner_half] {
        rect m2 [expr {$x - $half}] [expr {$y + $sign * $comb_low}] \
            [expr {$x + $half}] [expr {$y + $sign * $comb_high}]
    }
}

# Take a gate from its bar into the band and onto its phase's bus
# Each riser jogs out from the short two-finger gate bar as far as the well
# strap allows, because the two risers of a unit would otherwise run 0.37 um
# apart across the band and load the phases of some units more than others.
proc gate_feed {x y inward side phase} {
    global level gate_low riser_offset riser_reach riser_jog riser_length
    set bar [expr {$x + $side * $riser_offset}]
    set riser [expr {$x + $side * $riser_reach}]
    set start [expr {$y + $inward * ($gate_low + 0.1)}]
    set jog [expr {$y + $inward * $riser_jog}]
    wire m1 0.2 $bar $start $bar $jog
    wire m1 0.2 $bar $jog $riser $jog
    wire m1 0.2 $riser $jog $riser $level($phase)
    pad m1 $riser $level($phase) 0.3 0.4
    pad via1 $riser $level($phase) 0.2 0.2
    pad m2 $riser $level($phase) 0.5 0.3
    lappend riser_length($phase) [expr {abs($level($phase) - $start) + abs($riser - $bar)}]
    return $riser
}

# Wire each path unit
puts "figlo_quad: wiring the switches"
set reach 0.0
foreach {column path upper upper_phase lower lower_phase} $units {
    set x [column_x $column]
    set side [expr {$x < 0 ? -1 : 1}]
    gate_bars $x $bottom_y
    gate_bars $x $top_y
    set reach [expr {max($reach, abs([gate_feed $x $bottom_y 1 $side $upper_phase]))}]
    set reach [expr {max($reach, abs([gate_feed $x $top_y -1 [expr {-$side}] $lower_phase]))}]
    combs $x $bottom_y 1
    combs $x $top_y -1

    # Join the mid node through the band on Metal3, with narrow pads between the inner strips
    foreach y [list [expr {$bottom_y + $comb_middle}] [expr {$top_y - $comb_middle}]] {
        pad m2 $x $y 0.3 0.4
        pad m3 $x $y 0.3 0.5
        pad via2 $x $y 0.2 0.2
    }
    wire m3 0.3 $x [expr {$bottom_y + $comb_middle}] $x [expr {$top_y - $comb_middle}]
}

# Tie each dummy's gate, source and drain to its guard ring
foreach x [list [expr {-$dummy_x}] $dummy_x] {
    foreach y [list $bottom_y $top_y] tie {1 -1} {
        gate_bars $x $y
        rect m1 [expr {$x - $ring_side - 0.16}] [expr {$y + $tie * $gate_low}] \
            [expr {$x + $ring_side + 0.16}] [expr {$y + $tie * $gate_high}]
        foreach strip $strips {
            rect m1 [expr {$x + $strip - 0.15}] [expr {$y + $tie * ($strip_end - 0.1)}] \
                [expr {$x + $strip + 0.15}] [expr {$y + $tie * $gate_low}]
        }
    }
}

# Draw the phase buses and their vss shields in the band
# Each bus runs on from its last riser by half its height over the lowest bus,
# so that bus and bundle track together have one length for every phase.
puts "figlo_quad: drawing the LO buses"
set bus_base [expr {$reach + 1.2}]
set ring_inner [expr {$dummy_x + $well_half + 1.0}]
set ring_width 0.6
set ring_middle [expr {$ring_inner + $ring_width / 2.0}]
foreach phase $phases {
    set span($phase) [expr {$bus_base + ($level($phase) - $lowest_bus) / 2.0}]
    wire m2 0.3 [expr {-$span($phase)}] $level($phase) $span($phase) $level($phase)
}
foreach shield $shield_levels {
    wire m2 0.3 [expr {-$ring_middle}] $shield $ring_middle $shield
    foreach x [list [expr {-$ring_middle}] $ring_middle] {
        pad m1 $x $shield 0.4 0.3
        pad via1 $x $shield 0.2 0.2
    }
}

# Floorplan above and below the array
set ring_top [expr {$top_y + $well_reach + 1.0 + $ring_width}]
set ring_bottom [expr {-$ring_top + $ring_width}]
set edge [expr {$ring_inner + $ring_width + 1.4}]
set vdd_bus [expr {$bottom_y - $well_reach - 0.35}]
set upper_bus [expr {$ring_bottom - $ring_width - 1.0}]
set lower_bus [expr {$upper_bus - 1.2}]
set mix_lower [expr {$ring_top + 1.0}]
set mix_upper [expr {$mix_lower + 1.2}]
set mix_plate [expr {$mix_cap + 1.2}]
set mix_island [expr {$mix_upper + 1.3}]
set mix_bottom [expr {$mix_island + 0.9}]
set mix_inner [expr {4 * $track + 1.0}]
set mix_x [expr {$mix_inner + $mix_plate / 2.0}]
set mix_trunk [expr {$mix_x - 0.7}]
set top_edge [expr {$mix_bottom + $mix_plate + 0.4}]
set damp_y [expr {$lower_bus - 2.35}]
set damp_head [expr {$damp_length / 2.0 + 0.24}]
set damp_ring [expr {$damp_length / 2.0 + 0.99}]
set bridge_top [expr {$damp_y - 1.8}]
set bridge_half [expr {$bridge_cap / 2.0 + 0.6}]
set island_x 7.5
set island_y [expr {$bridge_top - 0.5}]
set tail_half [expr {$tail_cap / 2.0 + 0.6}]
set tail_x 10.0
set tail_y [expr {$island_y - 0.8 - $tail_half}]
set bottom_edge [expr {$bridge_top - $bridge_room - 1.6}]

# Draw the bundle with a vss track on each side of every phase
puts "figlo_quad: drawing the bundle"
foreach phase $phases {
    set x $offset($phase)
    wire m3 0.3 $x $level($phase) $x [expr {$top_edge - 0.15}]
    track_via $x $level($phase)
    set length [expr {$top_edge - $level($phase) + 2.0 * $span($phase)}]
    foreach riser $riser_length($phase) {
        set length [expr {$length + $riser}]
    }
    puts [format "figlo_quad: %s runs %.2f um from the cell edge to its four gates" $phase $length]
}
foreach index {-4 -2 0 2 4} {
    set x [expr {$index * $track}]
    wire m3 0.3 $x [lindex $shield_levels 0] $x [expr {$top_edge - 0.15}]
    foreach shield $shield_levels {
        track_via $x $shield
    }
}

# Tie the outer bundle shields to the output capacitors' plates
foreach side {-1 1} {
    set shield [expr {$side * 4 * $track}]
    set plate_edge [expr {$side * ($mix_inner + 0.3)}]
    set middle [expr {$mix_bottom + $mix_plate / 2.0}]
    wire m3 0.3 $shield $middle $plate_edge $middle
    stack $plate_edge $middle 3 5
}

# Ring the array with a substrate tap on vss
# The tap is one continuous contact strip on every side, so the ring is
# contacted at the minimum pitch all round.
puts "figlo_quad: drawing the substrate ring"
set ring_outer [expr {$ring_inner + $ring_width}]
set ring_floor [expr {$ring_bottom - $ring_width}]
foreach {x1 y1 x2 y2} [list \
        [expr {-$ring_outer}] $ring_floor $ring_outer $ring_bottom \
        [expr {-$ring_outer}] [expr {$ring_top - $ring_width}] $ring_outer $ring_top \
        [expr {-$ring_outer}] $ring_floor [expr {-$ring_inner}] $ring_top \
        $ring_inner $ring_floor $ring_outer $ring_top] {
    rect psubdiff $x1 $y1 $x2 $y2
    rect psubdiffcont [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

# Collect the tails under the array, each half's own tail on the upper line
puts "figlo_quad: wiring tails and outputs"
foreach {column path upper upper_phase lower lower_phase} $units {
    set x [column_x $column]
    set tail [expr {[string index $path 0] eq "p" ? "tail_p" : "tail_n"}]
    set own [expr {$x < 0 ? "tail_p" : "tail_n"}]
    set bar [expr {$bottom_y - $comb_middle}]
    bar_via $x $bar
    if {$tail eq $own} {
        wire m3 0.3 $x $bar $x $upper_bus
    } else {
        wire m2 0.4 $x $bar $x $lower_bus
        via 2 $x $lower_bus
    }
    lappend tail_columns($tail) $x
}
set outer_column [column_x 3.5]
twist m3 0.5 $upper_bus $lower_bus tail_p tail_n [column_x -2.5] $outer_column \
    [expr {-$outer_column}] [column_x 2.5]

# Collect the outputs over the array, each half's own output on the upper line
foreach {column path upper upper_phase lower lower_phase} $units {
    set x [column_x $column]
    set mix [dict get $mix_of $path]
    set own [expr {$x < 0 ? "mix_p" : "mix_n"}]
    set bar [expr {$top_y + $comb_middle}]
    bar_via $x $bar
    set line [expr {$mix eq $own ? $mix_upper : $mix_lower}]
    wire m3 0.3 $x $bar $x $line
    via 3 $x $line
}
twist m4 0.4 $mix_upper $mix_lower mix_p mix_n [expr {-$outer_column}] [column_x 2.5] \
    [column_x -2.5] $outer_column
foreach side {-1 1} {
    set trunk [expr {$side * $mix_trunk}]
    wire m4 0.4 $trunk $mix_upper $trunk [expr {$top_edge - 0.2}]
}

# Strap the guard rings to vdd on the outer side of each column
puts "figlo_quad: strapping the wells"
set columns {}
foreach {column path upper upper_phase lower lower_phase} $units {
    lappend columns [column_x $column]
}
lappend columns [expr {-$dummy_x}] $dummy_x
foreach x $columns {
    set strap [expr {$x + ($x < 0 ? -1 : 1) * $strap_offset}]
    rect m1 [expr {$strap - 0.08}] $vdd_bus [expr {$strap + 0.08}] [expr {$top_y + $ring_reach}]
}
set vdd_end [expr {$dummy_x + $strap_offset + 0.3}]
wire m1 0.6 [expr {-$vdd_end}] $vdd_bus $vdd_end $vdd_bus
set vdd_x [expr {-$dummy_x}]
pad via1 $vdd_x $vdd_bus 0.2 0.2
wire m2 0.6 $vdd_x $vdd_bus $vdd_x [expr {$bottom_edge + 0.3}]

# Place the damping resistor, its ring on vss
puts "figlo_quad: placing the tail network"
place $resistor_cell RD 0 $damp_y 90
foreach side {-1 1} {
    set head [expr {$side * $damp_head}]
    wire m2 0.3 $head $damp_y $head $upper_bus
    via 2 $head $upper_bus
    stack [expr {$side * $damp_ring}] $damp_y 1 5
}
wire m5 1.0 [expr {-$edge + 0.5}] $damp_y [expr {$edge - 0.5}] $damp_y

# Place the tail capacitors, CB with its top plate on tail_p
place $bridge_cell CB 0 [expr {$bridge_top - $bridge_half}]
foreach side {-1 1} name {CTP CTN} {
    set island [expr {$side * $island_x}]
    via 3 $island $upper_bus
    wire m4 0.5 $island $upper_bus $island [expr {$bottom_edge + 0.25}]
    via 4 $island $island_y
    via 5 $island $island_y
    set tail_center [expr {$side * $tail_x}]
    place $tail_cell $name $tail_center $tail_y
    set plate_reach [expr {$tail_cap / 2.0 - 0.1}]
    rect m6 [expr {$tail_center + $side * $plate_reach}] [expr {$tail_y - $plate_reach}] \
        [expr {$island - $side * 0.82}] [expr {$island_y + 0.82}]
    wire m5 1.0 [expr {$side * ($edge - 0.5)}] $tail_y $tail_center $tail_y
}
rect m6 [expr {-$island_x}] [expr {$island_y - 1.5}] 0 [expr {$island_y + 0.5}]
rect m5 [expr {$bridge_half - 0.5}] [expr {$island_y - 0.5}] $island_x [expr {$island_y + 0.5}]

# Feed the output capacitors through TopMetal1
puts "figlo_quad: placing the output capacitors"
foreach side {-1 1} name {CMP CMN} {
    set trunk [expr {$side * $mix_trunk}]
    place $mix_cell $name [expr {$side * $mix_x}] [expr {$mix_bottom + $mix_plate / 2.0}]
    via 4 $trunk $mix_island
    via 5 $trunk $mix_island
    rect m6 [expr {$trunk - 1.0}] [expr {$mix_island - 0.82}] [expr {$trunk + 1.0}] [expr {$mix_bottom + 1.8}]
    set plate_outer [expr {$side * ($mix_inner + $mix_plate)}]
    rect m5 [expr {$plate_outer - $side * 1.0}] [expr {$mix_bottom + 2.0}] \
        [expr {$side * $edge}] [expr {$mix_bottom + $mix_plate - 2.0}]
}

# Run the vss rails down both sides and tie the substrate ring to them
foreach side {-1 1} {
    rect m5 [expr {$side * ($edge - 1.0)}] $bottom_edge [expr {$side * $edge}] \
        [expr {$mix_bottom + $mix_plate - 2.0}]
    set x [expr {$side * $ring_middle}]
    foreach y [list [expr {$ring_floor + $ring_width / 2.0}] [expr {$ring_top - $ring_width / 2.0}]] {
        stack $x $y 1 5
        wire m5 1.0 $x $y [expr {$side * ($edge - 0.5)}] $y
    }
}

# Label the ports at the cell edge
puts "figlo_quad: labelling ports"
foreach phase $phases {
    set x $offset($phase)
    pin $phase m3 [expr {$x - 0.15}] [expr {$top_edge - 0.6}] [expr {$x + 0.15}] $top_edge
}
foreach name {mix_p mix_n} side {-1 1} {
    set x [expr {$side * $mix_trunk}]
    pin $name m4 [expr {$x - 0.2}] [expr {$top_edge - 0.6}] [expr {$x + 0.2}] $top_edge
}
foreach name {tail_p tail_n} side {-1 1} {
    set x [expr {$side * $island_x}]
    pin $name m4 [expr {$x - 0.25}] $bottom_edge [expr {$x + 0.25}] [expr {$bottom_edge + 0.6}]
}
pin vdd m2 [expr {$vdd_x - 0.3}] $bottom_edge [expr {$vdd_x + 0.3}] [expr {$bottom_edge + 0.6}]
foreach side {-1 1} {
    pin vss m5 [expr {$side * ($edge - 1.0)}] $bottom_edge [expr {$side * $edge}] [expr {$bottom_edge + 0.6}]
}

puts "figlo_quad: cell [format %.2f [expr {2.0 * $edge}]] x [format %.2f [expr {$top_edge - $bottom_edge}]] um"
writeall force
quit -noprompt

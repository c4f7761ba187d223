# Switching quad layout

# Device sizes, as in the schematic (um)
set switch_width 5
set switch_length 0.13
set switch_fingers 4
set mix_cap 15
set tail_cap 2
set bridge_cap 7
set bridge_room 10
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

# Narrow Metal3 to Metal4 via for tracks on a 0.6 um pitch
proc track_via {x y} {
    pad m3 $x $y 0.3 0.5
    pad m4 $x $y 0.5 0.3
    pad via3 $x $y 0.2 0.2
}

proc place {child name x y {orientation 0}} {
    box 0um 0um 0um 0um
    getcell $child $orientation child 0 0 parent [um $x] [um $y]
    identify $name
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
set comb_half [expr {[lindex $strips end] + 0.1}]

# Array grid
set pitch 6.0
set track 0.6
set rise 1.0
set lower_y [expr {1.5 * $rise + 0.6 + $comb_high}]
set upper_y [expr {$lower_y + $switch_width + 2.4}]
set mid_reach [expr {$lower_y + $half_width + 1.0}]
set outer_reach [expr {$upper_y + $half_width + 2.2}]
set trunk_x [expr {2.0 * $pitch}]
set trunk_gap 1.2

# Path units: name, column, row, then each switch with its phase
set paths {
    p1 -1.5 a MU1 lo0   ML1 lo90
    p2 -0.5 a MU2 lo180 ML2 lo270
    n2  0.5 a MU6 lo180 ML6 lo270
    n1  1.5 a MU5 lo0   ML5 lo90
    n3 -1.5 b MU7 lo90  ML7 lo180
    n4 -0.5 b MU8 lo270 ML8 lo0
    p4  0.5 b MU4 lo270 ML4 lo0
    p3  1.5 b MU3 lo90  ML3 lo180
}

# LO phases in bundle order
set phases {lo0 lo90 lo270 lo180}
foreach phase $phases index {0 1 2 3} {
    set offset($phase) [expr {($index - 1.5) * $track}]
    set split($phase) [expr {(1.5 - $index) * $rise}]
}

# Rows: centre height, orientation, gate exit direction, gate reach
# Row b is flipped so that its gates leave downwards. Every gate then sits
# as far from the centre line as its partner of the same phase in row a.
set row(a,upper) [list $upper_y 0 1 $outer_reach]
set row(a,lower) [list $lower_y 0 1 $mid_reach]
set row(b,upper) [list [expr {-$lower_y}] v -1 $mid_reach]
set row(b,lower) [list [expr {-$upper_y}] v -1 $outer_reach]

# Place the switches and the dummies
puts "figlo_quad: placing the array"
set dummy 0
foreach {path column unit upper upper_phase lower lower_phase} $paths {
    set x [expr {$column * $pitch}]
    foreach name [list $upper $lower] level {upper lower} {
        lassign $row($unit,$level) y orientation
        place $switch_cell $name $x $y $orientation
    }
}
foreach key {a,upper a,lower b,upper b,lower} {
    lassign $row($key) y orientation
    foreach x [list [expr {-2.5 * $pitch}] [expr {2.5 * $pitch}]] {
        place $switch_cell MD[incr dummy] $x $y $orientation
    }
}

# Join the gate pads at both ends of every device
proc gate_bars {x y} {
    global gate_half gate_low gate_high
    foreach sign {1 -1} {
        rect m1 [expr {$x - $gate_half}] [expr {$y + $sign * $gate_low}] \
            [expr {$x + $gate_half}] [expr {$y + $sign * $gate_high}]
    }
}

# Take a gate from its pads to its arm in the channel
# The stub pairs are centred half-way to the split, so that the riser makes
# up for the longer arm and all four paths of a phase have one length.
proc gate_feed {x y exit reach phase} {
    global offset split gate_low gate_high pitch arm_ends path_length
    set riser [expr {$x + $offset($phase)}]
    set channel [expr {$x < 0 ? -$pitch : $pitch}]
    set arm [expr {$channel + $offset($phase)}]
    set level [expr {$split($phase) / 2.0 + $exit * $reach}]
    set bar [expr {$y + $exit * ($gate_low + $gate_high) / 2.0}]
    lappend path_length($phase) [expr {$pitch + abs($level - $split($phase)) \
        + abs($arm - $riser) + abs($level - $bar)}]
    wire m1 0.2 $riser [expr {$y + $exit * ($gate_low + 0.1)}] $riser $level
    wire m1 0.2 $riser $level $arm $level
    pad m1 $arm $level 0.3 0.4
    pad via1 $arm $level 0.2 0.2
    pad m2 $arm $level 0.3 0.5
    pad via2 $arm $level 0.2 0.2
    lappend arm_ends($phase,$channel) $level
}

# Extend every other strip to a Metal2 bar above or below the device
proc combs {x y} {
    global strips strip_end comb_low comb_high comb_half
    set sign 1
    foreach strip $strips {
        rect m2 [expr {$x + $strip - 0.1}] [expr {$y - $sign * $strip_end}] \
            [expr {$x + $strip + 0.1}] [expr {$y + $sign * $comb_high}]
        set sign [expr {-$sign}]
    }
    foreach sign {1 -1} {
        rect m2 [expr {$x - $comb_half}] [expr {$y + $sign * $comb_low}] \
            [expr {$x + $comb_half}] [expr {$y + $sign * $comb_high}]
    }
}

# Wire each path unit
puts "figlo_quad: wiring the switches"
foreach {path column unit upper upper_phase lower lower_phase} $paths {
    set x [expr {$column * $pitch}]
    foreach level {upper lower} phase [list $upper_phase $lower_phase] {
        lassign $row($unit,$level) y orientation exit reach
        gate_bars $x $y
        gate_feed $x $y $exit $reach $phase
        combs $x $y
    }
    set top [expr {[lindex $row($unit,upper) 0] - $comb_low}]
    set bottom [expr {[lindex $row($unit,lower) 0] + $comb_low}]
    rect m2 [expr {$x - $comb_half}] $bottom [expr {$x + $comb_half}] $top
}

# Merge the wells of each unit's two rows, which sit closer than NW.b allows
set well_half [expr {$switch_fingers * $finger_pitch / 2.0 + 0.97}]
foreach column {-2.5 -1.5 -0.5 0.5 1.5 2.5} {
    set x [expr {$column * $pitch}]
    foreach sign {1 -1} {
        rect nwell [expr {$x - $well_half}] [expr {$sign * ($lower_y + $half_width)}] \
            [expr {$x + $well_half}] [expr {$sign * ($upper_y - $half_width)}]
    }
}

# Tie each dummy's gate, source and drain to its guard ring
foreach key {a,upper a,lower b,upper b,lower} {
    lassign $row($key) y orientation
    set tie [expr {$orientation eq "v" ? -1 : 1}]
    foreach x [list [expr {-2.5 * $pitch}] [expr {2.5 * $pitch}]] {
        gate_bars $x $y
        rect m1 [expr {$x - $ring_side - 0.16}] [expr {$y + $tie * $gate_low}] \
            [expr {$x + $ring_side + 0.16}] [expr {$y + $tie * $gate_high}]
        foreach strip $strips {
            rect m1 [expr {$x + $strip - 0.15}] [expr {$y + $tie * ($strip_end - 0.1)}] \
                [expr {$x + $strip + 0.15}] [expr {$y + $tie * $gate_low}]
        }
    }
}

# Floorplan above and below the array
set array_top [expr {$outer_reach + $split(lo0) / 2.0 + 0.25}]
set array_bottom [expr {-$array_top}]
set mix_plate [expr {$mix_cap + 1.2}]
set mix_island [expr {$array_top + 1.15}]
set mix_bottom [expr {$mix_island + 0.9}]
set mix_x [expr {3 * $track + 1.0 + $mix_plate / 2.0}]
set edge [expr {3 * $track + 1.0 + $mix_plate}]
set top_edge [expr {$mix_bottom + $mix_plate + 0.4}]
set vdd_bus [expr {$array_bottom - 0.75}]
set tail_n_bus [expr {$vdd_bus - 0.95}]
set tail_p_bus [expr {$tail_n_bus - 1.6}]
set damp_y [expr {$tail_p_bus - 2.35}]
set damp_head [expr {$damp_length / 2.0 + 0.24}]
set damp_ring [expr {$damp_length / 2.0 + 0.99}]
set bridge_top [expr {$damp_y - 1.8}]
set bridge_half [expr {$bridge_cap / 2.0 + 0.6}]
set island_x [expr {$pitch + 1.5}]
set island_y [expr {$bridge_top - 0.5}]
set tail_half [expr {$tail_cap / 2.0 + 0.6}]
set tail_x [expr {$pitch + 4.0}]
set tail_y [expr {$island_y - 0.8 - $tail_half}]
set bottom_edge [expr {$bridge_top - $bridge_room - 1.6}]

# Draw each phase's tree and bundle track
# Every tree has the same shape, moved sideways by its place in the bundle,
# so the four gate paths of a phase are equal.
puts "figlo_quad: drawing the LO trees"
foreach phase $phases {
    foreach channel [list [expr {-$pitch}] $pitch] {
        set ends [lsort -real $arm_ends($phase,$channel)]
        set arm [expr {$channel + $offset($phase)}]
        wire m3 0.3 $arm [expr {[lindex $ends 0] - 0.1}] $arm [expr {[lindex $ends end] + 0.1}]
        track_via $arm $split($phase)
    }
    wire m4 0.3 [expr {$offset($phase) - $pitch}] $split($phase) \
        [expr {$offset($phase) + $pitch}] $split($phase)
    track_via $offset($phase) $split($phase)
    wire m3 0.3 $offset($phase) $split($phase) $offset($phase) [expr {$top_edge - 0.15}]
    set lengths [lsort -real $path_length($phase)]
    puts [format "figlo_quad: %s reaches its four gates over %.2f to %.2f um from the bundle" \
        $phase [lindex $lengths 0] [lindex $lengths end]]
}

# Shield the bundle with vss tracks tied to the output capacitors' plates
foreach side {-1 1} {
    set shield [expr {$side * 2.5 * $track}]
    set plate_edge [expr {$side * (3 * $track + 1.3)}]
    set middle [expr {$mix_bottom + $mix_plate / 2.0}]
    wire m3 0.3 $shield [expr {$split(lo180) - 0.5}] $shield [expr {$top_edge - 0.15}]
    wire m3 0.3 $shield $middle $plate_edge $middle
    stack $plate_edge $middle 3 5
}

# Collect tails and outputs on the trunks
puts "figlo_quad: wiring tails and outputs"
set bar_offset [expr {($comb_low + $comb_high) / 2.0}]
foreach side {-1 1} {
    set inner [expr {$side * ($pitch / 2.0 - $comb_half)}]
    set a_trunk [expr {$side * ($trunk_x + $trunk_gap)}]
    set b_trunk [expr {$side * $trunk_x}]
    set mix_trunk [expr {$side * ($trunk_x - $trunk_gap)}]
    set tail_a [expr {$upper_y + $bar_offset}]
    set mix_a [expr {$lower_y - $bar_offset}]
    set tail_b [expr {-$lower_y + $bar_offset}]
    set mix_b [expr {-$upper_y - $bar_offset}]
    foreach bar_y [list $tail_a $mix_a $tail_b $mix_b] trunk [list $a_trunk $mix_trunk $b_trunk $mix_trunk] {
        rect m2 [expr {$trunk + $side * 0.25}] [expr {$bar_y - 0.2}] $inner [expr {$bar_y + 0.2}]
        stack $trunk $bar_y 2 4
    }

    # tail_p is row a on the left and row b on the right
    set a_bus [expr {$side < 0 ? $tail_p_bus : $tail_n_bus}]
    set b_bus [expr {$side < 0 ? $tail_n_bus : $tail_p_bus}]
    wire m4 0.4 $a_trunk $tail_a $a_trunk $a_bus
    wire m4 0.4 $b_trunk $tail_b $b_trunk $b_bus
    via 3 $a_trunk $a_bus
    via 3 $b_trunk $b_bus
    wire m4 0.4 $mix_trunk $mix_b $mix_trunk [expr {$top_edge - 0.2}]
}
wire m3 0.5 [expr {-$trunk_x - $trunk_gap}] $tail_p_bus $trunk_x $tail_p_bus
wire m3 0.5 [expr {-$trunk_x}] $tail_n_bus [expr {$trunk_x + $trunk_gap}] $tail_n_bus

# Strap the guard rings to vdd on the side away from the gate stubs
puts "figlo_quad: strapping the wells"
foreach column {-2.5 -1.5 -0.5 0.5 1.5 2.5} {
    set x [expr {$column * $pitch}]
    set away [expr {abs($column) == 0.5 ? 1 : -1}]
    set strap [expr {$x + ($x < 0 ? $away : -$away) * ($ring_side + 0.08)}]
    rect m1 [expr {$strap - 0.08}] $vdd_bus [expr {$strap + 0.08}] [expr {$upper_y + $ring_reach}]
    pad m1 $strap $vdd_bus 0.3 0.4
    pad via1 $strap $vdd_bus 0.2 0.2
}
wire m2 0.6 [expr {-$edge + 1.7}] $vdd_bus [expr {$edge - 1.7}] $vdd_bus
wire m2 0.6 [expr {-$edge + 1.7}] $vdd_bus [expr {-$edge + 1.7}] [expr {$bottom_edge + 0.3}]

# Place the damping resistor, its ring on vss
puts "figlo_quad: placing the tail network"
place $resistor_cell RD 0 $damp_y 90
foreach side {-1 1} bus [list $tail_p_bus $tail_n_bus] {
    set head [expr {$side * $damp_head}]
    wire m2 0.3 $head $damp_y $head $bus
    via 2 $head $bus
    stack [expr {$side * $damp_ring}] $damp_y 1 5
}
wire m5 1.0 [expr {-$edge + 0.5}] $damp_y [expr {$edge - 0.5}] $damp_y

# Place the tail capacitors, CB with its top plate on tail_p
place $bridge_cell CB 0 [expr {$bridge_top - $bridge_half}]
foreach side {-1 1} bus [list $tail_p_bus $tail_n_bus] name {CTP CTN} {
    set island [expr {$side * $island_x}]
    via 3 $island $bus
    wire m4 0.5 $island $bus $island [expr {$bottom_edge + 0.25}]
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
    set trunk [expr {$side * ($trunk_x - $trunk_gap)}]
    place $mix_cell $name [expr {$side * $mix_x}] [expr {$mix_bottom + $mix_plate / 2.0}]
    via 4 $trunk $mix_island
    via 5 $trunk $mix_island
    rect m6 [expr {$trunk - 1.0}] [expr {$mix_island - 0.82}] [expr {$trunk + 1.0}] [expr {$mix_bottom + 1.8}]
    rect m5 [expr {$side * ($edge - 1.0)}] $bottom_edge [expr {$side * $edge}] [expr {$mix_bottom + $mix_plate}]
}

# Label the ports at the cell edge
puts "figlo_quad: labelling ports"
foreach phase $phases {
    set x $offset($phase)
    pin $phase m3 [expr {$x - 0.15}] [expr {$top_edge - 0.6}] [expr {$x + 0.15}] $top_edge
}
foreach name {mix_p mix_n} side {-1 1} {
    set x [expr {$side * ($trunk_x - $trunk_gap)}]
    pin $name m4 [expr {$x - 0.2}] [expr {$top_edge - 0.6}] [expr {$x + 0.2}] $top_edge
}
foreach name {tail_p tail_n} side {-1 1} {
    set x [expr {$side * $island_x}]
    pin $name m4 [expr {$x - 0.25}] $bottom_edge [expr {$x + 0.25}] [expr {$bottom_edge + 0.6}]
}
pin vdd m2 [expr {-$edge + 1.4}] $bottom_edge [expr {-$edge + 2.0}] [expr {$bottom_edge + 0.6}]
pin vss m5 [expr {$edge - 1.0}] $bottom_edge $edge [expr {$bottom_edge + 0.6}]

puts "figlo_quad: cell [format %.2f [expr {2.0 * $edge}]] x [format %.2f [expr {$top_edge - $bottom_edge}]] um"
writeall force
quit -noprompt

# Input stage layout

# Device sizes as in the schematic, in um
set cb_size 60
set c1_size 25
set coupling_size 20
set rf_length 0.13
set m1_width 40
set m2_width 40
set rf_fingers 8
set bias_resistor_width 0.5
set bias_resistor_length 19
set mb_width 3.6
set mc_width 3.6
set m1r_width 2
set m2r_width 1
set mp_width 120
set mp_fingers 12
set mq_width 60
set mq_fingers 6
set mirror_length 0.5

set cell figlo_rfin

# Delete the last run's .mag first, because Magic would read it back into the new cell
file delete -force $cell.mag
load $cell
box values 0um 0um 0um 0um

# Drop Magic's unnamed start cell, which writeall cannot save
cellname delete (UNNAMED)

# Painting helpers
source [file join [file dirname [file normalize [info script]]] paint.tcl]

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via {level x y} {
    if {$level == 5} {
        square m5 $x $y 0.8
        square m6 $x $y 1.8
        square via5 $x $y 0.62
    } else {
        square m$level $x $y 0.4
        square m[expr {$level + 1}] $x $y 0.4
        square via$level $x $y 0.26
    }
}

# MOS geometry of the kit's generator
proc strips {fingers length} {
    set pitch [expr {$length + 0.38}]
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend offsets [expr {($k - $fingers / 2.0) * $pitch}]
    }
    return $offsets
}

proc strip_end {width} {expr {$width / 2.0 - 0.235}}
proc gate_y {width} {expr {$width / 2.0 + 0.22}}
proc ring_y {width} {expr {$width / 2.0 + 0.59}}
proc ring_x {fingers length} {expr {$fingers * ($length + 0.38) / 2.0 + 0.56}}

# Span two gate pads with a stub to avoid a Metal2 notch
proc gate_stub {x y1 y2 length} {
    set half [expr {($length + 0.38) / 2.0 + 0.1}]
    rect m2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc strip_tap {x y} {
    rect m3 [expr {$x - 0.1}] [expr {$y - 0.3}] [expr {$x + 0.1}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
}

# Join every other strip with a Metal3 bar, from the first strip (0 drain, 1 source)
proc bar {x y fingers length low high first} {
    set offsets [strips $fingers $length]
    rect m3 [expr {$x + [lindex $offsets 0] - 0.1}] [expr {$y + $low}] \
        [expr {$x + [lindex $offsets end] + 0.1}] [expr {$y + $high}]
    for {set k $first} {$k <= $fingers} {incr k 2} {
        set strip [expr {$x + [lindex $offsets $k]}]
        rect via2 [expr {$strip - 0.1}] [expr {$y + $low + 0.1}] \
            [expr {$strip + 0.1}] [expr {$y + $high - 0.1}]
    }
}

# Device generators; w is one finger's width
proc nmos {width fingers length args} {
    magic::gencell_makecell sg13g2::sg13_lv_nmos w [expr {double($width) / $fingers}] \
        l $length nf $fingers guard 1 conn_gates 1 {*}$args
}

proc mim {size} {
    magic::gencell_makecell sg13g2::cap_cmim w $size l $size wmax $size lmax $size
}

proc place {child name x y} {
    box values 0um 0um 0um 0um
    getcell $child child 0 0 parent [um $x] [um $y]
    identify $name
}

# Generate the devices
puts "figlo_rfin: generating devices"

# Give each RF strip Metal2 only on the half under its bar, to keep drain
# and source strips from facing each other on Metal2 too. M4 is M1's cell
# and M3 is M2's, so each tail column is the mirror image of the other.
set m1_cell [nmos $m1_width $rf_fingers $rf_length viadrn -50 viasrc +50]
set m2_cell [nmos $m2_width $rf_fingers $rf_length viadrn +50 viasrc -50]
set mb_cell [nmos $mb_width 1 $rf_length]
set mc_cell [nmos $mc_width 1 $rf_length]
set m1r_cell [nmos $m1r_width 1 $rf_length]
set m2r_cell [nmos $m2r_width 1 $rf_length]
# Cover 80% of each PMOS strip with vias, since full strips come within
# 0.15 um of the wider gate pads of the 0.5 um channel (M2.b).
proc pmos {width fingers length} {
    magic::gencell_makecell sg13g2::sg13_lv_pmos w [expr {double($width) / $fingers}] \
        l $length nf $fingers guard 1 conn_gates 1 viasrc 80 viadrn 80
}
set mp_cell [pmos $mp_width $mp_fingers $mirror_length]
set mq_cell [pmos $mq_width $mq_fingers $mirror_length]
set cb_cell [mim $cb_size]
set coupling_cell [mim $coupling_size]
set c1_cell [mim $c1_size]

# Bias resistors with their EXTBlock marker
set resistor_cell [marked_rppd $cell $bias_resistor_width $bias_resistor_length]

# Floorplan
set band 2.0
set cb_half [expr {$cb_size / 2.0 + 0.6}]
set coupling_half [expr {$coupling_size / 2.0 + 0.6}]
set c1_half [expr {$c1_size / 2.0 + 0.6}]
set resistor_half [expr {$bias_resistor_length / 2.0 + 1.45}]
set resistor_end [expr {$bias_resistor_length / 2.0 + 0.28}]
set m1_finger [expr {double($m1_width) / $rf_fingers}]
set m2_finger [expr {double($m2_width) / $rf_fingers}]
set tail_finger $m1_finger

# CB, the bias channel, then C2 and C3 up the axis
set cb_y [expr {$band + 1.4 + $cb_half}]
set cb_top [expr {$cb_y + $cb_half}]
set ib_rf_y [expr {$cb_top + 0.9}]
set bias_cg_y [expr {$cb_top + 2.1}]
set coupling_x [expr {1.4 + $coupling_half}]
set coupling_y [expr {$cb_top + 3.0 + $coupling_half}]
set coupling_top [expr {$coupling_y + $coupling_half}]
set tab_y [expr {$coupling_y - $coupling_half + 4.0}]

# M2 and M3 above C2 and C3, M1 and M4 outside them under the shield
set input_row [expr {$coupling_top + 1.1}]
set input_y [expr {$coupling_top + 1.6 + $m2_finger / 2.0 + 0.77}]
set tail_y [expr {$input_y + 3.5}]
set rf_reach [expr {[lindex [strips $rf_fingers $rf_length] end] + 0.1}]
set inner [expr {$rf_reach + 1.36}]
set side [expr {$inner + 2.0 * $rf_reach + 2.9}]
set gate_row [expr {$tail_y - $m1_finger / 2.0 - 1.27}]
set shield_y [expr {$tail_y + $m1_finger / 2.0 + 1.37}]
set height [expr {$shield_y + $band}]
set strap_y [expr {$input_y - 1.3}]

# C1 and R1, R2 in the left corner, R3 and the bias devices in the right one
set corner [expr {$cb_half + 1.6}]
set strap_width 1.5
set lane [expr {$corner + 2.0 * $c1_half + 1.2 + $strap_width / 2.0}]
set half_width [expr {$lane + $strap_width / 2.0 + 0.6 + $band}]
set c1_x [expr {-($corner + $c1_half)}]
set c1_y [expr {$band + 1.4 + $c1_half}]
set c1_top [expr {$c1_y + $c1_half}]
set resistor_y [expr {$c1_top + 1.5 + $resistor_half}]
set r2_x [expr {$corner + 1.8}]
set r1_x [expr {$corner + 5.8}]
set trunk_x [expr {$corner + 8.3}]
set track_x [expr {$corner + 3.8}]

set nmos_y [expr {$band + 4.0}]
set mirror_finger [expr {double($mp_width) / $mp_fingers}]
set pmos_y [expr {$nmos_y + [gate_y $mirror_finger] + 6.0}]
set mb_x [expr {$corner + 5.8}]
set mc_x [expr {$mb_x + 3.0}]
set m1r_x [expr {$mb_x + 6.0}]
set m2r_x [expr {$mb_x + 9.0}]
set m2s_x [expr {$mb_x + 12.0}]

# MP over MC and M1R, MQ beside it; the drain columns rise from MC and M1R
set mirror_column [expr {$mc_x - 0.255}]
set bias_column [expr {$m1r_x - 0.255}]
set mp_ring [ring_x $mp_fingers $mirror_length]
set mq_ring [ring_x $mq_fingers $mirror_length]
set mp_x [expr {$mc_x + 1.0}]
set mq_x [expr {$mp_x + $mp_ring + $mq_ring + 2.6}]
set vdd_x [expr {$mq_x + $mq_ring + 1.0}]

# Place the devices
puts "figlo_rfin: placing devices"
place $cb_cell CB 0 $cb_y
place $coupling_cell C2 [expr {-$coupling_x}] $coupling_y
place $coupling_cell C3 $coupling_x $coupling_y
place $c1_cell C1 $c1_x $c1_y
place $m1_cell M1 [expr {-$side}] $tail_y
place $m2_cell M2 [expr {-$inner}] $input_y
place $m2_cell M3 $inner $input_y
place $m1_cell M4 $side $tail_y
place $resistor_cell R1 [expr {-$r1_x}] $resistor_y
place $resistor_cell R2 [expr {-$r2_x}] $resistor_y
place $resistor_cell R3 $r2_x $resistor_y
place $mb_cell MB $mb_x $nmos_y
place $mc_cell MC $mc_x $nmos_y
place $m1r_cell M1R $m1r_x $nmos_y
place $m2r_cell M2R $m2r_x $nmos_y
place $m2r_cell M2S $m2s_x $nmos_y
place $mp_cell MP $mp_x $pmos_y
place $mq_cell MQ $mq_x $pmos_y

# Draw the vss guard ring, a contacted p+ tap under Metal1 and Metal2
# Its top side also shields M1 and M4 from the quad.
puts "figlo_rfin: drawing the guard ring and shield"
proc ring {layer inset} {
    global band half_width shield_y height
    set edge [expr {$band - $inset}]
    rect $layer [expr {$inset - $half_width}] $inset [expr {$half_width - $inset}] $edge
    rect $layer [expr {$inset - $half_width}] [expr {$shield_y + $inset}] \
        [expr {$half_width - $inset}] [expr {$height - $inset}]
    rect $layer [expr {$inset - $half_width}] $inset [expr {$edge - $half_width}] [expr {$height - $inset}]
    rect $layer [expr {$half_width - $edge}] $inset [expr {$half_width - $inset}] [expr {$height - $inset}]
}
foreach {layer inset} {pwell 0 psd 0.4 psc 0.7 m1 0 m2 0 via1 0.2} {
    ring $layer $inset
}

# Tie the rings of M1 and M4 to the shield
foreach x [list [expr {-$side - 1.5}] [expr {$side + 1.5}]] {
    rect m1 [expr {$x - 0.3}] [expr {$tail_y + [ring_y $m1_finger]}] [expr {$x + 0.3}] [expr {$shield_y + 0.1}]
}
foreach {x width} [list $mb_x $mb_width $mc_x $mc_width $m1r_x $m1r_width $m2r_x $m2r_width $m2s_x $m2r_width] {
    rect m1 [expr {$x - 0.3}] [expr {$band - 0.1}] [expr {$x + 0.3}] [expr {$nmos_y - [ring_y $width]}]
}
set resistor_ring [expr {$resistor_y - $bias_resistor_length / 2.0 - 1.07}]
rect m1 [expr {$band - $half_width - 0.1}] [expr {$resistor_ring - 0.6}] \
    [expr {-$r2_x + 0.89}] [expr {$resistor_ring + 0.1}]
rect m1 [expr {$r2_x - 0.89}] [expr {$resistor_ring - 0.6}] \
    [expr {$half_width - $band + 0.1}] [expr {$resistor_ring + 0.1}]

# Tie C1's bottom plate to the ring
rect m5 [expr {$c1_x - 0.4}] [expr {$band / 2.0 - 0.2}] [expr {$c1_x + 0.4}] [expr {$c1_y - $c1_half + 0.1}]
stack $c1_x [expr {$band / 2.0}] 2 5

# Connect rf_in to CB's top plate
puts "figlo_rfin: wiring the RF path"
rect m6 -1.0 0 1.0 [expr {$cb_y - $cb_half + 1.0}]

# Join CB's bottom plate, the top plates of C2 and C3, M2's drain and M1's source
rect m5 -0.5 [expr {$cb_top - 0.1}] 0.5 [expr {$input_row + 0.2}]
via 5 0 $coupling_y
set bridge_half [expr {$coupling_x - $coupling_half + 1.0}]
rect m6 -$bridge_half [expr {$coupling_y - 1.0}] $bridge_half [expr {$coupling_y + 1.0}]
via 4 0 $input_row
set source_high [expr {$tail_y - 0.3}]
set source_low [expr {$tail_y - [strip_end $m1_finger] + 0.065}]
set drain_low [expr {$input_y + 0.3}]
set drain_high [expr {$input_y + [strip_end $m2_finger] - 0.065}]
set bridge_low [expr {max($source_low, $drain_low)}]
set bridge_high [expr {min($source_high, $drain_high)}]
set bridge_y [expr {($bridge_low + $bridge_high) / 2.0}]
set riser [expr {$inner - $rf_reach + 0.5}]
wire m4 0.4 0 $input_row -$riser $input_row

# Bridge each column's lower drain to its upper source: input on the left,
# the cascode node on the right, which gets a matching open riser.
foreach sign {-1 1} {
    set lower [expr {$sign * $inner}]
    set upper [expr {$sign * $side}]
    wire m4 0.4 [expr {$sign * $riser}] $input_row [expr {$sign * $riser}] $bridge_y
    via 3 [expr {$sign * $riser}] $bridge_y
    bar $lower $input_y $rf_fingers $rf_length 0.3 [expr {[strip_end $m2_finger] - 0.065}] 1
    bar $upper $tail_y $rf_fingers $rf_length [expr {0.065 - [strip_end $m1_finger]}] -0.3 1
    rect m3 [expr {$upper + $sign * $rf_reach}] $bridge_low [expr {$lower - $sign * $rf_reach}] $bridge_high
}

# Run the sources of M2 and M3, with their rings, to the vss pins on straps of their own
set ring_offset [ring_x $rf_fingers $rf_length]
foreach sign {-1 1} {
    set lower [expr {$sign * $inner}]
    set outer [expr {$lower + $sign * $ring_offset}]
    bar $lower $input_y $rf_fingers $rf_length [expr {0.065 - [strip_end $m2_finger]}] -0.3 0
    stack $outer $strap_y 1 3
    wire m3 1.0 $lower $strap_y [expr {$sign * $lane}] $strap_y
    rect m3 [expr {$sign * $lane - $strap_width / 2.0}] 0.2 [expr {$sign * $lane + $strap_width / 2.0}] [expr {$strap_y + 0.5}]
    foreach dx {-0.45 0 0.45} {
        foreach dy {0.6 1.05 1.5} {
            rect via2 [expr {$sign * $lane + $dx - 0.1}] [expr {$dy - 0.1}] [expr {$sign * $lane + $dx + 0.1}] [expr {$dy + 0.1}]
        }
    }
}

# Take the tails up to the top edge
set tail_high [expr {[strip_end $tail_finger] - 0.065}]
foreach {name x} [list tail_p -$side tail_n $side] {
    bar $x $tail_y $rf_fingers $rf_length 0.3 $tail_high 0
    rect via3 [expr {$x - 0.3}] [expr {$tail_y + 0.4}] [expr {$x + 0.3}] [expr {$tail_y + $tail_high - 0.1}]
    rect m4 [expr {$x - 0.3}] [expr {$tail_y + 0.3}] [expr {$x + 0.3}] $height
    pin $name m4 [expr {$x - 0.3}] [expr {$height - 1.0}] [expr {$x + 0.3}] $height
}

# Connect C2 to M2's gate and C3 to M3's gate
puts "figlo_rfin: wiring the gates"
set gate_offset [lindex [strips $rf_fingers $rf_length] 1]
foreach sign {-1 1} {
    set input_gate [expr {$sign * ($inner - $gate_offset)}]
    rect m5 [expr {$input_gate - 0.3}] [expr {$coupling_top - 0.1}] [expr {$input_gate + 0.3}] [expr {$input_row + 0.2}]
    stack $input_gate $input_row 2 5
    gate_stub $input_gate $input_row [expr {$input_y - [gate_y $m2_finger]}] $rf_length
}

# Join the gates of M1 and M4 on Metal5, then take gate_cg to R1 and C1
foreach x [list -$side $side] {
    stack $x $gate_row 2 5
    gate_stub $x $gate_row [expr {$tail_y - [gate_y $m1_finger]}] $rf_length
}
wire m5 0.4 -$side $gate_row $side $gate_row
wire m4 0.4 -$side $gate_row -$trunk_x $gate_row
set island [expr {$c1_top + 0.4}]
wire m4 0.4 -$trunk_x [expr {$island + 1.5}] -$trunk_x $gate_row
rect m5 [expr {-$trunk_x - 0.4}] $island [expr {-$trunk_x + 0.4}] [expr {$island + 1.9}]
via 5 -$trunk_x [expr {$island + 0.6}]
via 4 -$trunk_x [expr {$island + 1.5}]
rect m6 [expr {-$trunk_x - 0.9}] [expr {$c1_top - 1.0}] [expr {-$trunk_x + 0.9}] [expr {$island + 1.5}]
set resistor_low [expr {$resistor_y - $resistor_end}]
set resistor_high [expr {$resistor_y + $resistor_end}]
wire m2 0.4 -$r1_x $resistor_low -$trunk_x $resistor_low
stack -$trunk_x $resistor_low 2 4

# Connect R2 and R3 to C2 and C3
foreach sign {-1 1} {
    set column [expr {$sign * ($corner - 0.2)}]
    set tab [expr {$sign * ($coupling_x + $coupling_half + 0.5)}]
    wire m2 0.4 [expr {$sign * $r2_x}] $resistor_low $column $resistor_low
    stack $column $resistor_low 2 4
    wire m4 0.4 $column $resistor_low $column $tab_y
    wire m4 0.4 $column $tab_y $tab $tab_y
    rect m5 [expr {$sign * ($coupling_x + $coupling_half - 0.1)}] [expr {$tab_y - 0.5}] \
        [expr {$tab + $sign * 0.4}] [expr {$tab_y + 0.5}]
    via 4 $tab $tab_y
}

# Feed ib_rf to R2 and R3, bias_cg to R1
puts "figlo_rfin: wiring the bias"
via 2 -$r2_x $resistor_high
wire m3 0.5 -$r2_x $resistor_high -$r2_x $ib_rf_y
wire m3 0.5 -$r2_x $ib_rf_y $track_x $ib_rf_y
via 3 $track_x $ib_rf_y
rect m4 [expr {$track_x - 0.2}] 0 [expr {$track_x + 0.2}] $ib_rf_y
wire m2 0.4 $r2_x $resistor_high $track_x $resistor_high
stack $track_x $resistor_high 2 4
via 2 -$r1_x $resistor_high
wire m3 0.5 -$r1_x $resistor_high -$r1_x $bias_cg_y
wire m3 0.5 -$r1_x $bias_cg_y $bias_column $bias_cg_y
via 3 $bias_column $bias_cg_y

# Wire the bias NMOS
set tap_high [expr {$nmos_y + 0.8}]
set replica_tap [expr {$nmos_y + 0.5}]
set tap_low [expr {$nmos_y - 0.8}]
set gate_bus [expr {$nmos_y + 3.3}]

# Take the gates up to the buses
# The unused bottom gate pads are stretched to the Metal2 minimum area (M2.d).
foreach x [list $mb_x $mc_x $m1r_x $m2r_x $m2s_x] width [list $mb_width $mc_width $m1r_width $m2r_width $m2r_width] {
    set pad [gate_y $width]
    rect m2 [expr {$x - 0.1}] [expr {$nmos_y + $pad}] [expr {$x + 0.1}] $gate_bus
    rect m2 [expr {$x - 0.1}] [expr {$nmos_y - $pad - 0.6}] [expr {$x + 0.1}] [expr {$nmos_y - $pad}]
}

# Tie MB's drain to ib_rf, the sources of MB and MC to their rings
strip_tap [expr {$mb_x - 0.255}] $tap_high
wire m3 0.3 $track_x $tap_high [expr {$mb_x - 0.255}] $tap_high
via 3 $track_x $tap_high
foreach x [list $mb_x $mc_x] {
    strip_tap [expr {$x + 0.255}] $tap_low
    wire m3 0.3 [expr {$x + 0.255}] $tap_low [expr {$x + 0.815}] $tap_low
    stack [expr {$x + 0.815}] $tap_low 1 3
}
wire m2 0.4 $track_x $gate_bus $mc_x $gate_bus
stack $track_x $gate_bus 2 4

# Lift the drains of MC and M1R to the mirror
# M1R's tap sits lower, inside the Metal2 of its shorter strip.
foreach column [list $mirror_column $bias_column] tap [list $tap_high $replica_tap] {
    strip_tap $column $tap
    via 3 $column $tap
}
wire m2 0.4 $bias_column $gate_bus $m2s_x $gate_bus
stack $bias_column $gate_bus 2 4

# Chain M1R, M2R and M2S source to drain, then M2S's source to its ring
foreach {from to} [list $m1r_x $m2r_x $m2r_x $m2s_x] {
    strip_tap [expr {$from + 0.255}] $nmos_y
    strip_tap [expr {$to - 0.255}] $nmos_y
    wire m3 0.3 [expr {$from + 0.255}] $nmos_y [expr {$to - 0.255}] $nmos_y
}
strip_tap [expr {$m2s_x + 0.255}] $nmos_y
wire m3 0.3 [expr {$m2s_x + 0.255}] $nmos_y [expr {$m2s_x + 0.815}] $nmos_y
stack [expr {$m2s_x + 0.815}] $nmos_y 1 3

# Wire the PMOS mirror
set mirror_end [expr {0.8 * [strip_end $mirror_finger] - 0.1}]
set mirror_bus [expr {$pmos_y - [gate_y $mirror_finger] - 1.2}]
set source_tie [expr {$pmos_y - 1.05}]

# Collect drains and sources, sources to the n-well rings
foreach x [list $mp_x $mq_x] fingers [list $mp_fingers $mq_fingers] ring [list $mp_ring $mq_ring] {
    bar $x $pmos_y $fingers $mirror_length 0.3 $mirror_end 0
    bar $x $pmos_y $fingers $mirror_length -$mirror_end -0.3 1
    wire m3 0.4 $x $source_tie [expr {$x + $ring}] $source_tie
    stack [expr {$x + $ring}] $source_tie 1 3
    gate_stub $x $mirror_bus [expr {$pmos_y - [gate_y $mirror_finger]}] $mirror_length
}

# Join the n-well rings and the gates, then take vdd to the bottom edge
rect m1 [expr {$mp_x + $mp_ring - 0.1}] [expr {$pmos_y - 0.3}] [expr {$mq_x - $mq_ring + 0.1}] [expr {$pmos_y + 0.3}]
wire m2 0.4 $mirror_column $mirror_bus $mq_x $mirror_bus
stack $mirror_column $mirror_bus 2 4
wire m3 0.4 [expr {$mq_x + $mq_ring}] $source_tie $vdd_x $source_tie
rect m3 [expr {$vdd_x - 0.2}] 0 [expr {$vdd_x + 0.2}] [expr {$source_tie + 0.2}]

# Land the mirror column on MP's drain bar, the bias_cg column on MQ's
set drain_tap [expr {$pmos_y + $mirror_end / 2.0}]
set jog_y [expr {$pmos_y + [ring_y $mirror_finger] + 1.0}]
wire m4 0.4 $mirror_column $tap_high $mirror_column $drain_tap
via 3 $mirror_column $drain_tap
wire m4 0.4 $bias_column $replica_tap $bias_column $bias_cg_y
wire m4 0.4 $bias_column $jog_y $mq_x $jog_y
wire m4 0.4 $mq_x $jog_y $mq_x $drain_tap
via 3 $mq_x $drain_tap

# Label the ports at the cell edge
puts "figlo_rfin: labelling ports"
pin rf_in m6 -1.0 0 1.0 1.0
pin ib_rf m4 [expr {$track_x - 0.2}] 0 [expr {$track_x + 0.2}] 1.0
pin vdd m3 [expr {$vdd_x - 0.2}] 0 [expr {$vdd_x + 0.2}] 1.0
pin vss m2 [expr {-$half_width}] 0 [expr {$band - $half_width}] $band
pin vss m2 [expr {$half_width - $band}] 0 $half_width $band

puts "figlo_rfin: cell [format %.2f [expr {2.0 * $half_width}]] x [format %.2f $height] um"
writeall force
quit -noprompt

# Drawn RF core layout

# Gap between the input stage and the quad, and the feed length above it (um)
set gap 4.0
set feed 4.0
set margin 3.8

set cell figlo_rfcore

# Start from an empty cell, as load would read the copy left by the last run
file delete -force ${cell}.mag
load $cell
box values 0um 0um 0um 0um
cellname delete (UNNAMED)

# Painting helpers
source [file join [file dirname [file normalize [info script]]] paint.tcl]

proc via {level x y} {
    if {$level == 5} {
        rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    } else {
        rect m$level [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        rect m[expr {$level + 1}] [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Read a child's extent and one pin's rectangle, in its own um
proc extent {child} {
    load $child
    select top cell
    return [box values]
}

proc pin_box {child name} {
    load $child
    box values 0 0 0 0
    findlabel $name
    return [box values]
}

# Every labelled piece of one pin, read from the child's .mag: its metal level and box in um
proc pin_pieces {child name} {
    set in [open $child.mag]
    set text [read $in]
    close $in
    regexp {magscale (\d+) (\d+)} $text -> numerator denominator
    set scale [expr {0.01 * $numerator / $denominator}]
    set pieces {}
    foreach line [split $text \n] {
        if {[regexp {^rlabel metal(\d) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> metal x1 y1 x2 y2 label]
                && $label eq $name} {
            lappend pieces [list $metal [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    if {[llength $pieces] == 0} {
        error "$child has no pin $name"
    }
    return $pieces
}

# Read the children's pins before placing them
puts "figlo_rfcore: reading the children"
lassign [extent figlo_rfin] in_left in_bottom in_right in_top
lassign [extent figlo_quad] quad_left quad_bottom quad_right quad_top
foreach name {tail_p tail_n rf_in ib_rf vdd vss} {
    set in_pin($name) [pin_box figlo_rfin $name]
}
foreach name {tail_p tail_n lo0 lo90 lo180 lo270 mix_p mix_n vdd} {
    set quad_pin($name) [pin_box figlo_quad $name]
}
set in_grounds [pin_pieces figlo_rfin vss]
set quad_grounds [pin_pieces figlo_quad vss]
load $cell
box values 0um 0um 0um 0um

# Place the input stage on the axis, the quad above it
set quad_y [expr {$in_top + $gap - $quad_bottom}]
box values 0um 0um 0um 0um
getcell figlo_rfin child 0 0 parent 0um 0um
identify xrfin
box values 0um 0um 0um 0um
getcell figlo_quad child 0 0 parent 0um [um $quad_y]
identify xquad
set quad_foot [expr {$in_top + $gap}]
set top [expr {$quad_y + $quad_top + $feed}]
set left [expr {$in_left - $margin}]
set right [expr {$in_right + $margin}]
set bottom [expr {$in_bottom - $margin}]

# Join the tails and run them out to both sides, mirrored
puts "figlo_rfcore: tails"
set tail_y [expr {$in_top + 2.8}]
foreach name {tail_p tail_n} side {-1 1} edge [list $left $right] {
    lassign $in_pin($name) a1 b1 a2 b2
    lassign $quad_pin($name) c1 d1 c2 d2
    rect m4 [expr {min($a1, $c1)}] $b1 [expr {max($a2, $c2)}] [expr {$quad_y + $d2}]
    wire m4 1.0 [expr {($a1 + $a2) / 2.0}] $tail_y $edge $tail_y
    pin $name m4 [expr {$edge - 0.5 * (1 + $side)}] [expr {$tail_y - 0.5}] \
        [expr {$edge + 0.5 * (1 - $side)}] [expr {$tail_y + 0.5}]
}

# Tie the substrate under the gap with an n-well band on vdd_rf, full width
puts "figlo_rfcore: supplies"
set band_low [expr {$in_top + 1.0}]
set band_high [expr {$quad_foot - 1.0}]
set vdd_y [expr {($band_low + $band_high) / 2.0}]
rect nwell [expr {$left + 0.5}] $band_low [expr {$right - 0.5}] $band_high
rect nsubdiff [expr {$left + 1.0}] [expr {$vdd_y - 0.5}] [expr {$right - 1.0}] [expr {$vdd_y + 0.5}]
rect nsubdiffcont [expr {$left + 1.3}] [expr {$vdd_y - 0.2}] [expr {$right - 1.3}] [expr {$vdd_y + 0.2}]
rect m1 [expr {$left + 1.2}] [expr {$vdd_y - 0.3}] [expr {$right - 1.2}] [expr {$vdd_y + 0.3}]

# Ring the input stage with vdd on Metal3 and feed the quad from its top side
set vdd_x [expr {$in_right + 1.9}]
set vdd_low [expr {$in_bottom - 2.0}]
wire m3 0.8 [expr {-$vdd_x}] $vdd_y $vdd_x $vdd_y
wire m3 0.8 [expr {-$vdd_x}] $vdd_low $vdd_x $vdd_low
foreach x [list [expr {-$vdd_x}] $vdd_x] {
    wire m3 0.8 $x $vdd_low $x $vdd_y
}
lassign $quad_pin(vdd) w1 w2 w3 w4
set vdd_stub [expr {($w1 + $w3) / 2.0}]

# Skip the tap vias beside the quad's vdd stub, which would notch its Metal2
for {set x [expr {-$vdd_x}]} {$x <= $vdd_x} {set x [expr {$x + 4.0}]} {
    if {abs($x - $vdd_stub) > 1.0} {
        stack $x $vdd_y 1 3
    }
}
wire m2 0.6 $vdd_stub $vdd_y $vdd_stub [expr {$quad_y + $w4}]
via 2 $vdd_stub $vdd_y
lassign $in_pin(vdd) w1 w2 w3 w4
wire m3 0.4 [expr {($w1 + $w3) / 2.0}] $vdd_low [expr {($w1 + $w3) / 2.0}] $w4

# Take the quad's vss down both sides, outside the input stage, to the bottom corners
# The quad returns to vss_rf only at the pins, so none of its current flows
# in the input stage's ring or shield.
set strap_x [expr {$in_right + $margin - 0.8}]
foreach piece $quad_grounds {
    lassign $piece metal x1 y1 x2 y2
    set side [expr {$x1 < 0 ? -1 : 1}]
    set strap [expr {$side * $strap_x}]
    set inner [expr {$side < 0 ? $x2 : $x1}]
    rect m5 [expr {min($inner, $strap - 0.6)}] [expr {$quad_y + $y1 - 1.2}] \
        [expr {max($inner, $strap + 0.6)}] [expr {$quad_y + $y2}]
    rect m5 [expr {$strap - 0.6}] $bottom [expr {$strap + 0.6}] [expr {$quad_y + $y2}]
    stack $strap [expr {$bottom + 0.5}] 2 5
    set corner($side) [list $strap $strap]
}

# Carry the LO bundle, its shields and the outputs up to the top edge
puts "figlo_rfcore: LO feeds and outputs"
set quad_edge [expr {$quad_y + $quad_top}]
foreach name {lo0 lo90 lo180 lo270} {
    lassign $quad_pin($name) x1 y1 x2 y2
    rect m3 $x1 [expr {$quad_y + $y1}] $x2 $top
    pin $name m3 $x1 [expr {$top - 0.6}] $x2 $top
}
# Continue the quad's vss tracks on each side of every phase
set pitch [expr {[lindex $quad_pin(lo90) 0] - [lindex $quad_pin(lo0) 0]}]
set first [expr {([lindex $quad_pin(lo0) 0] + [lindex $quad_pin(lo0) 2]) / 2.0 - $pitch / 2.0}]
for {set k 0} {$k < 5} {incr k} {
    set shield [expr {$first + $k * $pitch}]
    wire m3 0.3 $shield [expr {$quad_edge - 0.6}] $shield [expr {$top - 0.15}]
}
foreach name {mix_p mix_n} {
    lassign $quad_pin($name) x1 y1 x2 y2
    rect m4 $x1 [expr {$quad_y + $y1}] $x2 $top
    pin $name m4 $x1 [expr {$top - 0.6}] $x2 $top
}

# Bring the input, bias and vss pins to the bottom edge
puts "figlo_rfcore: bottom pins"
foreach {name layer} {rf_in m6 ib_rf m4} {
    lassign $in_pin($name) x1 y1 x2 y2
    rect $layer $x1 $bottom $x2 $y2
    pin $name $layer $x1 $bottom $x2 [expr {$bottom + 0.6}]
}
pin vdd_rf m3 [expr {$vdd_x - 0.4}] $bottom [expr {$vdd_x + 0.4}] $vdd_low

# Join the input stage's vss pins and the quad's straps at the corners
# vss_rf is drawn as one labelled piece in each bottom corner.
foreach piece $in_grounds {
    lassign $piece metal x1 y1 x2 y2
    set side [expr {$x1 < 0 ? -1 : 1}]
    rect m$metal $x1 $bottom $x2 $y2
    set x [expr {($x1 + $x2) / 2.0}]
    stack $x [expr {$bottom + 0.5}] [expr {min($metal, 2)}] [expr {max($metal, 2)}]
    lappend corner($side) $x1 $x2
}
foreach side {-1 1} {
    set reach [lsort -real $corner($side)]
    set x1 [expr {min([lindex $reach 0], $side * $strap_x - 0.6)}]
    set x2 [expr {max([lindex $reach end], $side * $strap_x + 0.6)}]
    rect m2 $x1 $bottom $x2 [expr {$bottom + 1.0}]
    pin vss_rf m2 $x1 $bottom $x2 [expr {$bottom + 0.6}]
}

puts [format "figlo_rfcore: cell %.2f x %.2f um" [expr {$right - $left}] [expr {$top - $bottom}]]
save $cell
quit -noprompt

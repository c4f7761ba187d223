# Painting primitives for the layout scripts

proc um {value} {format %.3fum $value}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Stack vias from one metal level up to another, with the cell's own via proc
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# Generate an rppd and read it back with its EXTBlock marker
# Magic writes no 111/0, so extblock.py adds it through KLayout and the
# resistor comes back as a read-only GDS cell that keeps the layer.
set layout_dir [file dirname [file normalize [info script]]]

proc marked_rppd {cell width length} {
    set raw [magic::gencell_makecell sg13g2::rppd w $width l $length bar 0]
    load $raw
    set raw_gds [file normalize ${cell}_rppd_raw.gds]
    set marked_gds [file normalize ${cell}_rppd.gds]
    gds write $raw_gds
    puts [exec $::env(PYTHON_EXE) [file join $::layout_dir extblock.py] $raw_gds $marked_gds]
    file delete $raw_gds
    load $cell
    cellname delete $raw
    gds readonly true
    gds read $marked_gds
    load $cell
    box values 0um 0um 0um 0um
    return ${cell}_rppd
}

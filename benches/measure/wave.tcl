# Waveform table and DFT

namespace eval wave {
    variable pi [expr {acos(-1.0)}]
}

# read a wrdata table with one scale column and a header of vector names
# A time scale must have a uniform step; a frequency scale must increase.
proc wave::read {path {scale time}} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set in [open $path]
    set lines [split [string trim [::read $in]] \n]
    close $in
    if {[llength $lines] < 3} {
        error "$path: too few lines"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne $scale} {
        error "$path: header does not start with $scale"
    }
    set count [llength $names]
    foreach name $names {
        set columns($name) {}
    }

    # parse every row strictly
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $count} {
            error "$path:$row: expected $count values, found [llength $values]"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "$path:$row: not a number: $value"
            }
            lappend columns($name) [expr {double($value)}]
        }
    }

    # check the scale
    set axis $columns($scale)
    set step [expr {[lindex $axis 1] - [lindex $axis 0]}]
    set previous [lindex $axis 0]
    foreach x [lrange $axis 1 end] {
        if {$x <= $previous} {
            error "$path: $scale does not increase near $x"
        }
        if {$scale eq "time" && abs(($x - $previous) - $step) > 1e-3 * $step} {
            error "$path: time step is not uniform near $x"
        }
        set previous $x
    }
    return [array get columns]
}

# one column of a table, by vector name
proc wave::column {table name} {
    if {![dict exists $table $name]} {
        error "no vector $name in table"
    }
    return [dict get $table $name]
}

# difference of two equal-length columns
proc wave::subtract {a b} {
    if {[llength $a] != [llength $b]} {
        error "columns differ in length"
    }
    lmap x $a y $b {expr {$x - $y}}
}

# sum of two equal-length columns
proc wave::add {a b} {
    if {[llength $a] != [llength $b]} {
        error "columns differ in length"
    }
    lmap x $a y $b {expr {$x + $y}}
}

# mean over the window, last sample excluded (it repeats the first period's start)
proc wave::mean {values} {
    set n [expr {[llength $values] - 1}]
    if {$n < 1} {
        error "empty window"
    }
    set sum 0.0
    foreach x [lrange $values 0 end-1] {
        set sum [expr {$sum + $x}]
    }
    return [expr {$sum / $n}]
}

# complex peak amplitude {re im} of frequency f, as x = re cos(wt) - im sin(wt)
# The window must hold a whole number of periods, so no leakage from other tones.
proc wave::phasor {time values f} {
    variable pi
    set n [expr {[llength $time] - 1}]
    if {$n < 2 || [llength $values] != [llength $time]} {
        error "window and values do not match"
    }
    set span [expr {[lindex $time end] - [lindex $time 0]}]
    set periods [expr {$span * $f}]
    if {abs($periods - round($periods)) > 1e-3} {
        error "window of [format %.4g $span] s holds [format %.4f $periods] periods of [format %.6g $f] Hz"
    }
    set t0 [lindex $time 0]
    set re 0.0
    set im 0.0
    foreach t [lrange $time 0 end-1] x [lrange $values 0 end-1] {
        set phase [expr {2.0 * $pi * $f * ($t - $t0)}]
        set re [expr {$re + $x * cos($phase)}]
        set im [expr {$im - $x * sin($phase)}]
    }
    return [list [expr {2.0 * $re / $n}] [expr {2.0 * $im / $n}]]
}

proc wave::magnitude {z} {
    lassign $z re im
    return [expr {hypot($re, $im)}]
}

# complex division
proc wave::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "division by a zero phasor"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

# reflection coefficient of an impedance against 50 ohm
proc wave::reflection {z} {
    lassign $z re im
    return [divide [list [expr {$re - 50.0}] $im] [list [expr {$re + 50.0}] $im]]
}

proc wave::db20 {ratio} {
    if {$ratio <= 0} {
        error "ratio $ratio has no decibel value"
    }
    return [expr {20.0 * log10($ratio)}]
}

# power in dBm that a peak voltage delivers into 50 ohm
proc wave::dbm50 {peak} {
    if {$peak <= 0} {
        error "amplitude $peak has no power in dBm"
    }
    return [expr {10.0 * log10($peak * $peak / (2.0 * 50.0) / 1e-3)}]
}

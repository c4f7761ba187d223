# Stability and start-up measurement tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches measure measure.tcl]
set pi [expr {acos(-1.0)}]
set script [file join [file dirname [info script]] .. benches measure measure.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# complex arithmetic for building cases
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

# two-pole return ratio
proc two_pole {f gain p1 p2} {
    wave::divide [list $gain 0.0] [cmul [list 1.0 [expr {$f / $p1}]] [list 1.0 [expr {$f / $p2}]]]
}

# margin of the same loop found by bisection on the exact expression
proc exact_margin {gain p1 p2} {
    set low 1.0
    set high 1e12
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {sqrt($low * $high)}]
        if {[wave::magnitude [two_pole $mid $gain $p1 $p2]] > 1.0} {
            set low $mid
        } else {
            set high $mid
        }
    }
    expr {180.0 - atan($low / $p1) * 180.0 / $::pi - atan($low / $p2) * 180.0 / $::pi}
}

# stab table whose injections load the break point: Tv = 2 T, Ti from T and Tv
proc stab_table {path gain p1 p2} {
    set out [open $path w]
    puts $out "frequency tv_re tv_im ti_re ti_im"
    for {set k 0} {$k <= 250} {incr k} {
        set f [expr {1e6 * pow(10.0, $k / 50.0)}]
        set t [two_pole $f $gain $p1 $p2]
        set tv [cmul {2.0 0.0} $t]
        set ti [wave::divide [cadd [cadd [cmul $t $tv] [cmul {2.0 0.0} $t]] {1.0 0.0}] [cadd $tv [cmul {-1.0 0.0} $t]]]
        puts $out [format "%.8e %.10e %.10e %.10e %.10e" $f {*}$tv {*}$ti]
    }
    close $out
}

proc figures {output} {
    set result {}
    foreach line [split $output \n] {
        lassign [split $line =] name value
        dict set result [string trim $name] [string trim $value]
    }
    return $result
}

test return-ratio {Middlebrook's combination recovers T = 10 from Tv = 12 and Ti = 70.5} -body {
    set t [measure::return_ratio {12.0 0.0} {70.5 0.0}]
    list [near [lindex $t 0] 10.0 1e-9] [near [lindex $t 1] 0.0 1e-9]
} -result {1 1}

test margin-single-pole {a one-pole loop has 90 degrees} -body {
    set frequency {}
    set ratio {}
    for {set k 0} {$k <= 200} {incr k} {
        set f [expr {1e3 * pow(10.0, $k / 50.0)}]
        lappend frequency $f
        lappend ratio [wave::divide {1000.0 0.0} [list 1.0 [expr {$f / 1e4}]]]
    }
    near [lindex [measure::phase_margin $frequency $ratio] 0] 90.0 0.1
} -result 1

test margin-positive-feedback {a loop whose return ratio starts negative fails rather than passing at 270 degrees} -body {
    set frequency {}
    set ratio {}
    for {set k 0} {$k <= 200} {incr k} {
        set f [expr {1e3 * pow(10.0, $k / 50.0)}]
        lappend frequency $f
        lappend ratio [wave::divide {-1000.0 0.0} [list 1.0 [expr {$f / 1e4}]]]
    }
    measure::phase_margin $frequency $ratio
} -returnCodes error -match glob -result {*positive feedback*}

test margin-two-pole {a two-pole loop matches its exact margin within 0.5 degree} -body {
    set dir [makeDirectory two_pole]
    stab_table [file join $dir stab_1.txt] 300.0 1e6 2e8
    set result [figures [exec tclsh $script stab $dir]]
    list [near [dict get $result phase_margin_deg] [exact_margin 300.0 1e6 2e8] 0.5] \
        [near [dict get $result loop1_gain_db] [wave::db20 [wave::magnitude [two_pole 1e6 300.0 1e6 2e8]]] 0.01]
} -result {1 1}

test margin-worst-first {the worse loop sets the figure when it comes first} -body {
    set dir [makeDirectory worst_first]
    stab_table [file join $dir stab_1.txt] 300.0 1e6 5e7
    stab_table [file join $dir stab_2.txt] 300.0 1e6 1e9
    near [dict get [figures [exec tclsh $script stab $dir]] phase_margin_deg] [exact_margin 300.0 1e6 5e7] 0.5
} -result 1

test margin-worst-last {the worse loop sets the figure when it comes last} -body {
    set dir [makeDirectory worst_last]
    stab_table [file join $dir stab_1.txt] 300.0 1e6 1e9
    stab_table [file join $dir stab_2.txt] 300.0 1e6 5e7
    near [dict get [figures [exec tclsh $script stab $dir]] phase_margin_deg] [exact_margin 300.0 1e6 5e7] 0.5
} -result 1

test margin-known-circuit {a two-pole loop of ideal elements, probed as the bench probes} -body {
    set dir [makeDirectory known_loop]
    set deck [file normalize [file join [file dirname [info script]] cases known_loop.sp]]
    exec sh -c "cd $dir && ngspice -b $deck" 2>@1
    set result [figures [exec tclsh $script stab $dir]]
    list [near [dict get $result phase_margin_deg] 52.6 0.5] [near [dict get $result loop1_crossing_mhz] 78.6 1.0] \
        [near [dict get $result loop1_gain_db] [expr {40.0 - 10 * log10(2.0)}] 0.1]
} -result {1 1 1}

test margin-no-table {no loop table fails} -body {
    exec tclsh $script stab [makeDirectory empty_stab]
} -returnCodes error -match glob -result {*no stab_*.txt*}

test margin-no-crossing {a loop that never falls under unity fails} -body {
    set frequency {1e6 1e7 1e8}
    set ratio {{100.0 0.0} {50.0 0.0} {20.0 0.0}}
    measure::phase_margin $frequency $ratio
} -returnCodes error -match glob -result {*does not fall under 1*}

# LO gates: supply ramp over 10 ns, trapezoids of 20 ps edges and 47% low time
proc startup_table {path starts {low_share 0.47} {stop 60e-9}} {
    set period [expr {1.0 / 2.6e9}]
    set out [open $path w]
    puts $out "time supply lo_src lo0 lo90 lo180 lo270"
    set n [expr {int(round($stop / 2.5e-12))}]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$i * 2.5e-12}]
        set supply [expr {$t < 10e-9 ? 1.2 * $t / 10e-9 : 1.2}]
        set row [format "%.8e %.6e %.6e" $t $supply [expr {0.6 * sin(2 * $::pi * 2.6e9 * $t)}]]
        foreach k {0 1 2 3} start $starts {
            if {$start < 0 || $t < $start} {
                set v [expr {0.5 * $supply + 0.05 * sin(2 * $::pi * 2.6e9 * $t)}]
            } else {
                set x [expr {fmod($t / $period - $k / 4.0 + 10.0, 1.0) * $period}]
                set edge 20e-12
                set low_time [expr {$low_share * $period}]
                if {$x < $low_time - $edge} {
                    set v 0.0
                } elseif {$x < $low_time} {
                    set v [expr {$supply * ($x - $low_time + $edge) / $edge}]
                } elseif {$x < $period - $edge} {
                    set v $supply
                } else {
                    set v [expr {$supply * ($period - $x) / $edge}]
                }
            }
            append row [format " %.6e" $v]
        }
        puts $out $row
    }
    close $out

    # the same gates for the late-LO, LO-level and skew runs
    foreach run {startup_late startup_weak startup_strong startup_skew} {
        file copy -force $path [file join [file dirname $path] $run.txt]
    }

    # switch sweep with its conduction level at half the supply
    file copy -force [file join [file dirname [info script]] cases conduction_sweep.txt] \
        [file join [file dirname $path] conduction.txt]
}

test startup-figures {phases that start at 15 ns with 47% low time} -body {
    set dir [makeDirectory startup_known]
    startup_table [file join $dir startup.txt] {15e-9 15e-9 15e-9 15e-9}
    set result [figures [exec tclsh $script startup $dir]]
    list [near [dict get $result startup_ns] 15.0 0.4] [near [dict get $result low_lo0_pct] 47.0 0.3] \
        [near [dict get $result low_diff_pct] 0 0.1] [near [dict get $result rise_ps] 12.0 1.0] \
        [near [dict get $result fall_ps] 12.0 1.0] [near [dict get $result quadrature_error_deg] 0 0.5]
} -result {1 1 1 1 1 1}

test startup-late-first {the latest phase sets start-up when it is the first} -body {
    set dir [makeDirectory startup_first]
    startup_table [file join $dir startup.txt] {30e-9 15e-9 15e-9 15e-9}
    near [dict get [figures [exec tclsh $script startup $dir]] startup_ns] 30.0 0.4
} -result 1

test startup-late-last {the latest phase sets start-up when it is the last} -body {
    set dir [makeDirectory startup_last]
    startup_table [file join $dir startup.txt] {15e-9 15e-9 15e-9 30e-9}
    near [dict get [figures [exec tclsh $script startup $dir]] startup_ns] 30.0 0.4
} -result 1

test startup-never {a phase that never toggles fails} -body {
    set dir [makeDirectory startup_never]
    startup_table [file join $dir startup.txt] {15e-9 -1 15e-9 15e-9}
    exec tclsh $script startup $dir
} -returnCodes error -match glob -result {*lo90 does not toggle*}

cleanupTests

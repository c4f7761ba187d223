# Bench measurement tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches measure measure.tcl]
set pi [expr {acos(-1.0)}]

# write a table of columns sampled over one 20 ns window
proc table {path step span columns} {
    global pi
    set out [open $path w]
    puts $out "time [dict keys $columns]"
    set n [expr {round($span / $step)}]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {20e-9 + $i * $step}]
        set row [format %.10e $t]
        foreach {name formula} $columns {
            append row " " [format %.10e [expr $formula]]
        }
        puts $out $row
    }
    close $out
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

set work [makeDirectory measure_work]

test phasor-amplitude {a 0.3 V cosine at 50 MHz with 30 degrees of phase} -body {
    set time {}
    set values {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 5e-12}]
        lappend time $t
        lappend values [expr {0.3 * cos(2 * $pi * 50e6 * $t + $pi / 6)}]
    }
    lassign [wave::phasor $time $values 50e6] re im
    list [near [expr {hypot($re, $im)}] 0.3 1e-6] [near [expr {atan2($im, $re)}] [expr {$pi / 6}] 1e-6]
} -result {1 1}

test phasor-sign {a sine has its phasor at minus 90 degrees} -body {
    set time {}
    set values {}
    for {set i 0} {$i <= 8000} {incr i} {
        set t [expr {$i * 2.5e-12}]
        lappend time $t
        lappend values [expr {0.01 * sin(2 * $pi * 5.25e9 * $t)}]
    }
    lassign [wave::phasor $time $values 5.25e9] re im
    list [near $re 0 1e-6] [near $im -0.01 1e-6]
} -result {1 1}

test phasor-other-tone {a tone at 2.6 GHz leaves nothing at 5.2 GHz} -body {
    set time {}
    set values {}
    for {set i 0} {$i <= 8000} {incr i} {
        set t [expr {$i * 2.5e-12}]
        lappend time $t
        lappend values [expr {cos(2 * $pi * 2.6e9 * $t)}]
    }
    expr {[wave::magnitude [wave::phasor $time $values 5.2e9]] < 1e-9}
} -result 1

test phasor-dc {a DC level leaves nothing at 5.2 GHz} -body {
    set time {}
    set values {}
    for {set i 0} {$i <= 8000} {incr i} {
        lappend time [expr {$i * 2.5e-12}]
        lappend values 1.18
    }
    expr {[wave::magnitude [wave::phasor $time $values 5.2e9]] < 1e-9}
} -result 1

test phasor-window {a window with no whole number of periods fails} -body {
    set time {}
    set values {}
    for {set i 0} {$i <= 3000} {incr i} {
        lappend time [expr {$i * 5e-12}]
        lappend values 0.0
    }
    wave::phasor $time $values 50e6
} -returnCodes error -match glob -result {window of * periods*}

test read-missing {a missing table fails} -body {
    wave::read [file join $work nothing.txt]
} -returnCodes error -match glob -result {no waveform file*}

test read-garbled {a garbled number fails} -body {
    wave::read [file join [file dirname [info script]] cases garbled_number.txt]
} -returnCodes error -match glob -result {*not a number*}

test read-short-row {a row with a missing value fails} -body {
    wave::read [file join [file dirname [info script]] cases short_row.txt]
} -returnCodes error -match glob -result {*expected 3 values*}

test read-step {an uneven time step fails} -body {
    wave::read [file join [file dirname [info script]] cases uneven_step.txt]
} -returnCodes error -match glob -result {*not uniform*}

test read-header {a table without a time column fails} -body {
    wave::read [file join [file dirname [info script]] cases no_time.txt]
} -returnCodes error -match glob -result {*does not start with time*}

test reflection {100 and 25 ohm both reflect a third, 50 ohm nothing} -body {
    list [near [wave::magnitude [wave::reflection {100.0 0.0}]] [expr {1.0 / 3}] 1e-9] \
        [near [lindex [wave::reflection {25.0 0.0}] 0] [expr {-1.0 / 3}] 1e-9] \
        [near [wave::magnitude [wave::reflection {50.0 0.0}]] 0 1e-12]
} -result {1 1 1}

test dbm50 {0.316 V peak into 50 ohm is 0 dBm} -body {
    near [wave::dbm50 [expr {sqrt(0.1)}]] 0 1e-9
} -result 1

set cases [file join [file dirname [info script]] cases]
set period [expr {1.0 / 2.6e9}]

# LO gate from 0 to 1.2 V with 30 ps edges, crossing 0.6 V falling at fall
# and rising again after low
proc gate {t fall low} {
    set x [expr {fmod($t - $fall + 100 * $::period, $::period)}]
    set half 15e-12
    if {$x < $half} {
        return [expr {0.6 - 0.6 * $x / $half}]
    } elseif {$x < $low - $half} {
        return 0.0
    } elseif {$x < $low + $half} {
        return [expr {0.6 * ($x - $low + $half) / $half}]
    } elseif {$x < $::period - $half} {
        return 1.2
    }
    return [expr {1.2 - 0.6 * ($x - $::period + $half) / $half}]
}

# 20 ns of the four gates: low times and falling crossings in periods, lo0 first
proc gates {lows {shifts {0 0 0 0}}} {
    set time {}
    set table [dict create]
    for {set i 0} {$i <= 8000} {incr i} {
        lappend time [expr {20e-9 + $i * 2.5e-12}]
    }
    foreach phase {lo0 lo90 lo180 lo270} quarter {0 1 2 3} low $lows shift $shifts {
        set fall [expr {($quarter / 4.0 + $shift) * $::period}]
        dict set table $phase [lmap t $time {gate $t $fall [expr {$low * $::period}]}]
    }
    return [list $time $table]
}

proc conduction_case {lows {shifts {0 0 0 0}} {level 0.6}} {
    lassign [gates $lows $shifts] time table
    measure::conduction $time $table $level
}

test conduction-level {the sweep crosses 5 uA at 0.6 V and 10 uA at 0.56 V} -body {
    set path [file join $cases conduction_sweep.txt]
    list [near [measure::conduction_level $path 5e-6] 0.6 5e-4] [near [measure::conduction_level $path 10e-6] 0.56 1e-6]
} -result {1 1}

test conduction-level-missing {a missing sweep fails} -body {
    measure::conduction_level [file join $work no_sweep.txt] 5e-6
} -returnCodes error -match glob -result {no waveform file*}

test conduction-level-garbled {a garbled sweep fails} -body {
    measure::conduction_level [file join $cases conduction_garbled.txt] 5e-6
} -returnCodes error -match glob -result {*not a number*}

test conduction-level-never {a switch that never carries 5 uA fails} -body {
    measure::conduction_level [file join $cases conduction_weak.txt] 5e-6
} -returnCodes error -match glob -result {*never crosses*}

test gap-positive {47% below the level leaves 3% of the period, 11.5 ps, at each commutation} -body {
    set figures [conduction_case {0.47 0.47 0.47 0.47}]
    list [near [dict get $figures gap_lo0_lo180_ps] 11.538 0.05] [near [dict get $figures gap_lo90_lo270_ps] 11.538 0.05] \
        [near [dict get $figures gap_ps] 11.538 0.05] [near [dict get $figures conduction_lo90_pct] 47.0 0.01] \
        [near [dict get $figures conduction_diff_pct] 0 0.01]
} -result {1 1 1 1 1}

test gap-overlap {53% below the level overlaps by 11.5 ps, a negative gap} -body {
    set figures [conduction_case {0.53 0.53 0.53 0.53}]
    list [near [dict get $figures gap_lo0_lo180_ps] -11.538 0.05] [near [dict get $figures gap_ps] -11.538 0.05] \
        [near [dict get $figures conduction_lo0_pct] 53.0 0.01]
} -result {1 1 1}

test gap-worst-first {the narrower pair sets the gap when it is lo0 and lo180} -body {
    set figures [conduction_case {0.49 0.48 0.49 0.48}]
    list [near [dict get $figures gap_lo0_lo180_ps] 3.846 0.05] [near [dict get $figures gap_lo90_lo270_ps] 7.692 0.05] \
        [near [dict get $figures gap_ps] 3.846 0.05]
} -result {1 1 1}

test gap-worst-last {the narrower pair sets the gap when it is lo90 and lo270} -body {
    set figures [conduction_case {0.48 0.49 0.48 0.49}]
    list [near [dict get $figures gap_lo0_lo180_ps] 7.692 0.05] [near [dict get $figures gap_lo90_lo270_ps] 3.846 0.05] \
        [near [dict get $figures gap_ps] 3.846 0.05]
} -result {1 1 1}

test gap-direction {unequal phases of one pair: the longer one sets the gap, in either order} -body {
    set first [conduction_case {0.48 0.47 0.46 0.47}]
    set second [conduction_case {0.46 0.47 0.48 0.47}]
    list [near [dict get $first gap_lo0_lo180_ps] 7.692 0.05] [near [dict get $second gap_lo0_lo180_ps] 7.692 0.05] \
        [near [dict get $first conduction_diff_pct] 2.0 0.01] [near [dict get $second conduction_diff_pct] 2.0 0.01]
} -result {1 1 1 1}

test gap-shifted {lo180 falling 5 ps late widens one commutation and narrows the other} -body {
    set figures [conduction_case {0.47 0.47 0.47 0.47} [list 0 0 [expr {5e-12 / $period}] 0]]
    list [near [dict get $figures gap_lo0_lo180_ps] 6.538 0.05] [near [dict get $figures gap_lo90_lo270_ps] 11.538 0.05]
} -result {1 1}

test quadrature-late {lo90 falling 5 ps late is 4.68 degrees off quadrature} -body {
    lassign [gates {0.47 0.47 0.47 0.47} [list 0 [expr {5e-12 / $period}] 0 0]] time table
    near [measure::quadrature $time $table] 4.68 0.01
} -result 1

test quadrature-early {lo270 falling 2 ps early is 1.87 degrees off quadrature} -body {
    lassign [gates {0.47 0.47 0.47 0.47} [list 0 0 0 [expr {-2e-12 / $period}]]] time table
    near [measure::quadrature $time $table] 1.872 0.01
} -result 1

test gap-level-never-crossed {a level under every gate's low fails} -body {
    conduction_case {0.47 0.47 0.47 0.47} {0 0 0 0} -0.1
} -returnCodes error -match glob -result {no commutation*}

# one gate whose low time steps from early to low at ts
proc gate_step {t fall low ts {early 0.3}} {
    gate $t $fall [expr {($t < $ts ? $early : $low) * $::period}]
}

# the five startup tables: ramp and late LO runs whose gates settle at the
# given instants, then the weak, strong and skew runs at their own low times
proc startup_tables {dir lows settles {late_start 5e-9} {cases {weak 0.44 strong 0.42 skew 0.43}}} {
    set step 2.5e-12
    foreach {run span lo_on} [list startup 30e-9 0.0 startup_late 30e-9 $late_start] {
        set out [open [file join $dir $run.txt] w]
        puts $out "time supply lo_src lo0 lo90 lo180 lo270"
        for {set i 0} {$i <= round($span / $step)} {incr i} {
            set t [expr {$i * $step}]
            set source [expr {$t < $lo_on ? 0.0 : 0.6 * sin(2 * $::pi * 2.6e9 * ($t - $lo_on))}]
            set row [format "%.10e 1.2 %.10e" $t $source]
            foreach quarter {0 1 2 3} low $lows settle $settles {
                append row " " [format %.10e [gate_step $t [expr {$quarter * $::period / 4}] $low [expr {$lo_on + $settle}]]]
            }
            puts $out $row
        }
        close $out
    }
    foreach {run low} $cases {
        set columns [dict create supply {1.2}]
        foreach phase {lo0 lo90 lo180 lo270} quarter {0 1 2 3} {
            dict set columns $phase "\[gate \$t [expr {$quarter * $::period / 4}] [expr {$low * $::period}]\]"
        }
        table [file join $dir startup_$run.txt] $step 12e-9 $columns
    }
    file copy -force [file join $::cases conduction_sweep.txt] [file join $dir conduction.txt]
}

proc startup_figures {dir} {
    set output [exec tclsh [file join [file dirname [info script]] .. benches measure measure.tcl] startup $dir]
    set figures [dict create]
    foreach line [split $output \n] {
        lassign [split $line =] name value
        dict set figures [string trim $name] [string trim $value]
    }
    return $figures
}

test below-between {a 47% gate spends 47% of any whole period below its level} -body {
    lassign [gates {0.47 0.47 0.47 0.47}] time table
    set lo90 [dict get $table lo90]
    set begin [expr {20e-9 + 0.123 * $period}]
    list [near [measure::below_between $time $lo90 0.6 $begin [expr {$begin + $period}]] [expr {0.47 * $period}] 1e-15] \
        [near [measure::below_between $time $lo90 0.6 $begin [expr {$begin + 3 * $period}]] [expr {1.41 * $period}] 1e-15]
} -result {1 1}

test startup-conduction {startup prints the gaps of 48% and 46% gates at the swept level} -body {
    set dir [makeDirectory startup_conduction $work]
    startup_tables $dir {0.48 0.46 0.48 0.46} {5e-9 5e-9 5e-9 5e-9}
    set figures [startup_figures $dir]
    list [near [dict get $figures conduction_v] 0.6 5e-4] [near [dict get $figures gap_lo0_lo180_ps] 7.692 0.05] \
        [near [dict get $figures gap_lo90_lo270_ps] 15.385 0.05] [near [dict get $figures gap_ps] 7.692 0.05] \
        [near [dict get $figures conduction_lo90_pct] 46.0 0.05] [near [dict get $figures conduction_diff_pct] 0 0.05] \
        [near [dict get $figures conduction_min_pct] 46.0 0.05] [near [dict get $figures conduction_max_pct] 48.0 0.05]
} -result {1 1 1 1 1 1 1 1}

test startup-settle-late-phase {the phase that settles last sets the settling time, lo90 last} -body {
    set dir [makeDirectory startup_settle_lo90 $work]
    startup_tables $dir {0.47 0.47 0.47 0.47} {8e-9 12e-9 8e-9 8e-9}
    set figures [startup_figures $dir]
    list [near [dict get $figures settle_ramp_ns] 12.0 0.4] [near [dict get $figures settle_late_ns] 12.0 0.4]
} -result {1 1}

test startup-settle-first-phase {the phase that settles last sets the settling time, lo0 last} -body {
    set dir [makeDirectory startup_settle_lo0 $work]
    startup_tables $dir {0.47 0.47 0.47 0.47} {12e-9 8e-9 8e-9 6e-9}
    set figures [startup_figures $dir]
    list [near [dict get $figures settle_ramp_ns] 12.0 0.4] [near [dict get $figures settle_late_ns] 12.0 0.4]
} -result {1 1}

test startup-settle-from-lo {a late LO's settling counts from the LO's start} -body {
    set dir [makeDirectory startup_settle_start $work]
    startup_tables $dir {0.47 0.47 0.47 0.47} {3e-9 3e-9 3e-9 3e-9} 12e-9
    set figures [startup_figures $dir]
    list [near [dict get $figures settle_ramp_ns] 3.0 0.4] [near [dict get $figures settle_late_ns] 3.0 0.4]
} -result {1 1}

test startup-cases {the weak, strong and skew runs print their own low times and gaps} -body {
    set dir [makeDirectory startup_cases $work]
    startup_tables $dir {0.47 0.47 0.47 0.47} {3e-9 3e-9 3e-9 3e-9} 5e-9 {weak 0.44 strong 0.42 skew 0.40}
    set figures [startup_figures $dir]
    list [near [dict get $figures weak_conduction_min_pct] 44.0 0.05] [near [dict get $figures strong_conduction_max_pct] 42.0 0.05] \
        [near [dict get $figures skew_gap_ps] 38.46 0.05] [near [dict get $figures weak_gap_ps] 23.08 0.05] \
        [near [dict get $figures skew_quadrature_error_deg] 0 0.05]
} -result {1 1 1 1 1}

test startup-unsettled {gates still moving in the last period fail} -body {
    set dir [makeDirectory startup_unsettled $work]
    startup_tables $dir {0.47 0.47 0.47 0.47} {3e-9 29.8e-9 3e-9 3e-9}
    startup_figures $dir
} -returnCodes error -match glob -result {*last period*}

test startup-missing-case {a missing skew run fails} -body {
    set dir [makeDirectory startup_missing_case $work]
    startup_tables $dir {0.47 0.47 0.47 0.47} {3e-9 3e-9 3e-9 3e-9}
    file delete [file join $dir startup_skew.txt]
    startup_figures $dir
} -returnCodes error -match glob -result {*no waveform file*startup_skew.txt*}

test startup-no-lo {a late run without an LO fails} -body {
    set dir [makeDirectory startup_no_lo $work]
    startup_tables $dir {0.47 0.47 0.47 0.47} {3e-9 3e-9 3e-9 3e-9} 40e-9
    startup_figures $dir
} -returnCodes error -match glob -result {*no LO at the source*}

test startup-no-sweep {startup without the switch sweep fails} -body {
    set dir [makeDirectory startup_no_sweep $work]
    startup_tables $dir {0.47 0.47 0.47 0.47} {3e-9 3e-9 3e-9 3e-9}
    file delete [file join $dir conduction.txt]
    startup_figures $dir
} -returnCodes error -match glob -result {*no waveform file*conduction.txt*}

# conv tables: IF 20 mV peak for 5 mV port, port current of a 100 ohm load
proc conv_tables {dir fund_if large_if} {
    set step 2.5e-12
    set common {
        port_v {0.005 * cos(2 * $pi * 5.25e9 * $t)}
        port_i {0.00005 * cos(2 * $pi * 5.25e9 * $t)}
        supply_p {0.0144}
        rf_i {0.0025}
        lo_i {0.008}
        if_i {0.0015}
    }
    set gates [dict create]
    foreach phase {lo0 lo90 lo180 lo270} quarter {0 1 2 3} {
        dict set gates $phase "\[gate \$t [expr {$quarter * $::period / 4}] [expr {0.47 * $::period}]\]"
    }
    table [file join $dir conv_small.txt] $step 20e-9 [dict merge {if_diff {0.02 * cos(2 * $pi * 50e6 * $t) + 0.003}} $common $gates]
    file copy -force [file join $::cases conduction_sweep.txt] [file join $dir conduction.txt]
    table [file join $dir conv_fund.txt] $step 20e-9 [list if_diff "$fund_if * cos(2 * \$pi * 50e6 * \$t)" port_v {0.005 * cos(2 * $pi * 2.65e9 * $t)}]
    table [file join $dir conv_large.txt] $step 20e-9 [list if_diff "$large_if * cos(2 * \$pi * 50e6 * \$t)" port_v {0.005 * cos(2 * $pi * 5.25e9 * $t)}]
}

test conv-figures {gain, match, power, rejection and compression from known tables} -body {
    set dir [makeDirectory conv_known $work]
    conv_tables $dir 0.001 0.018
    set output [exec tclsh [file join [file dirname [info script]] .. benches measure measure.tcl] conv $dir]
    foreach line [split $output \n] {
        lassign [split $line =] name value
        set figure([string trim $name]) [string trim $value]
    }
    list [near $figure(gain_db) 12.0412 1e-3] [near $figure(s11_db) -9.5424 1e-3] \
        [near $figure(power_mw) 14.4 1e-6] [near $figure(lo_ma) 8.0 1e-6] \
        [near $figure(rejection_db) 26.0206 1e-3] [near $figure(gain_change_db) -0.9151 1e-3] \
        [near $figure(cin_ff) 0 1e-6] [near $figure(conduction_v) 0.6 5e-4] [near $figure(gap_ps) 11.538 0.05] \
        [near $figure(quadrature_error_deg) 0 1e-3]
} -result {1 1 1 1 1 1 1 1 1 1}

test conv-missing {a missing run fails the bench} -body {
    set dir [makeDirectory conv_missing $work]
    conv_tables $dir 0.001 0.018
    file delete [file join $dir conv_fund.txt]
    exec tclsh [file join [file dirname [info script]] .. benches measure measure.tcl] conv $dir
} -returnCodes error -match glob -result {*no waveform file*}

test rfcore-figures {8 mV at the mix nodes and 40 mV at the IF for a 5 mV port} -body {
    set dir [makeDirectory rfcore_known $work]
    table [file join $dir rfcore.txt] 2.5e-12 20e-9 {
        mix_diff {0.008 * cos(2 * $pi * 50e6 * $t) + 0.002 * cos(2 * $pi * 5.25e9 * $t)}
        if_diff {-0.04 * sin(2 * $pi * 50e6 * $t) + 0.6}
        port_v {0.005 * cos(2 * $pi * 5.25e9 * $t) + 0.02 * cos(2 * $pi * 50e6 * $t)}
    }
    set output [exec tclsh [file join [file dirname [info script]] .. benches measure measure.tcl] rfcore $dir]
    foreach line [split $output \n] {
        lassign [split $line =] name value
        set figure([string trim $name]) [string trim $value]
    }
    list [near $figure(gain_db) 4.0824 1e-3] [near $figure(if_gain_db) 18.0618 1e-3]
} -result {1 1}

test rfcore-missing-column {a table without the mix nodes fails} -body {
    set dir [makeDirectory rfcore_short $work]
    table [file join $dir rfcore.txt] 2.5e-12 20e-9 {
        if_diff {0.04 * cos(2 * $pi * 50e6 * $t)}
        port_v {0.005 * cos(2 * $pi * 5.25e9 * $t)}
    }
    exec tclsh [file join [file dirname [info script]] .. benches measure measure.tcl] rfcore $dir
} -returnCodes error -match glob -result {*mix_diff*}

test iso-figures {a -45 dBm LO and a -52 dBm 2 LO leak, 4 mV offset} -body {
    set dir [makeDirectory iso_known $work]
    set lo_peak [expr {sqrt(2 * 50 * 1e-3 * pow(10, -4.5))}]
    set twice_peak [expr {sqrt(2 * 50 * 1e-3 * pow(10, -5.2))}]
    table [file join $dir iso.txt] 2.5e-12 20e-9 [list \
        port_v "$lo_peak * cos(2 * \$pi * 2.6e9 * \$t) + $twice_peak * sin(2 * \$pi * 5.2e9 * \$t)" \
        if_diff {0.004} \
        tail_p {1.18 + 0.010 * cos(2 * $pi * 5.2e9 * $t)} \
        tail_n {1.18 + 0.006 * cos(2 * $pi * 5.2e9 * $t)}]
    set output [exec tclsh [file join [file dirname [info script]] .. benches measure measure.tcl] iso $dir]
    foreach line [split $output \n] {
        lassign [split $line =] name value
        set figure([string trim $name]) [string trim $value]
    }
    list [near $figure(iso_lo_db) 45 1e-3] [near $figure(iso_2lo_db) 52 1e-3] [near $figure(offset_mv) 4 1e-6] \
        [near $figure(ripple_cm_mv) 8 1e-4] [near $figure(ripple_dm_mv) 4 1e-4]
} -result {1 1 1 1 1}

# two tones of -30 dBm available, IF fundamentals 0.1 V, products 1 mV and 0.5 mV
proc iip3_case {low_product high_product} {
    set time {}
    set source {}
    set out {}
    set a [expr {sqrt(8 * 50 * 1e-3 * 1e-3)}]
    for {set i 0} {$i <= 20000} {incr i} {
        set t [expr {$i * 5e-12}]
        lappend time $t
        lappend source [expr {$a * cos(2 * $::pi * 5.25e9 * $t) + $a * cos(2 * $::pi * 5.26e9 * $t)}]
        lappend out [expr {0.1 * cos(2 * $::pi * 50e6 * $t) + 0.1 * cos(2 * $::pi * 60e6 * $t) \
            + $low_product * cos(2 * $::pi * 40e6 * $t) + $high_product * cos(2 * $::pi * 70e6 * $t)}]
    }
    measure::intercept $time $source $out 5.25e9 5.26e9 2.6e9
}

test iip3-worst-low {the larger product sets the intercept, lower side} -body {
    near [iip3_case 0.001 0.0005] -10.0 1e-3
} -result 1

test iip3-worst-high {the larger product sets the intercept, upper side} -body {
    near [iip3_case 0.0005 0.001] -10.0 1e-3
} -result 1

# four runs of the channel over a 100 ns window, as benches/iip2.sp writes
# them: IF tones of 0.1 V at 50 and 60 MHz, a product at 10 MHz in the
# two-tone run only, a 10 MHz term common to every run, each tone's own 10 MHz
# spread in the runs that carry that tone, residuals at 20 and 90 MHz, and a
# fifth-order product at 30 MHz in the two-tone run
proc iip2_tables {dir product args} {
    set options [dict merge {common 5e-6 spread_low 3e-6 spread_high 7e-6 residual_20 0.0 residual_90 1e-6 fifth 0.0 single 0.1} $args]
    dict with options {}
    set a [expr {sqrt(8 * 50 * 1e-3 * 1e-3)}]
    foreach key {two low high lo} {
        set file($key) [open [file join $dir iip2_$key.txt] w]
        puts $file($key) [expr {$key eq "two" ? "time if_diff source_v" : "time if_diff"}]
    }
    for {set i 0} {$i <= 40000} {incr i} {
        set t [expr {20e-9 + $i * 2.5e-12}]
        set shared [expr {$common * cos(2 * $::pi * 10e6 * $t + 0.3) + 0.002}]
        set low [expr {$spread_low * cos(2 * $::pi * 10e6 * $t + 1.1)}]
        set high [expr {$spread_high * cos(2 * $::pi * 10e6 * $t + 2.0)}]
        set tone_low [expr {0.1 * cos(2 * $::pi * 50e6 * $t)}]
        set tone_high [expr {0.1 * cos(2 * $::pi * 60e6 * $t + 1.0)}]
        set residual [expr {$residual_20 * cos(2 * $::pi * 20e6 * $t + 0.7) + $residual_90 * cos(2 * $::pi * 90e6 * $t)}]
        set source [expr {$a * cos(2 * $::pi * 5.25e9 * $t) + $a * cos(2 * $::pi * 5.26e9 * $t)}]
        set two [expr {$tone_low + $tone_high + $product * sin(2 * $::pi * 10e6 * $t) + $shared + $low + $high + $residual
            + $fifth * cos(2 * $::pi * 30e6 * $t)}]
        puts $file(two) [format "%.10e %.10e %.10e" $t $two $source]
        puts $file(low) [format "%.10e %.10e" $t [expr {$single / 0.1 * $tone_low + $shared + $low}]]
        puts $file(high) [format "%.10e %.10e" $t [expr {$single / 0.1 * $tone_high + $shared + $high}]]
        puts $file(lo) [format "%.10e %.10e" $t $shared]
    }
    foreach key {two low high lo} {
        close $file($key)
    }
}

proc iip2_run {dir} {
    exec tclsh [file join [file dirname [info script]] .. benches measure measure.tcl] iip2 $dir
}

proc iip2_figures {dir} {
    set figures [dict create]
    foreach line [split [iip2_run $dir] \n] {
        lassign [split $line =] name value
        dict set figures [string trim $name] [string trim $value]
    }
    return $figures
}

test iip2-known {a product 60 dB under 0.1 V tones at -30 dBm gives +30 dBm} -body {
    set dir [makeDirectory iip2_known $work]
    iip2_tables $dir 100e-6
    set figures [iip2_figures $dir]
    list [near [dict get $figures iip2_dbm] 30.0 0.01] [near [dict get $figures pin_dbm] -30.0 0.01] \
        [near [dict get $figures product_uv] 100.0 0.01] [near [dict get $figures floor_uv] 1.0 0.001] \
        [near [dict get $figures wanted_high_mv] 100.0 0.01]
} -result {1 1 1 1 1}

test iip2-double-product {twice the product lowers the intercept by 6 dB} -body {
    set dir [makeDirectory iip2_double $work]
    iip2_tables $dir 200e-6
    near [dict get [iip2_figures $dir] iip2_dbm] 23.98 0.01
} -result 1

test iip2-common-term {a term common to every run and each tone's spread cancel} -body {
    set dir [makeDirectory iip2_common $work]
    iip2_tables $dir 20e-6 common 80e-6 spread_low 40e-6 spread_high 25e-6
    near [dict get [iip2_figures $dir] product_uv] 20.0 0.001
} -result 1

test iip2-floor-low {the larger residual sets the floor, at twice the spacing} -body {
    set dir [makeDirectory iip2_floor_low $work]
    iip2_tables $dir 100e-6 residual_20 3e-6 residual_90 2e-6
    near [dict get [iip2_figures $dir] floor_uv] 3.0 0.001
} -result 1

test iip2-floor-high {the larger residual sets the floor, at three times the low output less the high} -body {
    set dir [makeDirectory iip2_floor_high $work]
    iip2_tables $dir 100e-6 residual_20 2e-6 residual_90 3e-6
    near [dict get [iip2_figures $dir] floor_uv] 3.0 0.001
} -result 1

test iip2-fifth-order {a fifth-order product at 30 MHz is not read as the floor} -body {
    set dir [makeDirectory iip2_fifth $work]
    iip2_tables $dir 100e-6 fifth 20e-6
    set figures [iip2_figures $dir]
    list [near [dict get $figures floor_uv] 1.0 0.001] [near [dict get $figures iip2_dbm] 30.0 0.01]
} -result {1 1}

test iip2-floor {a floor only 5 dB under the product refuses the figure} -body {
    set dir [makeDirectory iip2_floor $work]
    iip2_tables $dir 100e-6 residual_90 [expr {100e-6 * pow(10, -5.0 / 20)}]
    set status [catch {iip2_run $dir} output]
    list $status [string match {*leaves 5.00 dB, under the 10 dB needed*} $output] [string match {*iip2_dbm*} $output]
} -result {1 1 0}

test iip2-no-single-tone {a one-tone run without its tone fails} -body {
    set dir [makeDirectory iip2_silent $work]
    iip2_tables $dir 100e-6 single 0.0
    iip2_run $dir
} -returnCodes error -match glob -result {*low-tone run gives*}

test iip2-swapped-tones {one-tone tables swapped fail} -body {
    set dir [makeDirectory iip2_swapped $work]
    iip2_tables $dir 100e-6
    file rename [file join $dir iip2_low.txt] [file join $dir swap.txt]
    file rename [file join $dir iip2_high.txt] [file join $dir iip2_low.txt]
    file rename [file join $dir swap.txt] [file join $dir iip2_high.txt]
    iip2_run $dir
} -returnCodes error -match glob -result {*low-tone run gives*}

test iip2-tone-as-lo {a one-tone table in place of the LO-only run fails} -body {
    set dir [makeDirectory iip2_tone_as_lo $work]
    iip2_tables $dir 100e-6
    file copy -force [file join $dir iip2_low.txt] [file join $dir iip2_lo.txt]
    iip2_run $dir
} -returnCodes error -match glob -result {*LO-only run carries a wanted output*}

test iip2-missing {a missing LO-only table fails} -body {
    set dir [makeDirectory iip2_missing $work]
    iip2_tables $dir 100e-6
    file delete [file join $dir iip2_lo.txt]
    iip2_run $dir
} -returnCodes error -match glob -result {*no waveform file*}

test iip2-garbled {a garbled one-tone table fails} -body {
    set dir [makeDirectory iip2_garbled $work]
    iip2_tables $dir 100e-6
    file copy -force [file join $cases garbled_number.txt] [file join $dir iip2_high.txt]
    iip2_run $dir
} -returnCodes error -match glob -result {*not a number*}

test iip2-short-window {a one-tone run over another window fails} -body {
    set dir [makeDirectory iip2_short $work]
    iip2_tables $dir 100e-6
    set in [open [file join $dir iip2_high.txt]]
    set lines [lrange [split [string trim [read $in]] \n] 0 end-4000]
    close $in
    set out [open [file join $dir iip2_high.txt] w]
    puts $out [join $lines \n]
    close $out
    iip2_run $dir
} -returnCodes error -match glob -result {*window differs*}

test cli-unknown {an unknown bench fails} -body {
    exec tclsh [file join [file dirname [info script]] .. benches measure measure.tcl] nobench $work
} -returnCodes error -match glob -result {*unknown bench*}

cleanupTests

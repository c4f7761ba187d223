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

test conduction-level {the sweep crosses 10 uA at 0.6 V and 20 uA at 0.56 V} -body {
    set path [file join $cases conduction_sweep.txt]
    list [near [measure::conduction_level $path 10e-6] 0.6 5e-4] [near [measure::conduction_level $path 20e-6] 0.56 1e-6]
} -result {1 1}

test conduction-level-missing {a missing sweep fails} -body {
    measure::conduction_level [file join $work no_sweep.txt] 10e-6
} -returnCodes error -match glob -result {no waveform file*}

test conduction-level-garbled {a garbled sweep fails} -body {
    measure::conduction_level [file join $cases conduction_garbled.txt] 10e-6
} -returnCodes error -match glob -result {*not a number*}

test conduction-level-never {a switch that never carries 10 uA fails} -body {
    measure::conduction_level [file join $cases conduction_weak.txt] 10e-6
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

test gap-level-never-crossed {a level under every gate's low fails} -body {
    conduction_case {0.47 0.47 0.47 0.47} {0 0 0 0} -0.1
} -returnCodes error -match glob -result {no commutation*}

test startup-conduction {startup prints the gaps of 48% and 46% gates at the swept level} -body {
    set dir [makeDirectory startup_conduction $work]
    set columns [dict create supply {1.2}]
    foreach phase {lo0 lo90 lo180 lo270} quarter {0 1 2 3} low {0.48 0.46 0.48 0.46} {
        dict set columns $phase "\[gate \$t [expr {$quarter * $period / 4}] [expr {$low * $period}]\]"
    }
    table [file join $dir startup.txt] 2.5e-12 20e-9 $columns
    file copy [file join $cases conduction_sweep.txt] [file join $dir conduction.txt]
    set output [exec tclsh [file join [file dirname [info script]] .. benches measure measure.tcl] startup $dir]
    foreach line [split $output \n] {
        lassign [split $line =] name value
        set figure([string trim $name]) [string trim $value]
    }
    list [near $figure(conduction_v) 0.6 5e-4] [near $figure(gap_lo0_lo180_ps) 7.692 0.05] \
        [near $figure(gap_lo90_lo270_ps) 15.385 0.05] [near $figure(gap_ps) 7.692 0.05] \
        [near $figure(conduction_lo90_pct) 46.0 0.05] [near $figure(conduction_diff_pct) 0 0.05]
} -result {1 1 1 1 1 1}

test startup-no-sweep {startup without the switch sweep fails} -body {
    set dir [makeDirectory startup_no_sweep $work]
    set columns [dict create supply {1.2}]
    foreach phase {lo0 lo90 lo180 lo270} quarter {0 1 2 3} {
        dict set columns $phase "\[gate \$t [expr {$quarter * $period / 4}] [expr {0.47 * $period}]\]"
    }
    table [file join $dir startup.txt] 2.5e-12 20e-9 $columns
    exec tclsh [file join [file dirname [info script]] .. benches measure measure.tcl] startup $dir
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
        [near $figure(cin_ff) 0 1e-6] [near $figure(conduction_v) 0.6 5e-4] [near $figure(gap_ps) 11.538 0.05]
} -result {1 1 1 1 1 1 1 1 1}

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

# two tones of -30 dBm available over a 100 ns window: IF tones of 0.1 V at
# 50 and 60 MHz, a product at 10 MHz, and the one-tone run's own 10 MHz bin
proc iip2_tables {dir product floor {single 0.1}} {
    set a [expr {sqrt(8 * 50 * 1e-3 * 1e-3)}]
    set two [open [file join $dir iip2_two.txt] w]
    set one [open [file join $dir iip2_one.txt] w]
    puts $two "time if_diff source_v"
    puts $one "time if_diff"
    for {set i 0} {$i <= 40000} {incr i} {
        set t [expr {20e-9 + $i * 2.5e-12}]
        set wanted [expr {0.1 * cos(2 * $::pi * 50e6 * $t) + 0.1 * cos(2 * $::pi * 60e6 * $t + 1.0)}]
        set source [expr {$a * cos(2 * $::pi * 5.25e9 * $t) + $a * cos(2 * $::pi * 5.26e9 * $t)}]
        puts $two [format "%.10e %.10e %.10e" $t [expr {$wanted + $product * sin(2 * $::pi * 10e6 * $t) + 0.002}] $source]
        puts $one [format "%.10e %.10e" $t [expr {$single * cos(2 * $::pi * 50e6 * $t) + $floor * cos(2 * $::pi * 10e6 * $t) + 0.002}]]
    }
    close $two
    close $one
}

proc iip2_figures {dir} {
    set output [exec tclsh [file join [file dirname [info script]] .. benches measure measure.tcl] iip2 $dir]
    set figures [dict create]
    foreach line [split $output \n] {
        lassign [split $line =] name value
        dict set figures [string trim $name] [string trim $value]
    }
    return $figures
}

test iip2-known {a product 60 dB under 0.1 V tones at -30 dBm gives +30 dBm} -body {
    set dir [makeDirectory iip2_known $work]
    iip2_tables $dir 100e-6 10e-6
    set figures [iip2_figures $dir]
    list [near [dict get $figures iip2_dbm] 30.0 0.1] [near [dict get $figures pin_dbm] -30.0 0.01] \
        [near [dict get $figures product_uv] 100.0 0.1] [near [dict get $figures floor_uv] 10.0 0.1] \
        [near [dict get $figures wanted_high_mv] 100.0 0.01]
} -result {1 1 1 1 1}

test iip2-double-product {twice the product lowers the intercept by 6 dB} -body {
    set dir [makeDirectory iip2_double $work]
    iip2_tables $dir 200e-6 10e-6
    near [dict get [iip2_figures $dir] iip2_dbm] 23.98 0.1
} -result 1

test iip2-floor {a floor only 5 dB under the product refuses the figure} -body {
    set dir [makeDirectory iip2_floor $work]
    iip2_tables $dir 100e-6 [expr {100e-6 * pow(10, -5.0 / 20)}]
    set status [catch {exec tclsh [file join [file dirname [info script]] .. benches measure measure.tcl] iip2 $dir} output]
    list $status [string match {*leaves 5.00 dB, under the 10 dB needed*} $output] [string match {*iip2_dbm*} $output]
} -result {1 1 0}

test iip2-no-single-tone {a one-tone run without its tone fails} -body {
    set dir [makeDirectory iip2_silent $work]
    iip2_tables $dir 100e-6 1e-6 0.0
    exec tclsh [file join [file dirname [info script]] .. benches measure measure.tcl] iip2 $dir
} -returnCodes error -match glob -result {*one-tone run gives*}

test iip2-missing {a missing one-tone table fails} -body {
    set dir [makeDirectory iip2_missing $work]
    iip2_tables $dir 100e-6 10e-6
    file delete [file join $dir iip2_one.txt]
    exec tclsh [file join [file dirname [info script]] .. benches measure measure.tcl] iip2 $dir
} -returnCodes error -match glob -result {*no waveform file*}

test iip2-garbled {a garbled two-tone table fails} -body {
    set dir [makeDirectory iip2_garbled $work]
    iip2_tables $dir 100e-6 10e-6
    file copy -force [file join $cases garbled_number.txt] [file join $dir iip2_two.txt]
    exec tclsh [file join [file dirname [info script]] .. benches measure measure.tcl] iip2 $dir
} -returnCodes error -match glob -result {*not a number*}

test cli-unknown {an unknown bench fails} -body {
    exec tclsh [file join [file dirname [info script]] .. benches measure measure.tcl] nobench $work
} -returnCodes error -match glob -result {*unknown bench*}

cleanupTests

# Model bench tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches model model.tcl]
set pi [expr {acos(-1.0)}]
set cases [file join [file dirname [info script]] cases]

# one table over a window from 20 ns, columns from formulas of t
proc table {step columns {span 20e-9}} {
    global pi
    set n [expr {round($span / $step)}]
    set table [dict create time {}]
    foreach {name formula} $columns {
        dict set table $name {}
    }
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {20e-9 + $i * $step}]
        dict lappend table time $t
        foreach {name formula} $columns {
            dict lappend table $name [expr $formula]
        }
    }
    return $table
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# front tables: 5 mV at the port, 12.5 mV at the mix nodes, 100 ohm port
proc front_tables {fund_mix large_mix} {
    set small [table 2.5e-12 {
        mix_diff {0.0125 * cos(2 * $pi * 50e6 * $t) + 0.004}
        mix_cm {1.17 + 0.001 * cos(2 * $pi * 5.2e9 * $t)}
        port_v {0.005 * cos(2 * $pi * 5.25e9 * $t) + 0.0002 * cos(2 * $pi * 2.6e9 * $t) + 0.0001 * sin(2 * $pi * 5.2e9 * $t)}
        port_i {0.00005 * cos(2 * $pi * 5.25e9 * $t)}
    }]
    set fund [table 2.5e-12 [list mix_diff "$fund_mix * cos(2 * \$pi * 50e6 * \$t)" \
                                  port_v {0.005 * cos(2 * $pi * 2.65e9 * $t)}]]
    set large [table 2.5e-12 [list mix_diff "$large_mix * cos(2 * \$pi * 50e6 * \$t)" \
                                   port_v {0.04 * cos(2 * $pi * 5.25e9 * $t)}]]
    list $small $fund $large [translated_tones 2.0 0.02 4.0 0.7]
}

# two tones of peak a at 5.25 and 5.26 GHz through a gain g, a converting
# block that shifts its IF by theta, with a cubic k3 ahead of it
proc translated_tones {g a k3 theta} {
    set product [expr {-0.75 * $k3 * $g * $a * $a * $a}]
    table 5e-12 [list \
        port_v "$a * cos(2 * \$pi * 5.25e9 * \$t + 0.3) + $a * cos(2 * \$pi * 5.26e9 * \$t - 1.1)" \
        mix_diff "$g * $a * (cos(2 * \$pi * 50e6 * \$t + 0.3 - $theta) + cos(2 * \$pi * 60e6 * \$t - 1.1 - $theta)) \
                  + $product * (cos(2 * \$pi * 40e6 * \$t + 1.7 - $theta) + cos(2 * \$pi * 70e6 * \$t - 2.5 - $theta))"] 100e-9
}

test front-known {gain, rejection, compression, match, leakage and offset from known tables} -body {
    set front [model::front_figures {*}[front_tables 0.0005 0.09]]
    list [near [dict get $front front_gain_db] 7.9588 1e-3] \
        [near [dict get $front front_fund_db] -20.0 1e-3] \
        [near [dict get $front front_change_db] -0.9151 1e-3] \
        [near [dict get $front front_large_v] 0.04 1e-9] \
        [near [dict get $front zin_re_ohm] 100.0 1e-6] \
        [near [dict get $front leak_lo_v] 0.0002 1e-9] \
        [near [dict get $front leak_2lo_v] 0.0001 1e-9] \
        [near [dict get $front mix_offset_v] 0.004 1e-9] \
        [near [dict get $front mix_cm_v] 1.17 1e-9] \
        [near [dict get $front mix_large_v] 0.09 1e-9] \
        [near [dict get $front front_iip3_v] [expr {sqrt(4.0 / (3.0 * 4.0))}] 1e-4] \
        [near [dict get $front mix_tone_v] 0.04 1e-6] \
        [near [dict get $front front_tone_v] 0.02 1e-9]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1}

test front-expansion {a larger gain at -22 dBm gives a positive change} -body {
    set front [model::front_figures {*}[front_tables 0.0005 0.11]]
    near [dict get $front front_change_db] 0.8279 1e-3
} -result 1

test front-missing-column {a table without the port current fails} -body {
    lassign [front_tables 0.0005 0.09] small fund large two_tone
    model::front_figures [dict remove $small port_i] $fund $large $two_tone
} -returnCodes error -match glob -result {*port_i*}

# IF amplifier: gain 4 (12.04 dB) with a pole at 200 MHz, 60 mV output offset
proc ifamp_tables {large_gain} {
    set ac [dict create frequency {} gain_re {} gain_im {}]
    for {set i 0} {$i <= 160} {incr i} {
        set f [expr {1e6 * pow(10, $i / 40.0)}]
        set x [expr {$f / 200e6}]
        dict lappend ac frequency $f
        dict lappend ac gain_re [expr {4.0 / (1 + $x * $x)}]
        dict lappend ac gain_im [expr {-4.0 * $x / (1 + $x * $x)}]
    }
    set small [table 1e-11 {
        in_diff {0.01 * cos(2 * $pi * 50e6 * $t)}
        if_diff {0.04 * cos(2 * $pi * 50e6 * $t) + 0.06}
    }]
    set large [table 1e-11 [list in_diff {0.1 * cos(2 * $pi * 50e6 * $t)} \
                                 if_diff "0.1 * $large_gain * cos(2 * \$pi * 50e6 * \$t)"]]
    list $ac $small $large [cubic_tones 4.0 0.005 -2.0]
}

# two tones of peak a at 50 and 60 MHz through y = g (x - k3 x^3)
proc cubic_tones {g a k3} {
    table 5e-11 [list in_diff "$a * cos(2 * \$pi * 50e6 * \$t) + $a * cos(2 * \$pi * 60e6 * \$t)" \
                      if_diff "$g * (($a * cos(2 * \$pi * 50e6 * \$t) + $a * cos(2 * \$pi * 60e6 * \$t)) \
                               - $k3 * pow($a * cos(2 * \$pi * 50e6 * \$t) + $a * cos(2 * \$pi * 60e6 * \$t), 3))"] 100e-9
}

test ifamp-known {gain, pole, compression and offset of a known amplifier} -body {
    set ifamp [model::ifamp_figures {*}[ifamp_tables 3.6]]
    list [near [dict get $ifamp ifamp_gain_db] 12.0412 1e-3] \
        [near [dict get $ifamp ifamp_pole_hz] 200e6 1e6] \
        [near [dict get $ifamp ifamp_dc_gain] 4.0 1e-3] \
        [near [dict get $ifamp ifamp_change_db] -0.9151 1e-3] \
        [near [dict get $ifamp ifamp_large_v] 0.1 1e-9] \
        [near [dict get $ifamp ifamp_offset_v] 0.06 1e-9] \
        [near [dict get $ifamp ifamp_iip3_v] [expr {-sqrt(4.0 / (3.0 * 2.0))}] 1e-3] \
        [near [dict get $ifamp ifamp_tone_v] 0.005 1e-9]
} -result {1 1 1 1 1 1 1 1}

test ifamp-no-pole {a response that does not fall by ten times the IF fails} -body {
    lassign [ifamp_tables 3.6] ac small large two_tone
    dict set ac gain_re [lmap x [dict get $ac gain_re] {expr {4.0}}]
    dict set ac gain_im [lmap x [dict get $ac gain_im] {expr {0.0}}]
    model::ifamp_figures $ac $small $large $two_tone
} -returnCodes error -match glob -result {*no roll-off*}

test response-outside {a frequency outside the sweep fails} -body {
    model::at {1e6 1e7 1e8} {1.0 0.9 0.5} 2e8
} -returnCodes error -match glob -result {*outside the sweep*}

test response-between {a value between points is interpolated in log frequency} -body {
    near [model::at {1e6 1e7 1e8} {1.0 0.9 0.5} [expr {sqrt(1e7 * 1e8)}]] 0.7 1e-12
} -result 1

# gains in dB of a band-pass of known centre and Q at the band edges and centre
proc band_gains {centre q} {
    lmap f {5.15e9 5.25e9 5.35e9} {
        set x [expr {$q * ($f / $centre - $centre / $f)}]
        list $f [expr {11.0 - 10.0 * log10(1 + $x * $x)}]
    }
}

test band-above {a band-pass centred above the band} -body {
    set band [model::band_figures {*}[band_gains 5.37e9 3.0]]
    list [near [dict get $band tank_hz] 5.37e9 1e6] [near [dict get $band tank_q] 3.0 1e-3]
} -result {1 1}

test band-below {a narrower band-pass centred below the band} -body {
    set band [model::band_figures {*}[band_gains 5.12e9 6.0]]
    list [near [dict get $band tank_hz] 5.12e9 1e6] [near [dict get $band tank_q] 6.0 1e-3]
} -result {1 1}

test band-dip {gains that dip at the centre fit no band-pass} -body {
    model::band_figures {5.15e9 12.0} {5.25e9 11.5} {5.35e9 12.0}
} -returnCodes error -match glob -result {no band-pass*}

test intercept-compressing {a compressing cubic gives a positive intercept} -body {
    set table [cubic_tones 2.0 0.005 3.0]
    set time [dict get $table time]
    near [model::intercept $time [dict get $table in_diff] [dict get $table if_diff] 50e6 60e6 50e6 60e6] \
        [expr {sqrt(4.0 / 9.0)}] 1e-3
} -result 1

test intercept-converting {a converting block with a phase shift keeps the sign} -body {
    set table [translated_tones 3.0 0.01 -6.0 2.2]
    near [model::intercept [dict get $table time] [dict get $table port_v] [dict get $table mix_diff] \
              5.25e9 5.26e9 50e6 60e6] [expr {-sqrt(4.0 / 18.0)}] 1e-4
} -result 1

# a larger product on one side only, in both orders
proc lopsided {extra_hz} {
    set table [cubic_tones 2.0 0.005 1.0]
    set time [dict get $table time]
    set output [lmap t $time y [dict get $table if_diff] {expr {$y - 2.0 * 0.75 * 1.0 * 0.005 ** 3 * cos(2 * $::pi * $extra_hz * $t)}}]
    model::intercept $time [dict get $table in_diff] $output 50e6 60e6 50e6 60e6
}

test intercept-worst-lower {the larger product sets the intercept, lower side} -body {
    near [lopsided 40e6] [expr {sqrt(4.0 / 6.0)}] 1e-3
} -result 1

test intercept-worst-upper {the larger product sets the intercept, upper side} -body {
    near [lopsided 70e6] [expr {sqrt(4.0 / 6.0)}] 1e-3
} -result 1

test intercept-none {a linear block has no intercept} -body {
    set table [cubic_tones 2.0 0.005 0.0]
    model::intercept [dict get $table time] [dict get $table in_diff] [dict get $table if_diff] 50e6 60e6 50e6 60e6
} -returnCodes error -match glob -result {*no third-order product*}

test offset-composition {the core's offset through the IF amplifier's DC gain, plus its own} -body {
    set front [model::front_figures {*}[front_tables 0.0005 0.09]]
    set ifamp [model::ifamp_figures {*}[ifamp_tables 3.6]]
    set values [model::parameters $front $ifamp {tank_hz 5.3e9 tank_q 2.0}]
    list [near [dict get $values OFFSET_V] [expr {0.004 * 4.0 + 0.06}] 1e-6] \
        [near [dict get $values FRONT_GAIN_DB] 7.9588 1e-3] \
        [near [dict get $values IFAMP_GAIN_DB] 12.0412 1e-3]
} -result {1 1 1}

proc parameter_values {} {
    set values {}
    foreach name $::model::parameters {
        dict set values $name 1.0
    }
    return $values
}

test parameter-file {every parameter is written once, the last without a comma} -body {
    set text [model::parameter_file tt [parameter_values] 50.0 -3.0]
    list [llength [regexp -all -inline {\.[A-Z0-9_]+\(} $text]] \
        [regexp {\.OFFSET_V\(1\)\n$} $text] [regexp {FIGLO_ZIN_IM_OHM -3\n} $text]
} -result {14 1 1}

test parameter-missing {a missing parameter fails} -body {
    model::parameter_file tt [dict remove [parameter_values] TANK_Q] 50.0 0.0
} -returnCodes error -match glob -result {*TANK_Q has no value*}

test parameter-nan {a NaN parameter fails} -body {
    model::parameter_file tt [dict replace [parameter_values] OFFSET_V NaN] 50.0 0.0
} -returnCodes error -match glob -result {*OFFSET_V*}

test testbench-known {figures of a passing testbench are read} -body {
    set figures [model::testbench_figures [join {
        "gain_db = 14.0" "rejection_db = 30.0" "gain_change_db = -0.2" "iso_lo_db = 50.0"
        "iso_2lo_db = 60.5" "offset_mv = 2.0" "iip3_dbm = -6.0" "figlo_tb: PASS"} \n]]
    list [dict get $figures gain_db] [dict get $figures gain_change_db]
} -result {14.0 -0.2}

test testbench-fail {a testbench without its PASS line fails} -body {
    model::testbench_figures "gain_db = 14.0\nfiglo_tb: FAIL gain"
} -returnCodes error -match glob -result {*did not pass*}

test testbench-missing {a missing figure fails} -body {
    model::testbench_figures "gain_db = 14.0\nfiglo_tb: PASS"
} -returnCodes error -match glob -result {*printed no rejection_db*}

test testbench-garbled {a garbled figure fails} -body {
    model::testbench_figures "gain_db = nan\nfiglo_tb: PASS"
} -returnCodes error -match glob -result {*gain_db = nan*}

test environment {the bench refuses to run without signoff's settings} -body {
    exec env -u SIGNOFF_DIR -u SIGNOFF_HEADER tclsh [file join [file dirname [info script]] .. benches model model.tcl]
} -returnCodes error -match glob -result {*is not set*}

cleanupTests

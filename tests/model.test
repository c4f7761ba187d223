# Real-number model tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass error}

set here [file dirname [file normalize [info script]]]
set model [file join $here .. model]
set cases [file join $here cases]
set pi [expr {acos(-1.0)}]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc db20 {ratio} {
    expr {20.0 * log10($ratio)}
}

# read the parameter list and input impedance of a case file
proc parameters {case} {
    set text [read [set file [open [file join $::cases $case]]]]
    close $file
    set result {}
    foreach {- name value} [regexp -all -inline {\.([A-Z0-9_]+)\(([^)]*)\)} $text] {
        # evaluate a written quotient such as the infinite intercept 1.0 / 0.0
        if {![string is double -strict $value]} {
            set value [expr $value]
        }
        dict set result $name $value
    }
    foreach {- name value} [regexp -all -inline {`define FIGLO_(ZIN_\w+)_OHM\s+(\S+)} $text] {
        dict set result $name $value
    }
    return $result
}

# compile the model and testbench in a folder of their own, once per case
proc build {case} {
    global model cases built
    if {[info exists built($case)]} {
        return $built($case)
    }
    set dir [makeDirectory [file rootname $case]]
    if {$case ne "none"} {
        file copy -force [file join $cases $case] [file join $dir figlo_params.svh]
    }
    puts "compiling with $case"
    exec iverilog -g2012 -I $dir -o [file join $dir figlo.vvp] \
        [file join $model figlo.sv] [file join $model figlo_tb.sv] 2>@1
    set built($case) $dir
}

# run the testbench once per folder and arguments, returning the exit status and the output
proc simulate {dir args} {
    global runs
    if {[info exists runs([list $dir {*}$args])]} {
        return $runs([list $dir {*}$args])
    }
    puts "running vvp $args in [file tail $dir]"
    set status [catch {exec vvp [file join $dir figlo.vvp] {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code -1
        lassign [dict get $options -errorcode] kind pid child
        if {$kind eq "CHILDSTATUS"} {
            set code $child
        }
    }
    set runs([list $dir {*}$args]) [list $code $output]
}

proc figures {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# a pass needs both the last line and a zero exit
proc passed {run} {
    lassign $run code output
    expr {$code == 0 && [lindex [split [string trim $output] \n] end] eq "figlo_tb: PASS"}
}

# port peak voltage for an available power from the 50 ohm source
proc port_v {p dbm} {
    set open [expr {sqrt(8.0 * 50.0 * 1e-3 * pow(10.0, $dbm / 10.0))}]
    expr {$open * hypot([dict get $p ZIN_RE], [dict get $p ZIN_IM]) / hypot([dict get $p ZIN_RE] + 50.0, [dict get $p ZIN_IM])}
}

proc available_dbm {p port} {
    set open [expr {$port * hypot([dict get $p ZIN_RE] + 50.0, [dict get $p ZIN_IM]) / hypot([dict get $p ZIN_RE], [dict get $p ZIN_IM])}]
    expr {10.0 * log10($open * $open / 400.0 / 1e-3)}
}

# tank band-pass normalised at RF_HZ
proc tank {p f} {
    expr {[band_pass $p $f] / [band_pass $p [dict get $p RF_HZ]]}
}

# Evaluate the band-pass where the bilinear map of the model puts f, because
# at a 5 ps step the warp moves 5.35 GHz by 0.7 MHz, which is 0.008 dB here.
proc band_pass {p f} {
    set step [expr {[dict exists $p STEP_PS] ? [dict get $p STEP_PS] * 1e-12 : 1e-12}]
    set centre [expr {2.0 * $::pi * [dict get $p TANK_HZ]}]
    set width [expr {$centre / [dict get $p TANK_Q]}]
    set w [expr {$centre / tan($centre * $step / 2.0) * tan($::pi * $f * $step)}]
    expr {$width * $w / hypot($centre * $centre - $w * $w, $width * $w)}
}

# IF pole normalised at IF_HZ
proc pole {p f} {
    set pole [dict get $p IFAMP_POLE_HZ]
    expr {hypot(1.0, [dict get $p IF_HZ] / $pole) / hypot(1.0, $f / $pole)}
}

# k3 of one block from its intercept, negative for an expanding third order
proc third {iip3} {
    expr {($iip3 < 0.0 ? -4.0 : 4.0) / (3.0 * $iip3 * $iip3)}
}

# k3 of each block: front, then IF amplifier
proc blocks {p} {
    list [third [dict get $p FRONT_IIP3_V]] [third [dict get $p IFAMP_IIP3_V]]
}

# K3 of the cascade at the RF port
proc cascade {p} {
    lassign [blocks $p] k3_front k3_ifamp
    expr {$k3_front + pow(10.0, [dict get $p FRONT_GAIN_DB] / 10.0) * $k3_ifamp}
}

# fundamental gain of u = b - k3 b^3 at a tone of peak a beside a tone of peak other
proc tone_gain {k3 a {other 0.0}} {
    expr {1.0 - $k3 * (0.75 * $a * $a + 1.5 * $other * $other)}
}

# third-order product of the same at 2 f_a - f_other
proc third_product {k3 a other} {
    expr {0.75 * $k3 * $a * $a * $other}
}

# figures of the default run worked out from the equations, compression included
proc expected {p} {
    set k3 [cascade $p]
    set front [dict get $p FRONT_GAIN_DB]
    set gain [expr {$front + [dict get $p IFAMP_GAIN_DB]}]
    set small [port_v $p -40.0]
    set large [port_v $p -22.0]
    set fund [tank $p [dict get $p FUND_HZ]]
    set squeeze_small [tone_gain $k3 $small]
    set squeeze_fund [tone_gain $k3 [expr {$small * $fund}]]
    set squeeze_large [tone_gain $k3 $large]
    dict set result gain_db [expr {$gain + [db20 $squeeze_small]}]
    dict set result rejection_db [expr {$front - [dict get $p FRONT_FUND_DB] + [db20 [expr {$squeeze_small / $squeeze_fund}]]}]
    dict set result gain_change_db [db20 [expr {$squeeze_large / $squeeze_small}]]
    dict set result iso_lo_db [expr {-10.0 * log10(pow([dict get $p LEAK_LO_V], 2) / 100.0 / 1e-3)}]
    dict set result iso_2lo_db [expr {-10.0 * log10(pow([dict get $p LEAK_2LO_V], 2) / 100.0 / 1e-3)}]
    dict set result offset_mv [expr {[dict get $p OFFSET_V] * 1e3}]

    # two tones 10 MHz apart, through the polynomial and the IF pole
    set if_hz [dict get $p IF_HZ]
    set a [port_v $p -30.0]
    set b [expr {$a * [tank $p [expr {[dict get $p RF_HZ] + 10e6}]]}]
    set low [expr {$a * [tone_gain $k3 $a $b] * [pole $p $if_hz]}]
    set high [expr {$b * [tone_gain $k3 $b $a] * [pole $p [expr {$if_hz + 10e6}]]}]
    set below [expr {abs([third_product $k3 $a $b]) * [pole $p [expr {$if_hz - 10e6}]]}]
    set above [expr {abs([third_product $k3 $b $a]) * [pole $p [expr {$if_hz + 20e6}]]}]
    dict set result iip3_dbm [expr {-30.0 + 0.5 * [db20 [expr {0.5 * ($low + $high) / max($below, $above)}]]}]
    dict set result model_intercept_dbm [available_dbm $p [expr {sqrt(4.0 / (3.0 * abs($k3)))}]]
    return $result
}

# compare every printed figure with its expected value
proc compare {printed wanted tolerances} {
    set misses {}
    foreach {name tolerance} $tolerances {
        if {![dict exists $printed $name] || ![string is double -strict [dict get $printed $name]]
                || ![near [dict get $printed $name] [dict get $wanted $name] $tolerance]} {
            lappend misses [list $name [expr {[dict exists $printed $name] ? [dict get $printed $name] : "missing"}] [format %.4f [dict get $wanted $name]]]
        }
    }
    return $misses
}

set tight {
    gain_db 0.001 rejection_db 0.001 gain_change_db 0.001 iso_lo_db 0.0002 iso_2lo_db 0.0002
    offset_mv 0.0002 iip3_dbm 0.005 model_intercept_dbm 0.0002
}

test known-answer {round numbers give 14 dB, 30 dB, 50.0 and 60.5 dB, 2 mV and -0.31 dB at the default step} -body {
    set p [parameters model_known.svh]
    set run [simulate [build model_known.svh]]
    set printed [figures [lindex $run 1]]
    set wanted [expected $p]
    list [passed $run] [near [dict get $wanted gain_db] 14.0 0.01] [near [dict get $wanted rejection_db] 30.0 0.01] \
        [near [dict get $wanted iso_lo_db] 50.0 1e-9] [near [dict get $wanted iso_2lo_db] 60.46 0.01] \
        [near [dict get $wanted gain_change_db] -0.308 0.001] [compare $printed $wanted $::tight]
} -result {1 1 1 1 1 1 {}}

test coarse-step {the same case at a 5 ps step gives the same figures} -body {
    set run [simulate [build model_coarse.svh]]
    list [passed $run] [compare [figures [lindex $run 1]] [expected [parameters model_coarse.svh]] $::tight]
} -result {1 {}}

test swapped-order {the other order of each pair: gains, leakages, offset sign, impedance} -body {
    set p [parameters model_swapped.svh]
    set run [simulate [build model_swapped.svh]]
    set printed [figures [lindex $run 1]]
    list [passed $run] [near [dict get $printed rejection_db] 22.0 0.01] [near [dict get $printed iso_lo_db] 60.46 0.01] \
        [near [dict get $printed iso_2lo_db] 50.0 0.001] [near [dict get $printed offset_mv] -1.5 0.001] \
        [compare $printed [expected $p] $::tight]
} -result {1 1 1 1 1 {}}

test compression-negative {a front that compresses gives a negative gain change} -body {
    set printed [figures [lindex [simulate [build model_known.svh]] 1]]
    expr {[dict get $printed gain_change_db] < -0.3}
} -result 1

test compression-positive {a front that expands slightly gives a positive gain change} -body {
    set p [parameters model_swapped.svh]
    set printed [figures [lindex [simulate [build model_swapped.svh]] 1]]
    list [expr {[dict get $printed gain_change_db] > 0.03}] \
        [near [dict get $printed gain_change_db] [dict get [expected $p] gain_change_db] 0.001]
} -result {1 1}

test band-pass {a tone at 5.35 GHz with the LO tracking loses |Hn(5.35 GHz)| against 5.25 GHz} -body {
    set p [parameters model_swapped.svh]
    set dir [build model_swapped.svh]
    set centre [simulate $dir +rf_hz=5.25e9 +lo_hz=2.6e9 +dbm=-40]
    set edge [simulate $dir +rf_hz=5.35e9 +lo_hz=2.65e9 +dbm=-40]
    set loss [expr {[dict get [figures [lindex $edge 1]] gain_db] - [dict get [figures [lindex $centre 1]] gain_db]}]
    list [passed $centre] [passed $edge] [near $loss [db20 [tank $p 5.35e9]] 0.002] [expr {$loss < -1.0}] \
        [near [dict get [figures [lindex $centre 1]] port_v] [port_v $p -40.0] 1e-9]
} -result {1 1 1 1 1}

test if-pole {an IF at 10 MHz gains |L(10 MHz)| / |L(50 MHz)| over an IF at 50 MHz} -body {
    set p [parameters model_swapped.svh]
    set dir [build model_swapped.svh]
    set fifty [simulate $dir +rf_hz=5.25e9 +lo_hz=2.6e9 +dbm=-40]
    set ten [simulate $dir +rf_hz=5.25e9 +lo_hz=2.62e9 +dbm=-40 +if_hz=10e6]
    set rise [expr {[dict get [figures [lindex $ten 1]] gain_db] - [dict get [figures [lindex $fifty 1]] gain_db]}]
    list [passed $fifty] [passed $ten] [near $rise [db20 [pole $p 10e6]] 0.002] [expr {$rise > 0.5}]
} -result {1 1 1 1}

proc polynomial {k3 x} {
    expr {$x - $k3 * pow($x, 3)}
}

proc slope {k3 x} {
    expr {1.0 - 3.0 * $k3 * $x * $x}
}

# first b above zero where u(b) stops rising, found by a scan and bisection
# rather than the closed form of the model; none below limit gives limit
proc turning_point {k3 limit} {
    set steps 10000
    set below 0.0
    for {set i 1} {$i <= $steps} {incr i} {
        set above [expr {$limit * $i / $steps}]
        if {[slope $k3 $above] <= 0.0} {
            for {set j 0} {$j < 60} {incr j} {
                set middle [expr {0.5 * ($below + $above)}]
                if {[slope $k3 $middle] > 0.0} {
                    set below $middle
                } else {
                    set above $middle
                }
            }
            return [expr {0.5 * ($below + $above)}]
        }
        set below $above
    }
    return $limit
}

# fundamental of the clamped polynomial for a cosine of peak amplitude, by the midpoint rule
proc clamped_fundamental {k3 amplitude} {
    set x_max [turning_point $k3 $amplitude]
    set u_max [polynomial $k3 $x_max]
    set sum 0.0
    set n 20000
    for {set i 0} {$i < $n} {incr i} {
        set phase [expr {2.0 * $::pi * ($i + 0.5) / $n}]
        set x [expr {$amplitude * cos($phase)}]
        if {abs($x) >= $x_max} {
            set u [expr {$x > 0 ? $u_max : -$u_max}]
        } else {
            set u [polynomial $k3 $x]
        }
        set sum [expr {$sum + $u * cos($phase)}]
    }
    expr {2.0 * $sum / $n}
}

# gain of a point run and the gain that the clamped polynomial predicts
proc clamp_gains {case dbm} {
    set p [parameters $case]
    set run [simulate [build $case] +rf_hz=5.25e9 +lo_hz=2.6e9 +dbm=$dbm]
    set amplitude [port_v $p $dbm]
    set k3 [cascade $p]
    set gain [expr {[dict get $p FRONT_GAIN_DB] + [dict get $p IFAMP_GAIN_DB]}]
    list [passed $run] [dict get [figures [lindex $run 1]] gain_db] \
        [expr {$gain + [db20 [expr {[clamped_fundamental $k3 $amplitude] / $amplitude}]]}] \
        [turning_point $k3 $amplitude] $amplitude
}

test clamp {a +10 dBm tone gives the fundamental of the clamped cubic} -body {
    lassign [clamp_gains model_coarse.svh 10] passed gain wanted x_max amplitude
    list $passed [near $gain $wanted 0.002] [expr {$wanted < 0.0}] [expr {$x_max < 0.1 * $amplitude}]
} -result {1 1 1 1}

test no-clamp-expanding {an expanding cascade is not clamped and its gain rises} -body {
    set k3 [cascade [parameters model_swapped.svh]]
    lassign [clamp_gains model_swapped.svh -10] passed gain wanted x_max amplitude
    list $passed [expr {$k3 < 0.0}] [near $gain $wanted 0.002] [near $x_max $amplitude 1e-12] \
        [expr {$gain > [dict get [parameters model_swapped.svh] FRONT_GAIN_DB] + 8.0 + 0.5}]
} -result {1 1 1 1 1}

# cos(m t1 + n t2) term of (a cos t1 + other cos t2)^power on a 16 by 16
# grid, which holds every term up to the fifth power without aliasing
proc term {power a other m n} {
    set size 16
    set sum 0.0
    for {set i 0} {$i < $size} {incr i} {
        set first [expr {2.0 * $::pi * $i / $size}]
        for {set j 0} {$j < $size} {incr j} {
            set second [expr {2.0 * $::pi * $j / $size}]
            set value [expr {pow($a * cos($first) + $other * cos($second), $power)}]
            set sum [expr {$sum + $value * cos($m * $first + $n * $second)}]
        }
    }
    expr {2.0 * $sum / ($size * $size)}
}

test tone-terms {one tone and two equal tones give 3/4, 9/4 and 3/4} -body {
    lmap {power other m n} {3 0.0 1 0 3 1.0 1 0 3 1.0 2 -1} {
        format %.6f [term $power 1.0 $other $m $n]
    }
} -result {0.750000 2.250000 0.750000}

test unequal-terms {the fundamental and product formulas match the expansion for unequal tones in both orders} -body {
    set misses {}
    foreach {a other} {0.8 0.3 0.3 0.8 0.5 0.0} {
        foreach k3 {1.0 -2.0} {
            set gain [expr {($a - $k3 * [term 3 $a $other 1 0]) / $a}]
            set product [expr {$k3 * [term 3 $a $other 2 -1]}]
            if {![near [tone_gain $k3 $a $other] $gain 1e-12] || ![near [third_product $k3 $a $other] $product 1e-12]} {
                lappend misses [list $a $other $k3]
            }
        }
    }
    return $misses
} -result {}

# K3 fitted near zero to the front's cubic followed by the IF amplifier's
proc composed {p} {
    lassign [blocks $p] k3_front k3_ifamp
    set g [expr {pow(10.0, [dict get $p FRONT_GAIN_DB] / 20.0)}]
    set x 1e-4
    set y [expr {$g * [polynomial $k3_front $x]}]
    set u [expr {[polynomial $k3_ifamp $y] / $g}]
    expr {($x - $u) / pow($x, 3)}
}

test cascade-expansion {K3 of the cascade matches the composed cubics in both orders of intercept} -body {
    lmap case {model_front_limits.svh model_ifamp_limits.svh model_known.svh model_swapped.svh} {
        set p [parameters $case]
        near [composed $p] [cascade $p] [expr {1e-4 * abs([cascade $p])}]
    }
} -result {1 1 1 1}

test ifamp-only {with a linear front K3 is G^2 k3 of the IF amplifier, whose intercept the front's gain lowers at the port} -body {
    set p [parameters model_ifamp_only.svh]
    set run [simulate [build model_ifamp_only.svh]]
    set printed [figures [lindex $run 1]]
    lassign [blocks $p] k3_front k3_ifamp
    set k3 [cascade $p]
    set g2 [expr {pow(10.0, 0.8)}]
    list [passed $run] [expr {$k3_front == 0.0}] \
        [near $k3 [expr {$g2 * $k3_ifamp}] [expr {1e-12 * $k3}]] \
        [near [dict get $printed model_intercept_dbm] -4.021 0.001] [compare $printed [expected $p] $::tight]
} -result {1 1 1 1 {}}

test bench-sized {figures of the size that the block runs give at tt print what the equations give} -body {
    set p [parameters model_joint.svh]
    set run [simulate [build model_joint.svh]]
    list [passed $run] [compare [figures [lindex $run 1]] [expected $p] $::tight]
} -result {1 {}}

test expanding {a negative front intercept gives a negative k3, a rising gain and the intercept's magnitude} -body {
    set p [parameters model_expanding.svh]
    set run [simulate [build model_expanding.svh]]
    set printed [figures [lindex $run 1]]
    set k3 [cascade $p]
    list [passed $run] [near $k3 [expr {-4.0 / (3.0 * 0.04)}] 1e-9] [expr {[dict get $printed gain_change_db] > 0.1}] \
        [near [dict get $printed model_intercept_dbm] -3.979 0.001] [compare $printed [expected $p] $::tight]
} -result {1 1 1 1 {}}

# figures of a case whose intercepts at the port combine to 1 / hypot(10, 10 / 3) V
proc limits {case} {
    set p [parameters $case]
    set run [simulate [build $case]]
    set printed [figures [lindex $run 1]]
    list [passed $run] [near [available_dbm $p [expr {1.0 / hypot(10.0, 10.0 / 3.0)}]] -10.458 0.001] \
        [near [dict get $printed model_intercept_dbm] -10.458 0.001] [compare $printed [expected $p] $::tight] \
        [dict get $printed gain_change_db]
}

test front-limits {a front intercept of 0.1 V under an IF amplifier's of 0.3 V at the port} -body {
    lassign [limits model_front_limits.svh] passed known intercept misses change
    list $passed $known $intercept $misses [expr {$change < -0.3}]
} -result {1 1 1 {} 1}

test ifamp-limits {the same intercepts the other way round give the same K3 and gain change} -body {
    lassign [limits model_ifamp_limits.svh] passed known intercept misses change
    lassign [limits model_front_limits.svh] - - - - other
    list $passed $known $intercept $misses [near $change $other 0.002]
} -result {1 1 1 {} 1}

test linear {two linear blocks pass with no gain change and say that the intercept goes unchecked} -body {
    set p [parameters model_linear.svh]
    set run [simulate [build model_linear.svh]]
    set printed [figures [lindex $run 1]]
    list [passed $run] [format %.1f [cascade $p]] [string match "*linear model, iip3_dbm not checked*" [lindex $run 1]] \
        [near [dict get $printed gain_change_db] 0.0 1e-4] [expr {[dict get $printed model_intercept_dbm] == Inf}]
} -result {1 0.0 1 1 1}

test nan-parameter {a NaN leakage fails with a non-zero exit} -body {
    lassign [simulate [build model_nan.svh]] code output
    list [passed [list $code $output]] [expr {$code != 0}] [string match "*not finite*" $output] \
        [string match "*figlo_tb: FAIL*" $output]
} -result {0 1 1 1}

test missing-parameter {a parameter list without TANK_Q does not compile} -body {
    build model_missing.svh
} -returnCodes error -match glob -result {*Missing value for parameter `TANK_Q`*}

test missing-intercept {a parameter list without FRONT_IIP3_V does not compile} -body {
    build model_missing_iip3.svh
} -returnCodes error -match glob -result {*Missing value for parameter `FRONT_IIP3_V`*}

test garbled-parameter {a garbled number does not compile} -body {
    build model_garbled.svh
} -returnCodes error -match glob -result {*syntax error*}

test missing-file {no parameter file does not compile} -body {
    build none
} -returnCodes error -match glob -result {*figlo_params.svh not found*}

test zero-step {a zero time step stops the run at time 0} -body {
    lassign [simulate [build model_zero_step.svh]] code output
    list [passed [list $code $output]] [expr {$code != 0}] [string match "*STEP_PS = 0 is not a positive time step*" $output]
} -result {0 1 1}

test zero-intercept {an IF amplifier intercept of zero stops the run at time 0} -body {
    lassign [simulate [build model_zero_iip3.svh]] code output
    list [passed [list $code $output]] [expr {$code != 0}] [string match "*IFAMP_IIP3_V = 0 is not an intercept*" $output]
} -result {0 1 1}

test garbled-plusarg {a point run with a garbled power fails} -body {
    lassign [simulate [build model_coarse.svh] +rf_hz=5.25e9 +lo_hz=2.6e9 +dbm=-4o] code output
    list [passed [list $code $output]] [expr {$code != 0}] [string match "*dbm = -4o is not a number*" $output]
} -result {0 1 1}

test missing-plusarg {a point run without its LO fails} -body {
    lassign [simulate [build model_coarse.svh] +rf_hz=5.25e9 +dbm=-40] code output
    list [passed [list $code $output]] [expr {$code != 0}] [string match "*lo_hz is missing*" $output]
} -result {0 1 1}

test partial-period {a point run whose window holds no whole number of RF periods fails} -body {
    lassign [simulate [build model_coarse.svh] +rf_hz=5.2533e9 +lo_hz=2.6e9 +dbm=-40 +if_hz=50e6] code output
    list [passed [list $code $output]] [expr {$code != 0}] [string match "*periods of the RF*" $output]
} -result {0 1 1}

cleanupTests

# FIGLO model bench

source [file join [file dirname [info script]] .. measure measure.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable here [file normalize [file dirname [info script]]]
    variable lo 2.6e9
    variable rf 5.25e9
    variable fundamental 2.65e9
    variable if 50e6

    # parameters of model/figlo.sv, in the order they are written
    variable parameters {
        RF_HZ FUND_HZ IF_HZ
        FRONT_GAIN_DB FRONT_FUND_DB FRONT_IIP3_V
        IFAMP_GAIN_DB IFAMP_POLE_HZ IFAMP_IIP3_V
        TANK_HZ TANK_Q
        LEAK_LO_V LEAK_2LO_V
        OFFSET_V
    }

    # figures that the model's testbench prints
    variable model_figures {
        gain_db rejection_db gain_change_db iso_lo_db iso_2lo_db offset_mv iip3_dbm
    }
}

proc model::say {name value} {
    if {![string is double -strict $value] || $value != $value} {
        error "figure $name is not a number: $value"
    }
    puts [format "%s = %.6g" $name $value]
}

# complex product and conjugate
proc model::times {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc model::conjugate {a} {
    lassign $a re im
    list $re [expr {-$im}]
}

# third-order coefficient from the product at 2a - b
# The product is set against the cubic term that it would come from,
# -(3/4) k3 g Xa^2 Xb*, with the gain g extrapolated to the product's
# frequency. Its size sets |k3| and its in-phase part the sign.
proc model::third_order {time output a b gain_a gain_b out_a out_b} {
    set product [wave::phasor $time $output [expr {2 * $out_a - $out_b}]]
    set gain [list [expr {2 * [lindex $gain_a 0] - [lindex $gain_b 0]}] \
                  [expr {2 * [lindex $gain_a 1] - [lindex $gain_b 1]}]]
    set cubic [times $gain [times [times $a $a] [conjugate $b]]]
    set ratio [wave::divide $product $cubic]
    set sign [expr {[lindex $ratio 0] > 0 ? -1.0 : 1.0}]
    expr {$sign * 4.0 / 3.0 * [wave::magnitude $ratio]}
}

# mean peak of two tones
proc model::tone {time values low high} {
    expr {0.5 * ([wave::magnitude [wave::phasor $time $values $low]] + [wave::magnitude [wave::phasor $time $values $high]])}
}

# signed third-order intercept, input peak volts, from two tones
# The larger product counts; a negative intercept is an expanding third order.
proc model::intercept {time input output low high out_low out_high} {
    set x1 [wave::phasor $time $input $low]
    set x2 [wave::phasor $time $input $high]
    set g1 [wave::divide [wave::phasor $time $output $out_low] $x1]
    set g2 [wave::divide [wave::phasor $time $output $out_high] $x2]
    set lower [third_order $time $output $x1 $x2 $g1 $g2 $out_low $out_high]
    set upper [third_order $time $output $x2 $x1 $g2 $g1 $out_high $out_low]
    set k3 [expr {abs($lower) >= abs($upper) ? $lower : $upper}]

    # refuse products at the level of rounding
    set tone [expr {min([wave::magnitude $x1], [wave::magnitude $x2])}]
    if {abs($k3) * $tone * $tone < 1e-9} {
        error "no third-order product in the two-tone run"
    }
    expr {($k3 > 0 ? 1.0 : -1.0) * sqrt(4.0 / (3.0 * abs($k3)))}
}

# input stage and core: gains, match, leakage and offset at the IF amplifier's input
proc model::front_figures {small fund large two_tone} {
    variable lo
    variable rf
    variable fundamental
    set time [wave::column $small time]
    set gain [measure::gain $small $rf mix_diff]
    set port [wave::column $small port_v]
    set voltage [wave::phasor $time $port $rf]
    set current [wave::phasor $time [wave::column $small port_i] $rf]
    lassign [wave::divide $voltage $current] zin_re zin_im
    set gain_large [measure::gain $large $rf mix_diff]
    set large_time [wave::column $large time]
    dict create \
        front_gain_db $gain \
        front_fund_db [measure::gain $fund $fundamental mix_diff] \
        front_change_db [expr {$gain_large - $gain}] \
        front_large_v [wave::magnitude [wave::phasor $large_time [wave::column $large port_v] $rf]] \
        zin_re_ohm $zin_re \
        zin_im_ohm $zin_im \
        leak_lo_v [wave::magnitude [wave::phasor $time $port $lo]] \
        leak_2lo_v [wave::magnitude [wave::phasor $time $port [expr {2 * $lo}]]] \
        mix_offset_v [wave::mean [wave::column $small mix_diff]] \
        mix_cm_v [wave::mean [wave::column $small mix_cm]] \
        mix_small_v [wave::magnitude [wave::phasor $time [wave::column $small mix_diff] $::model::if]] \
        mix_large_v [wave::magnitude [wave::phasor $large_time [wave::column $large mix_diff] $::model::if]] \
        front_iip3_v [intercept [wave::column $two_tone time] [wave::column $two_tone port_v] \
                          [wave::column $two_tone mix_diff] 5.25e9 5.26e9 50e6 60e6] \
        front_tone_v [tone [wave::column $two_tone time] [wave::column $two_tone port_v] 5.25e9 5.26e9] \
        mix_tone_v [tone [wave::column $two_tone time] [wave::column $two_tone mix_diff] 50e6 60e6]
}

# value of a response at f, interpolated in log frequency
proc model::at {frequency values f} {
    for {set i 1} {$i < [llength $frequency]} {incr i} {
        set fa [lindex $frequency [expr {$i - 1}]]
        set fb [lindex $frequency $i]
        if {$fa <= $f && $f <= $fb} {
            set share [expr {log($f / $fa) / log($fb / $fa)}]
            set a [lindex $values [expr {$i - 1}]]
            return [expr {$a + $share * ([lindex $values $i] - $a)}]
        }
    }
    error "[format %.4g $f] Hz is outside the sweep"
}

# IF amplifier alone: gain, pole, compression and offset
proc model::ifamp_figures {ac small large two_tone} {
    variable if
    set frequency [wave::column $ac frequency]
    set re [wave::column $ac gain_re]
    set im [wave::column $ac gain_im]
    set magnitude [lmap a $re b $im {expr {hypot($a, $b)}}]
    set dc [lindex $re 0]
    if {$dc == 0} {
        error "IF amplifier has no gain at [lindex $frequency 0] Hz"
    }

    # one pole that gives the gain at ten times the IF; above about 1 GHz
    # the pair's feedthrough flattens the response, so no -3 dB point is sought
    set high [expr {10.0 * $if}]
    set ratio [expr {abs($dc) / [at $frequency $magnitude $high]}]
    if {$ratio <= 1.0} {
        error "IF amplifier has no roll-off at [format %.4g $high] Hz"
    }
    set pole [expr {$high / sqrt($ratio * $ratio - 1.0)}]
    set gain [measure::gain [rename_input $small] $if if_diff]
    set gain_large [measure::gain [rename_input $large] $if if_diff]
    dict create \
        ifamp_gain_db $gain \
        ifamp_pole_hz $pole \
        ifamp_dc_gain $dc \
        ifamp_change_db [expr {$gain_large - $gain}] \
        ifamp_large_v [wave::magnitude [wave::phasor [wave::column $large time] [wave::column $large in_diff] $if]] \
        ifamp_offset_v [wave::mean [wave::column $small if_diff]] \
        ifamp_iip3_v [intercept [wave::column $two_tone time] [wave::column $two_tone in_diff] \
                          [wave::column $two_tone if_diff] 50e6 60e6 50e6 60e6] \
        ifamp_tone_v [tone [wave::column $two_tone time] [wave::column $two_tone in_diff] 50e6 60e6]
}

# the IF amplifier tables name their input in_diff; measure::gain reads port_v
proc model::rename_input {table} {
    dict set table port_v [wave::column $table in_diff]
    return $table
}

# Q^2 of a band-pass centred at f0 that passes the lower gain ratio
proc model::band_q2 {centre low ratio f0} {
    set xc [expr {$centre / $f0 - $f0 / $centre}]
    set xl [expr {$low / $f0 - $f0 / $low}]
    set denominator [expr {$xl * $xl * $ratio * $ratio - $xc * $xc}]
    if {$denominator == 0} {
        return -1.0
    }
    expr {(1.0 - $ratio * $ratio) / $denominator}
}

# how far the upper gain ratio misses that band-pass
proc model::band_miss {centre low high low_ratio high_ratio f0} {
    set q2 [band_q2 $centre $low $low_ratio $f0]
    set xc [expr {$centre / $f0 - $f0 / $centre}]
    set xh [expr {$high / $f0 - $f0 / $high}]
    expr {(1.0 + $q2 * $xh * $xh) * $high_ratio * $high_ratio - (1.0 + $q2 * $xc * $xc)}
}

# band-pass through the front's gains at the band edges and the centre
# |H|^2 = 1 / (1 + Q^2 (f/f0 - f0/f)^2); the centre is searched from 3 to
# 9 GHz for the first change of sign with a positive Q^2, then bisected.
proc model::band_figures {low centre high} {
    lassign $low low_hz low_db
    lassign $centre centre_hz centre_db
    lassign $high high_hz high_db
    set low_ratio [expr {pow(10.0, ($low_db - $centre_db) / 20.0)}]
    set high_ratio [expr {pow(10.0, ($high_db - $centre_db) / 20.0)}]
    set previous ""
    for {set i 0} {$i <= 600} {incr i} {
        set f0 [expr {3e9 + $i * 1e7}]
        set miss [band_miss $centre_hz $low_hz $high_hz $low_ratio $high_ratio $f0]
        if {[band_q2 $centre_hz $low_hz $low_ratio $f0] <= 0} {
            set previous ""
            continue
        }
        if {$previous ne "" && $previous * $miss <= 0} {
            set below [expr {$f0 - 1e7}]
            set above $f0
            for {set j 0} {$j < 60} {incr j} {
                set middle [expr {0.5 * ($below + $above)}]
                if {[band_miss $centre_hz $low_hz $high_hz $low_ratio $high_ratio $middle] * $previous > 0} {
                    set below $middle
                } else {
                    set above $middle
                }
            }
            set f0 [expr {0.5 * ($below + $above)}]
            set q2 [band_q2 $centre_hz $low_hz $low_ratio $f0]
            if {$q2 <= 0} {
                break
            }
            return [dict create tank_hz $f0 tank_q [expr {sqrt($q2)}]]
        }
        set previous $miss
    }
    error "no band-pass passes the gains [format {%.3f %.3f %.3f} $low_db $centre_db $high_db] dB"
}

# parameters of the model from the block figures
proc model::parameters {front ifamp tank} {
    variable rf
    variable fundamental
    variable if
    dict create \
        RF_HZ $rf FUND_HZ $fundamental IF_HZ $if \
        FRONT_GAIN_DB [dict get $front front_gain_db] \
        FRONT_FUND_DB [dict get $front front_fund_db] \
        FRONT_IIP3_V [dict get $front front_iip3_v] \
        IFAMP_GAIN_DB [dict get $ifamp ifamp_gain_db] \
        IFAMP_POLE_HZ [dict get $ifamp ifamp_pole_hz] \
        IFAMP_IIP3_V [dict get $ifamp ifamp_iip3_v] \
        TANK_HZ [dict get $tank tank_hz] \
        TANK_Q [dict get $tank tank_q] \
        LEAK_LO_V [dict get $front leak_lo_v] \
        LEAK_2LO_V [dict get $front leak_2lo_v] \
        OFFSET_V [expr {[dict get $front mix_offset_v] * [dict get $ifamp ifamp_dc_gain] + [dict get $ifamp ifamp_offset_v]}]
}

# SystemVerilog include file with the parameters of one corner
proc model::parameter_file {corner values zin_re zin_im} {
    variable parameters
    set lines [list "// FIGLO model parameters at $corner" \
                   "// Written by benches/model/model.tcl from block runs; do not edit." \
                   [format "`define FIGLO_ZIN_RE_OHM %.6g" $zin_re] \
                   [format "`define FIGLO_ZIN_IM_OHM %.6g" $zin_im] \
                   "`define FIGLO_PARAMETERS \\"]
    set count [llength $parameters]
    foreach name $parameters {
        if {![dict exists $values $name]} {
            error "parameter $name has no value"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "parameter $name is not a finite number: $value"
        }
        incr count -1
        set tail [expr {$count > 0 ? ", \\" : ""}]
        lappend lines [format "    .%s(%.8g)%s" $name $value $tail]
    }
    return [join $lines \n]\n
}

# figures that the model's testbench printed, which must end with PASS
proc model::testbench_figures {text} {
    variable model_figures
    set lines [split [string trim $text] \n]
    if {[string trim [lindex $lines end]] ne "figlo_tb: PASS"} {
        error "model testbench did not pass: [lindex $lines end]"
    }
    set figures {}
    foreach line $lines {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || $value != $value} {
                error "model testbench printed $name = $value"
            }
            dict set figures $name $value
        }
    }
    foreach name $model_figures {
        if {![dict exists $figures $name]} {
            error "model testbench printed no $name"
        }
    }
    return $figures
}

# deck of one block run in a folder of its own
proc model::prepare {dir name {parameters {}} {variables {}}} {
    variable root
    variable here
    set run [file join $dir $name]
    file mkdir $run

    # load the kit's compiled devices
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
    set init [open [file join $run .spiceinit] w]
    puts $init "set num_threads=1\nset ng_nomodcheck"
    foreach osdi {mosvar psp103 psp103_nqs r3_cmc} {
        puts $init "osdi $models/$osdi.osdi"
    }
    close $init

    # deck: title, corner header, cells, then the block deck with its settings
    set in [open [file join $here $name.sp]]
    set lines [split [string map [list {$ROOT} $root] [read $in]] \n]
    close $in
    set control [lsearch -regexp $lines {^\s*\.control\s*$}]
    if {$control < 0} {
        error "$name.sp has no control section"
    }
    set settings [lmap {key value} $variables {format "set %s = %.8g" $key $value}]
    set lines [linsert $lines [expr {$control + 1}] {*}$settings]
    set lines [linsert $lines $control {*}[lmap {key value} $parameters {format ".param %s=%.8g" $key $value}]]
    set out [open [file join $run run.sp] w]
    puts $out [lindex $lines 0]
    puts $out ".include $::env(SIGNOFF_HEADER)"
    puts $out ".include $::env(SIGNOFF_NETLIST)"
    puts $out [join [lrange $lines 1 end] \n]
    close $out
    return $run
}

# run prepared decks side by side, one ngspice thread each, and refuse any
# run that stopped or complained
proc model::simulate {runs} {
    set jobs {}
    foreach run $runs {
        puts "model: [file tail $run]"
        file delete [file join $run status]
        lappend jobs "(cd '$run' && ngspice -b run.sp > run.log 2>&1; echo \$? > status) &"
    }
    flush stdout
    exec sh -c "[join $jobs \n]\nwait"
    foreach run $runs {
        set name [file tail $run]
        if {![file readable [file join $run status]]} {
            error "ngspice left no exit status in $name"
        }
        set in [open [file join $run status]]
        set status [string trim [read $in]]
        close $in
        if {$status ne "0"} {
            error "ngspice failed in $name with exit status $status (see [file join $run run.log])"
        }
        set in [open [file join $run run.log]]
        set text [read $in]
        close $in
        foreach pattern {{(?n)^\s*Error} {Timestep too small} {(?n)^\s*ERROR}} {
            if {[regexp $pattern $text]} {
                error "ngspice reported an error in $name (see [file join $run run.log])"
            }
        }
    }
    return $runs
}

# model testbench in Icarus with the parameters of this corner
proc model::icarus {dir} {
    variable root
    set run [file join $dir icarus]
    file mkdir $run
    file copy -force [file join $dir figlo_params.svh] [file join $run figlo_params.svh]
    puts "model: icarus"
    flush stdout
    if {[catch {exec iverilog -g2012 -I $run -o [file join $run figlo_tb.vvp] \
                    [file join $root model figlo.sv] [file join $root model figlo_tb.sv] 2>@1} message]} {
        error "iverilog failed: $message"
    }
    if {[catch {exec sh -c "cd '$run' && vvp -n figlo_tb.vvp > vvp.log 2>&1"} message]} {
        error "vvp failed: $message"
    }
    set in [open [file join $run vvp.log]]
    set text [read $in]
    close $in
    return [testbench_figures $text]
}

proc model::run {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set dir $::env(SIGNOFF_DIR)

    # input stage and core through the LO path into the IF amplifier's input,
    # at the band edges too, and the conversion on the transistors, side by side
    lassign [simulate [list [prepare $dir front] [prepare $dir front_tones] \
                           [prepare $dir front_band] [prepare $dir channel]]] front_run tones_run band_run channel_run
    set front [front_figures \
                   [wave::read [file join $front_run front_small.txt]] \
                   [wave::read [file join $front_run front_fund.txt]] \
                   [wave::read [file join $front_run front_large.txt]] \
                   [wave::read [file join $tones_run front_two_tone.txt]]]
    set tank [band_figures \
                  [list 5.15e9 [measure::gain [wave::read [file join $band_run front_low.txt]] 5.15e9 mix_diff]] \
                  [list $::model::rf [dict get $front front_gain_db]] \
                  [list 5.35e9 [measure::gain [wave::read [file join $band_run front_high.txt]] 5.35e9 mix_diff]]]
    set channel [measure::gain [wave::read [file join $channel_run channel.txt]] $::model::rf]

    # IF amplifier alone, at the levels and common mode that the core gives it
    set run [simulate [list [prepare $dir ifamp [list cm [dict get $front mix_cm_v]] \
                                 [list small [dict get $front mix_small_v] large [dict get $front mix_large_v] \
                                      tone [dict get $front mix_tone_v]]]]]
    set ifamp [ifamp_figures \
                   [wave::read [file join $run ifamp_ac.txt] frequency] \
                   [wave::read [file join $run ifamp_small.txt]] \
                   [wave::read [file join $run ifamp_large.txt]] \
                   [wave::read [file join $run ifamp_two_tone.txt]]]

    # parameters, and the model in Icarus
    set values [parameters $front $ifamp $tank]
    set out [open [file join $dir figlo_params.svh] w]
    puts -nonewline $out [parameter_file $::env(SIGNOFF_CORNER) $values \
                              [dict get $front zin_re_ohm] [dict get $front zin_im_ohm]]
    close $out
    set figures [icarus $dir]

    # the model's parameters
    say front_gain_db [dict get $values FRONT_GAIN_DB]
    say front_fund_db [dict get $values FRONT_FUND_DB]
    say front_iip3_mv [expr {[dict get $values FRONT_IIP3_V] * 1e3}]
    say ifamp_gain_db [dict get $values IFAMP_GAIN_DB]
    say ifamp_pole_mhz [expr {[dict get $values IFAMP_POLE_HZ] / 1e6}]
    say ifamp_iip3_mv [expr {[dict get $values IFAMP_IIP3_V] * 1e3}]
    say tank_ghz [expr {[dict get $values TANK_HZ] / 1e9}]
    say tank_q [dict get $values TANK_Q]
    say leak_lo_uv [expr {[dict get $values LEAK_LO_V] * 1e6}]
    say leak_2lo_uv [expr {[dict get $values LEAK_2LO_V] * 1e6}]
    say offset_param_mv [expr {[dict get $values OFFSET_V] * 1e3}]
    say zin_re_ohm [dict get $front zin_re_ohm]
    say zin_im_ohm [dict get $front zin_im_ohm]

    # the blocks' own gain change at -22 dBm, beside the model's
    say front_change_db [dict get $front front_change_db]
    say ifamp_change_db [dict get $ifamp ifamp_change_db]
    say block_change_db [expr {[dict get $front front_change_db] + [dict get $ifamp ifamp_change_db]}]

    # the model's own figures, and its gain against the transistors
    foreach name $::model::model_figures {
        say model_$name [dict get $figures $name]
    }
    say channel_gain_db $channel
    say gain_error_db [expr {[dict get $figures gain_db] - $channel}]
}

# run as the command of the model bench
if {[info exists argv0] && [file tail $argv0] eq "model.tcl"} {
    if {[catch {model::run} message]} {
        puts stderr "model: $message"
        exit 1
    }
}

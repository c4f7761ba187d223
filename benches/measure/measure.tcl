# Bench figures from waveform tables
#
# usage: tclsh benches/measure/measure.tcl BENCH ?DIR?
# DIR defaults to $SIGNOFF_DIR, where the deck wrote its tables.

source [file join [file dirname [info script]] wave.tcl]

namespace eval measure {
    variable lo 2.6e9
    variable rf 5.25e9
    variable fundamental 2.65e9
    variable if 50e6
}

proc measure::say {name value} {
    puts [format "%s = %.6g" $name $value]
}

# conversion gain of one run: IF amplitude over port amplitude at f
proc measure::gain {table f} {
    variable if
    set time [wave::column $table time]
    set out [wave::phasor $time [wave::column $table if_diff] $if]
    set in [wave::phasor $time [wave::column $table port_v] $f]
    return [wave::db20 [expr {[wave::magnitude $out] / [wave::magnitude $in]}]]
}

proc measure::conv {dir} {
    variable rf
    variable fundamental
    set small [wave::read [file join $dir conv_small.txt]]
    set fund [wave::read [file join $dir conv_fund.txt]]
    set large [wave::read [file join $dir conv_large.txt]]

    # gain, match and input capacitance at -40 dBm
    set gain [gain $small $rf]
    set time [wave::column $small time]
    set voltage [wave::phasor $time [wave::column $small port_v] $rf]
    set current [wave::phasor $time [wave::column $small port_i] $rf]
    set impedance [wave::divide $voltage $current]
    set s11 [wave::db20 [wave::magnitude [wave::reflection $impedance]]]
    set admittance [wave::divide {1.0 0.0} $impedance]
    set cin [expr {[lindex $admittance 1] / (2.0 * acos(-1.0) * $rf)}]

    say gain_db $gain
    say s11_db $s11
    say cin_ff [expr {$cin * 1e15}]

    # supply power and block currents, bench bias included
    say power_mw [expr {[wave::mean [wave::column $small supply_p]] * 1e3}]
    foreach block {rf lo if} {
        say ${block}_ma [expr {[wave::mean [wave::column $small ${block}_i]] * 1e3}]
    }

    # response at LO plus IF
    set gain_fund [gain $fund $fundamental]
    say gain_fund_db $gain_fund
    say rejection_db [expr {$gain - $gain_fund}]

    # gain at -22 dBm
    set gain_large [gain $large $rf]
    say gain_large_db $gain_large
    say gain_change_db [expr {$gain_large - $gain}]
}

proc measure::iso {dir} {
    variable lo
    set table [wave::read [file join $dir iso.txt]]
    set time [wave::column $table time]
    set port [wave::column $table port_v]

    # LO and 2 LO at the terminated RF port, against 0 dBm
    say iso_lo_db [expr {-[wave::dbm50 [wave::magnitude [wave::phasor $time $port $lo]]]}]
    say iso_2lo_db [expr {-[wave::dbm50 [wave::magnitude [wave::phasor $time $port [expr {2 * $lo}]]]]}]

    # IF offset with the LO on
    say offset_mv [expr {[wave::mean [wave::column $table if_diff]] * 1e3}]

    # 2 LO ripple on the tails
    set tail_p [wave::column $table tail_p]
    set tail_n [wave::column $table tail_n]
    set common [lmap a $tail_p b $tail_n {expr {0.5 * ($a + $b)}}]
    set differential [wave::subtract $tail_p $tail_n]
    say ripple_cm_mv [expr {[wave::magnitude [wave::phasor $time $common [expr {2 * $lo}]]] * 1e3}]
    say ripple_dm_mv [expr {[wave::magnitude [wave::phasor $time $differential [expr {2 * $lo}]]] * 1e3}]
}

# third-order intercept from two tones, the worse of the two products
proc measure::intercept {time source out low high lo} {
    set tones {}
    foreach f [list $low $high] {
        lappend tones [wave::magnitude [wave::phasor $time $source $f]]
    }
    set available [expr {max([lindex $tones 0], [lindex $tones 1])}]
    set pin [expr {10.0 * log10($available * $available / (8.0 * 50.0) / 1e-3)}]
    set if_low [expr {$low - 2 * $lo}]
    set if_high [expr {$high - 2 * $lo}]
    set spacing [expr {$if_high - $if_low}]
    set fund_low [wave::magnitude [wave::phasor $time $out $if_low]]
    set fund_high [wave::magnitude [wave::phasor $time $out $if_high]]
    set im_low [wave::magnitude [wave::phasor $time $out [expr {$if_low - $spacing}]]]
    set im_high [wave::magnitude [wave::phasor $time $out [expr {$if_high + $spacing}]]]
    set fund [expr {0.5 * ($fund_low + $fund_high)}]
    set product [expr {max($im_low, $im_high)}]
    return [expr {$pin + 0.5 * [wave::db20 [expr {$fund / $product}]]}]
}

proc measure::iip3 {dir} {
    variable lo
    set table [wave::read [file join $dir iip3.txt]]
    set time [wave::column $table time]
    say iip3_dbm [intercept $time [wave::column $table source_v] [wave::column $table if_diff] 5.25e9 5.26e9 $lo]
}

# run from the command line
if {[info exists argv0] && [file tail $argv0] eq "measure.tcl"} {
    lassign $argv bench dir
    if {$dir eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            puts stderr "measure: no folder given and SIGNOFF_DIR unset"
            exit 2
        }
        set dir $::env(SIGNOFF_DIR)
    }
    if {$bench ni {conv iso iip3}} {
        puts stderr "measure: unknown bench '$bench'"
        exit 2
    }
    if {[catch {measure::$bench $dir} message]} {
        puts stderr "measure: $bench: $message"
        exit 1
    }
}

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

    # a quad switch conducts above 5 uA, 0.5 uA per um of its 10 um
    variable conduction_current 5e-6
}

proc measure::say {name value} {
    puts [format "%s = %.6g" $name $value]
}

# conversion gain of one run: IF amplitude over port amplitude at f
proc measure::gain {table f {output if_diff}} {
    variable if
    set time [wave::column $table time]
    set out [wave::phasor $time [wave::column $table $output] $if]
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
    set cin [expr {[lindex $admittance 1] / (2.0 * $wave::pi * $rf)}]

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

    # break-before-make at the switches' conduction level
    variable conduction_current
    set level [conduction_level [file join $dir conduction.txt] $conduction_current]
    dict for {name value} [conduction $time $small $level] {
        say $name $value
    }
    say quadrature_error_deg [quadrature $time $small]
}

proc measure::rfcore {dir} {
    variable rf
    set table [wave::read [file join $dir rfcore.txt]]

    # core gain at the IF amplifier's input, and through it
    say gain_db [gain $table $rf mix_diff]
    say if_gain_db [gain $table $rf if_diff]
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

# open-circuit amplitudes of the two source tones, and a peak amplitude's available power from 50 ohm
proc measure::tone_amplitudes {time source low high} {
    lmap f [list $low $high] {wave::magnitude [wave::phasor $time $source $f]}
}

proc measure::available_dbm {amplitude} {
    expr {10.0 * log10($amplitude * $amplitude / (8.0 * 50.0) / 1e-3)}
}

# third-order intercept from two tones, the worse of the two products
proc measure::intercept {time source out low high lo} {
    set tones [tone_amplitudes $time $source $low $high]
    set pin [available_dbm [tcl::mathfunc::max {*}$tones]]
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

# second-order intercept from four runs: two tones, each tone alone, LO alone
# The product is the two-tone run's complex phasor at the tone spacing less
# each one-tone run's, plus the LO-only run's. Each tone's own spread into
# that bin is linear in the tone and cancels, and so does what every run shares
# (the LO path's and IF nodes' settling). The floor is the same combination at
# twice and three times the spacing, where no product below fourth order falls.
# runs is a dict of {time values} for keys two, low, high and lo.
# complex phasor at f of the two-tone run less each one-tone run plus the LO-only run
proc measure::four_run_phasor {runs f} {
    set sum {0.0 0.0}
    foreach key {two low high lo} sign {1 -1 -1 1} {
        lassign [dict get $runs $key] time out
        lassign [wave::phasor $time $out $f] re im
        set sum [list [expr {[lindex $sum 0] + $sign * $re}] [expr {[lindex $sum 1] + $sign * $im}]]
    }
    return $sum
}

proc measure::second_order {runs source low high lo} {
    foreach key {two low high lo} {
        if {![dict exists $runs $key]} {
            error "no $key run"
        }
        lassign [dict get $runs $key] time($key) out($key)
    }
    foreach key {low high lo} {
        if {[llength $time($key)] != [llength $time(two)]
                || abs([lindex $time($key) 0] - [lindex $time(two) 0]) > 1e-15
                || abs([lindex $time($key) end] - [lindex $time(two) end]) > 1e-15} {
            error "the $key run's window differs from the two-tone run's"
        }
    }
    set tones [tone_amplitudes $time(two) $source $low $high]
    set pin [available_dbm [expr {sqrt([lindex $tones 0] * [lindex $tones 1])}]]

    # wanted outputs of the two-tone run
    set if_low [expr {$low - 2 * $lo}]
    set if_high [expr {$high - 2 * $lo}]
    set spacing [expr {$high - $low}]
    set wanted_low [wave::magnitude [wave::phasor $time(two) $out(two) $if_low]]
    set wanted_high [wave::magnitude [wave::phasor $time(two) $out(two) $if_high]]
    set wanted [expr {sqrt($wanted_low * $wanted_high)}]

    # each one-tone run carries its own tone and not the other
    foreach {key own other} [list low $if_low $if_high high $if_high $if_low] {
        set reference [expr {$own == $if_low ? $wanted_low : $wanted_high}]
        set mine [wave::magnitude [wave::phasor $time($key) $out($key) $own]]
        if {$mine <= 0.0 || abs([wave::db20 [expr {$mine / $reference}]]) > 1.0} {
            error "$key-tone run gives [format %.4g $mine] V at [format %.4g $own] Hz against [format %.4g $reference] V with two tones"
        }
        set stray [wave::magnitude [wave::phasor $time($key) $out($key) $other]]
        if {$stray > 0.01 * $reference} {
            error "$key-tone run carries [format %.4g $stray] V at [format %.4g $other] Hz, the other tone's output"
        }
    }
    foreach f [list $if_low $if_high] {
        if {[wave::magnitude [wave::phasor $time(lo) $out(lo) $f]] > 0.01 * $wanted} {
            error "LO-only run carries a wanted output at [format %.4g $f] Hz"
        }
    }

    # four-run combination at the spacing and at the floor bins
    # The floor bins are fourth-order ones (twice the spacing, and three times
    # the low output less the high one), whose nearest odd-order product is the
    # seventh. Three times the spacing holds the fifth-order product, which
    # the channel's compression puts at a few uV.
    set combined {}
    foreach f [list $spacing [expr {2 * $spacing}] [expr {3 * $if_low - $if_high}]] {
        lappend combined [wave::magnitude [four_run_phasor $runs $f]]
    }
    lassign $combined product floor_even floor_odd_free
    if {$product <= 0.0} {
        error "no product at [format %.4g $spacing] Hz"
    }
    set floor [expr {max($floor_even, $floor_odd_free)}]
    set margin [expr {$floor > 0.0 ? [wave::db20 [expr {$product / $floor}]] : "Inf"}]
    return [dict create pin_dbm $pin wanted_low_mv [expr {$wanted_low * 1e3}] wanted_high_mv [expr {$wanted_high * 1e3}] \
        product_uv [expr {$product * 1e6}] floor_uv [expr {$floor * 1e6}] floor_margin_db $margin \
        iip2_dbm [expr {$pin + [wave::db20 [expr {$wanted / $product}]]}]]
}

proc measure::iip2 {dir} {
    variable lo
    set runs [dict create]
    foreach key {two low high lo} {
        set table [wave::read [file join $dir iip2_$key.txt]]
        dict set runs $key [list [wave::column $table time] [wave::column $table if_diff]]
        if {$key eq "two"} {
            set source [wave::column $table source_v]
        }
    }
    set figures [second_order $runs $source 5.25e9 5.26e9 $lo]
    set intercept [dict get $figures iip2_dbm]
    dict unset figures iip2_dbm
    dict for {name value} $figures {
        say $name $value
    }

    # refuse an intercept that the measure's own floor could have made
    set margin [dict get $figures floor_margin_db]
    if {$margin < 10.0} {
        error [format "floor of %.4g uV against a product of %.4g uV leaves %.2f dB, under the 10 dB needed, so no intercept is given" \
            [dict get $figures floor_uv] [dict get $figures product_uv] $margin]
    }
    say iip2_dbm $intercept
}

# return ratio from Middlebrook's double injection, T = (Tv Ti - 1)/(Tv + Ti + 2)
proc measure::return_ratio {tv ti} {
    lassign $tv a b
    lassign $ti c d
    set numerator [list [expr {$a * $c - $b * $d - 1.0}] [expr {$a * $d + $b * $c}]]
    set denominator [list [expr {$a + $c + 2.0}] [expr {$b + $d}]]
    return [wave::divide $numerator $denominator]
}

# phase margin of one loop from its return ratio over frequency
proc measure::phase_margin {frequency ratio} {
    set phase {}
    set previous ""
    foreach z $ratio {
        set angle [expr {atan2([lindex $z 1], [lindex $z 0]) * 180.0 / $wave::pi}]
        if {$previous ne ""} {
            while {$angle - $previous > 180.0} {
                set angle [expr {$angle - 360.0}]
            }
            while {$angle - $previous < -180.0} {
                set angle [expr {$angle + 360.0}]
            }
        }
        lappend phase $angle
        set previous $angle
    }
    if {[wave::magnitude [lindex $ratio 0]] < 1.0} {
        error "loop gain under 1 at the lowest frequency"
    }

    # A negative return ratio at the lowest frequency is positive feedback,
    # which a margin measured from -180 degrees would pass.
    if {[lindex $ratio 0 0] < 0.0} {
        error "positive feedback at the lowest frequency"
    }

    # first crossing of unity, interpolated in log frequency
    for {set i 1} {$i < [llength $ratio]} {incr i} {
        set high [wave::magnitude [lindex $ratio [expr {$i - 1}]]]
        set low [wave::magnitude [lindex $ratio $i]]
        if {$high >= 1.0 && $low < 1.0} {
            set share [expr {log($high) / (log($high) - log($low))}]
            set before [lindex $phase [expr {$i - 1}]]
            set after [lindex $phase $i]
            set crossing [expr {exp(log([lindex $frequency [expr {$i - 1}]]) + $share * (log([lindex $frequency $i]) - log([lindex $frequency [expr {$i - 1}]])))}]
            return [list [expr {180.0 + $before + $share * ($after - $before)}] $crossing]
        }
    }
    error "loop gain does not fall under 1 in the sweep"
}

proc measure::stab {dir} {
    set files [lsort -dictionary [glob -nocomplain -directory $dir stab_*.txt]]
    if {$files eq {}} {
        error "no stab_*.txt table in $dir"
    }
    set worst ""
    foreach file $files {
        set loop [string range [file rootname [file tail $file]] 5 end]
        set table [wave::read $file frequency]
        set ratio [lmap a [wave::column $table tv_re] b [wave::column $table tv_im] \
                       c [wave::column $table ti_re] d [wave::column $table ti_im] {
            return_ratio [list $a $b] [list $c $d]
        }]
        lassign [phase_margin [wave::column $table frequency] $ratio] margin crossing
        say loop${loop}_gain_db [wave::db20 [wave::magnitude [lindex $ratio 0]]]
        say loop${loop}_crossing_mhz [expr {$crossing / 1e6}]
        say loop${loop}_margin_deg $margin
        if {$worst eq "" || $margin < $worst} {
            set worst $margin
        }
    }
    say phase_margin_deg $worst
}

# end of the last period-long window that misses either rail, from the end back
proc measure::settled {time supply values period} {
    set step [expr {[lindex $time 1] - [lindex $time 0]}]
    set span [expr {max(1, int(round($period / $step)))}]
    set last [expr {[llength $time] - 1}]
    for {set end $last} {$end - $span >= 0} {incr end -$span} {
        set begin [expr {$end - $span}]
        set window [lrange $values $begin $end]
        set level [wave::mean [lrange $supply $begin $end]]
        set low [tcl::mathfunc::min {*}$window]
        set high [tcl::mathfunc::max {*}$window]
        if {$low > 0.1 * $level || $high < 0.9 * $level} {
            if {$end == $last} {
                return -1
            }
            return [lindex $time $end]
        }
    }
    return [lindex $time 0]
}

# share of the window spent below half the supply, in percent
proc measure::low_share {values supply} {
    set low 0
    set count [expr {[llength $values] - 1}]
    foreach v [lrange $values 0 end-1] s [lrange $supply 0 end-1] {
        if {$v < 0.5 * $s} {
            incr low
        }
    }
    return [expr {100.0 * $low / $count}]
}

# mean 20-80% rise and fall times over the window
proc measure::edges {time values level} {
    set edge(rise) {}
    set edge(fall) {}
    set low [expr {0.2 * $level}]
    set high [expr {0.8 * $level}]
    set start ""
    set direction ""
    for {set i 1} {$i < [llength $values]} {incr i} {
        set a [lindex $values [expr {$i - 1}]]
        set b [lindex $values $i]
        if {$b > $a} {
            lassign [list rise $low $high] kind first second
        } else {
            lassign [list fall $high $low] kind first second
        }
        foreach threshold [list $first $second] {
            if {($a - $threshold) * ($b - $threshold) < 0 || ($b == $threshold && $a != $b)} {
                set t [expr {[lindex $time [expr {$i - 1}]] + ($threshold - $a) / ($b - $a) * ([lindex $time $i] - [lindex $time [expr {$i - 1}]])}]
                if {$threshold == $first} {
                    set start $t
                    set direction $kind
                } elseif {$direction eq $kind} {
                    lappend edge($kind) [expr {$t - $start}]
                    set direction ""
                }
            }
        }
    }
    if {$edge(rise) eq {} || $edge(fall) eq {}} {
        error "no full edge in the window"
    }
    return [list [expr {[tcl::mathop::+ {*}$edge(rise)] / [llength $edge(rise)]}] [expr {[tcl::mathop::+ {*}$edge(fall)] / [llength $edge(fall)]}]]
}

# gate voltage at which the switch of the DC sweep carries the given current
# The sweep runs up in gate voltage, so the current must cross the level once, falling.
proc measure::conduction_level {path current} {
    set table [wave::read $path v-sweep]
    set gate [wave::column $table v-sweep]
    set drain [wave::column $table drain_i]
    set found {}
    for {set i 1} {$i < [llength $gate]} {incr i} {
        set a [lindex $drain [expr {$i - 1}]]
        set b [lindex $drain $i]
        if {$a >= $current && $b < $current} {
            set x [lindex $gate [expr {$i - 1}]]
            set y [lindex $gate $i]
            lappend found [expr {$x + ($a - $current) / ($a - $b) * ($y - $x)}]
        } elseif {$a < $current && $b >= $current} {
            error "$path: switch current rises through [format %.3g $current] A near [lindex $gate $i] V"
        }
    }
    if {[llength $found] == 0} {
        error "$path: switch current never crosses [format %.3g $current] A"
    }
    if {[llength $found] > 1} {
        error "$path: switch current crosses [format %.3g $current] A [llength $found] times"
    }
    return [lindex $found 0]
}

# times at which a gate falls below a level and rises above it again
proc measure::crossings {time values level} {
    set fall {}
    set rise {}
    for {set i 1} {$i < [llength $values]} {incr i} {
        set a [lindex $values [expr {$i - 1}]]
        set b [lindex $values $i]
        if {($a >= $level) == ($b >= $level)} {
            continue
        }
        set t0 [lindex $time [expr {$i - 1}]]
        set t [expr {$t0 + ($level - $a) / ($b - $a) * ([lindex $time $i] - $t0)}]
        if {$b < $level} {
            lappend fall $t
        } else {
            lappend rise $t
        }
    }
    return [dict create fall $fall rise $rise]
}

# share of the window that a gate spends below a level, in percent
proc measure::below_share {time values level} {
    set begin [lindex $time 0]
    set end [lindex $time end]
    return [expr {100.0 * [below_between $time $values $level $begin $end] / ($end - $begin)}]
}

# shortest time from one gate leaving a level to the other reaching it
# Each leaving edge is paired with the other gate's reaching edge within half a
# period of it, so an edge whose partner lies outside the window is left out. A
# reaching edge ahead of the leaving one (an overlap) gives a negative gap.
proc measure::gap {time first second level period} {
    set edges(first) [crossings $time $first $level]
    set edges(second) [crossings $time $second $level]
    set gap ""
    foreach {leaving reaching} {first second second first} {
        set count 0
        foreach t [dict get $edges($leaving) rise] {
            foreach u [dict get $edges($reaching) fall] {
                set d [expr {$u - $t}]
                if {abs($d) < 0.5 * $period} {
                    incr count
                    if {$gap eq "" || $d < $gap} {
                        set gap $d
                    }
                }
            }
        }
        if {$count == 0} {
            error "no commutation from the $leaving to the $reaching gate at [format %.4g $level] V"
        }
    }
    return $gap
}

# break-before-make of both complementary pairs at the conduction level, as figures
proc measure::conduction {time table level} {
    variable lo
    set period [expr {1.0 / $lo}]
    set figures [dict create conduction_v $level]
    foreach phase {lo0 lo90 lo180 lo270} {
        set values($phase) [wave::column $table $phase]
        if {[llength $values($phase)] != [llength $time]} {
            error "$phase and the window differ in length"
        }
    }

    # gap between the conduction windows of each pair
    set worst ""
    foreach {a b} {lo0 lo180 lo90 lo270} {
        set gap [gap $time $values($a) $values($b) $level $period]
        dict set figures gap_${a}_${b}_ps [expr {$gap * 1e12}]
        if {$worst eq "" || $gap < $worst} {
            set worst $gap
        }
    }
    dict set figures gap_ps [expr {$worst * 1e12}]

    # time below the level, in percent of the period
    foreach phase {lo0 lo90 lo180 lo270} {
        set share($phase) [below_share $time $values($phase) $level]
        dict set figures conduction_${phase}_pct $share($phase)
    }
    dict set figures conduction_diff_pct [expr {max(abs($share(lo0) - $share(lo180)), abs($share(lo90) - $share(lo270)))}]
    return $figures
}

# largest departure from 90 degrees between successive phases' fundamentals
proc measure::quadrature {time columns} {
    variable lo
    foreach phase {lo0 lo90 lo180 lo270} {
        lassign [wave::phasor $time [dict get $columns $phase] $lo] re im
        set angle($phase) [expr {atan2($im, $re) * 180.0 / $wave::pi}]
    }
    set error 0.0
    foreach {a b} {lo0 lo90 lo90 lo180 lo180 lo270 lo270 lo0} {
        set lag [expr {fmod($angle($a) - $angle($b) + 720.0, 360.0)}]
        set error [expr {max($error, abs($lag - 90.0))}]
    }
    return $error
}

# time that a gate spends below a level between two instants
proc measure::below_between {time values level begin end} {
    set step [expr {[lindex $time 1] - [lindex $time 0]}]
    set first [expr {max(1, int(floor(($begin - [lindex $time 0]) / $step)))}]
    set last [expr {min([llength $time] - 1, int(ceil(($end - [lindex $time 0]) / $step)))}]
    set below 0.0
    for {set i $first} {$i <= $last} {incr i} {
        set t0 [lindex $time [expr {$i - 1}]]
        set t1 [lindex $time $i]
        set a [expr {[lindex $values [expr {$i - 1}]] - $level}]
        set b [expr {[lindex $values $i] - $level}]
        set lower [expr {max($t0, $begin)}]
        set upper [expr {min($t1, $end)}]
        if {$upper <= $lower} {
            continue
        }

        # clip the segment to the span, then take its part below the level
        set va [expr {$a + ($b - $a) * ($lower - $t0) / ($t1 - $t0)}]
        set vb [expr {$a + ($b - $a) * ($upper - $t0) / ($t1 - $t0)}]
        if {$va < 0 && $vb < 0} {
            set below [expr {$below + $upper - $lower}]
        } elseif {$va < 0 || $vb < 0} {
            set below [expr {$below + ($upper - $lower) * -min($va, $vb) / abs($va - $vb)}]
        }
    }
    return $below
}

# time from start until a gate's share below the level, period by period, stays
# within tolerance (in percent of the period) of its share over the last span
proc measure::settling {time values level period start span tolerance} {
    set end [lindex $time end]
    set final [expr {100.0 * [below_between $time $values $level [expr {$end - $span}] $end] / $span}]
    set count [expr {int(floor(($end - $start) / $period))}]
    if {$count < 2} {
        error "run too short to settle after [format %.4g $start] s"
    }
    set settled $start
    for {set k 0} {$k < $count} {incr k} {
        set begin [expr {$end - ($k + 1) * $period}]
        set share [expr {100.0 * [below_between $time $values $level $begin [expr {$begin + $period}]] / $period}]
        if {abs($share - $final) > $tolerance} {
            if {$k == 0} {
                error "the last period lies [format %.3f [expr {$share - $final}]]% off the final share"
            }
            set settled [expr {$begin + $period}]
            break
        }
    }
    if {$settled > $end - $span} {
        error "not settled before the final span"
    }
    return [list [expr {$settled - $start}] $final]
}

# instant the LO source first swings past a tenth of its final peak
proc measure::lo_start {time source} {
    set peak [tcl::mathfunc::max {*}[lmap v [lrange $source end-2000 end] {expr {abs($v)}}]]
    if {$peak <= 0.0} {
        error "no LO at the source"
    }
    foreach t $time v $source {
        if {abs($v) > 0.1 * $peak} {
            return $t
        }
    }
}

# timing of the four gates over a window, at the conduction level
proc measure::timing {window columns supply level} {
    variable lo
    set period [expr {1.0 / $lo}]
    set figures [conduction $window $columns $level]
    set shares [lmap phase {lo0 lo90 lo180 lo270} {dict get $figures conduction_${phase}_pct}]
    dict set figures conduction_min_pct [tcl::mathfunc::min {*}$shares]
    dict set figures conduction_max_pct [tcl::mathfunc::max {*}$shares]
    set worst_rise 0.0
    set worst_fall 0.0
    foreach phase {lo0 lo90 lo180 lo270} {
        lassign [edges $window [dict get $columns $phase] $supply] rise fall
        set worst_rise [expr {max($worst_rise, $rise)}]
        set worst_fall [expr {max($worst_fall, $fall)}]
    }
    dict set figures rise_ps [expr {$worst_rise * 1e12}]
    dict set figures fall_ps [expr {$worst_fall * 1e12}]
    dict set figures quadrature_error_deg [quadrature $window $columns]
    return $figures
}

# last whole periods of a table as columns, with the supply level over them
proc measure::last_periods {table periods} {
    variable lo
    set time [wave::column $table time]
    set step [expr {[lindex $time 1] - [lindex $time 0]}]
    set count [expr {int(round($periods / $lo / $step))}]
    if {$count >= [llength $time]} {
        error "run shorter than [format %.4g [expr {$periods / $lo}]] s"
    }
    set columns [dict create time [lrange $time end-$count end]]
    foreach name {supply lo0 lo90 lo180 lo270} {
        dict set columns $name [lrange [wave::column $table $name] end-$count end]
    }
    return $columns
}

proc measure::startup {dir} {
    variable lo
    variable conduction_current
    set table [wave::read [file join $dir startup.txt]]
    set time [wave::column $table time]
    set supply [wave::column $table supply]
    set period [expr {1.0 / $lo}]
    set phases {lo0 lo90 lo180 lo270}
    set level [conduction_level [file join $dir conduction.txt] $conduction_current]

    # time until every phase toggles rail to rail for good
    set startup 0.0
    foreach phase $phases {
        set t [settled $time $supply [wave::column $table $phase] $period]
        if {$t < 0} {
            error "$phase does not toggle rail to rail at the end of the run"
        }
        set startup [expr {max($startup, $t)}]
    }
    say startup_ns [expr {$startup * 1e9}]

    # low time at half the supply over the last 26 periods
    set columns [last_periods $table 26]
    set window [dict get $columns time]
    set window_supply [dict get $columns supply]
    foreach phase $phases {
        set low($phase) [low_share [dict get $columns $phase] $window_supply]
        say low_${phase}_pct $low($phase)
    }
    say low_min_pct [tcl::mathfunc::min {*}[lmap p $phases {set low($p)}]]
    say low_max_pct [tcl::mathfunc::max {*}[lmap p $phases {set low($p)}]]
    say low_diff_pct [expr {max(abs($low(lo0) - $low(lo180)), abs($low(lo90) - $low(lo270)))}]

    # edges, quadrature and break-before-make at the conduction level
    dict for {name value} [timing $window $columns [wave::mean $window_supply] $level] {
        say $name $value
    }

    # settling of every gate's share below the level, from the ramp and after a late LO
    set span [expr {26 * $period}]
    foreach {run file} {ramp startup.txt late startup_late.txt} {
        set run_table [expr {$run eq "ramp" ? $table : [wave::read [file join $dir $file]]}]
        set run_time [wave::column $run_table time]
        set start [lo_start $run_time [wave::column $run_table lo_src]]
        set worst 0.0
        foreach phase $phases {
            lassign [settling $run_time [wave::column $run_table $phase] $level $period $start $span 0.5] settle
            set worst [expr {max($worst, $settle)}]
        }
        say settle_${run}_ns [expr {$worst * 1e9}]
    }

    # timing with the LO 3 dB weak and strong, and with vdd_lo 60 mV low
    foreach run {weak strong skew} {
        set run_table [wave::read [file join $dir startup_$run.txt]]
        set run_columns [last_periods $run_table 26]
        set figures [timing [dict get $run_columns time] $run_columns [wave::mean [dict get $run_columns supply]] $level]
        foreach name {gap_ps conduction_min_pct conduction_max_pct conduction_diff_pct rise_ps fall_ps quadrature_error_deg} {
            say ${run}_$name [dict get $figures $name]
        }
    }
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
    if {$bench ni {conv rfcore iso iip2 iip3 stab startup}} {
        puts stderr "measure: unknown bench '$bench'"
        exit 2
    }
    if {[catch {measure::$bench $dir} message]} {
        puts stderr "measure: $bench: $message"
        exit 1
    }
}

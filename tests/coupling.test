# LO coupling tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts coupling.tcl]

set cases [file join [file dirname [info script]] cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc row {rows net} {
    lsearch -inline -index 0 $rows $net
}

test coupling-sum {two capacitors between lo0 and rf_in add, in either order} -body {
    set pairs [coupling::load [file join $cases coupling_known.spice]]
    list [near [expr {[coupling::between $pairs lo0 rf_in] * 1e15}] 0.75 1e-9] \
        [near [expr {[coupling::between $pairs rf_in lo0] * 1e15}] 0.75 1e-9]
} -result {1 1}

test coupling-rows {each phase into each net, in fF, with the in-phase pair sums} -body {
    set rows [coupling::report [coupling::load [file join $cases coupling_known.spice]]]
    set tail_p [row $rows tail_p]
    set tail_n [row $rows tail_n]
    set mix_n [row $rows mix_n]
    list [near [lindex $tail_p 1] 0.2 1e-9] [near [lindex $tail_p 3] 1.0 1e-9] \
        [near [lindex $tail_p 5] 1.2 1e-9] [near [lindex $tail_n 5] 0.4 1e-9] \
        [near [lindex $mix_n 4] 0.9 1e-9] [near [lindex $mix_n 6] 0.9 1e-9]
} -result {1 1 1 1 1 1}

test coupling-imbalance-tails {a larger tail_p sum sets the imbalance} -body {
    near [coupling::imbalance {{tail_p 0 0 0 0 1.2 0.0} {tail_n 0 0 0 0 0.4 0.0} {mix_p 0 0 0 0 0.0 0.6} {mix_n 0 0 0 0 0.0 0.9}}] 0.8 1e-9
} -result 1

test coupling-imbalance-mix {a larger mix_n sum sets the imbalance} -body {
    near [coupling::imbalance {{tail_p 0 0 0 0 0.4 0.0} {tail_n 0 0 0 0 0.5 0.0} {mix_p 0 0 0 0 0.0 0.1} {mix_n 0 0 0 0 0.0 0.9}}] 0.8 1e-9
} -result 1

test coupling-cli {the command prints the worst sensitive coupling and the imbalance} -body {
    set output [exec tclsh [file join [file dirname [info script]] .. scripts coupling.tcl] [file join $cases coupling_known.spice]]
    list [regexp {sensitive net = 0\.750 fF} $output] [regexp {mirrored nets = 0\.800 fF} $output]
} -result {1 1}

test coupling-garbled {a garbled value fails} -body {
    coupling::load [file join $cases coupling_garbled.spice]
} -returnCodes error -match glob -result {*no value in farad*}

test coupling-missing {a missing netlist fails} -body {
    exec tclsh [file join [file dirname [info script]] .. scripts coupling.tcl] [file join $cases nonetlist.spice]
} -returnCodes error -match glob -result {*no netlist*}

test coupling-missing-net {a netlist without a sensitive net fails} -body {
    set path [makeFile "* no gate net\nCw0 lo0 rf_in 1e-15\nCw1 lo90 tail_p 1e-15\n" partial.spice]
    coupling::report [coupling::load $path]
} -returnCodes error -match glob -result {*is not in the netlist*}

test coupling-phase-pairs {each pair of phases once, read in either order} -body {
    set result [coupling::phase_pairs [coupling::load [file join $cases coupling_phases.spice]]]
    list [llength $result] \
        [near [lindex [lsearch -inline -index 1 [lsearch -all -inline -index 0 $result lo0] lo180] 2] 0.1 1e-9] \
        [near [lindex [lsearch -inline -index 1 [lsearch -all -inline -index 0 $result lo90] lo270] 2] 0.05 1e-9] \
        [near [lindex [lsearch -inline -index 1 [lsearch -all -inline -index 0 $result lo0] lo90] 2] 0.3 1e-9]
} -result {6 1 1 1}

test coupling-supplies {every vss net adds to a phase's ground, vdd apart} -body {
    set result [coupling::supplies [coupling::load [file join $cases coupling_phases.spice]]]
    set lo180 [lsearch -inline -index 0 $result lo180]
    set lo0 [lsearch -inline -index 0 $result lo0]
    list [near [lindex $lo180 1] 11.5 1e-9] [near [lindex $lo180 2] 3.0 1e-9] \
        [near [lindex $lo0 1] 10.0 1e-9] [near [lindex $lo0 2] 2.0 1e-9]
} -result {1 1 1 1}

test coupling-loads {load is vss plus twice the coupling to each other phase} -body {
    set result [coupling::loads [coupling::load [file join $cases coupling_phases.spice]]]
    lmap entry $result {format "%s %.3f" {*}$entry}
} -result {{lo0 11.200} {lo90 10.500} {lo180 13.000} {lo270 10.600}}

test coupling-load-spread {the load spread takes the largest and the smallest phase} -body {
    near [coupling::spread [coupling::loads [coupling::load [file join $cases coupling_phases.spice]]]] 2.5 1e-9
} -result 1

test coupling-spread-orders {a spread is the same with the largest first or last} -body {
    list [near [coupling::spread {{a 3.0} {b 1.0} {c 2.0}}] 2.0 1e-9] \
        [near [coupling::spread {{a 1.0} {b 2.0} {c 3.0}}] 2.0 1e-9]
} -result {1 1}

test coupling-offset-drive {difference of differences into the tails and the outputs, with its sign} -body {
    set rows [coupling::report [coupling::load [file join $cases coupling_phases.spice]]]
    lmap entry [coupling::offset_drive $rows] {format "%s %.3f" {*}$entry}
} -result {{tail 0.300} {mix -0.700}}

test coupling-offset-swapped {swapping the output rows turns the sign of their figure} -body {
    set rows [coupling::report [coupling::load [file join $cases coupling_phases.spice]]]
    set swapped [lmap row $rows {
        switch [lindex $row 0] {
            mix_p {lreplace $row 0 0 mix_n}
            mix_n {lreplace $row 0 0 mix_p}
            default {set row}
        }
    }]
    format %.3f [lindex [coupling::offset_drive $swapped] 1 1]
} -result 0.700

test coupling-net-sums {all four phases into each balanced net and their spread} -body {
    set sums [coupling::net_sums [coupling::report [coupling::load [file join $cases coupling_phases.spice]]]]
    list {*}[lmap entry $sums {format "%s %.3f" {*}$entry}] [format %.3f [coupling::spread $sums]] \
        [format %.3f [coupling::spread [lreverse $sums]]]
} -result {{tail_p 1.100} {tail_n 1.000} {mix_p 0.700} {mix_n 0.800} 0.400 0.400}

test coupling-cli-loads {the command prints the loads, the L5 figures and the sums} -body {
    set output [exec tclsh [file join [file dirname [info script]] .. scripts coupling.tcl] [file join $cases coupling_phases.spice]]
    list [regexp {sensitive net = 0\.400 fF} $output] [regexp {mirrored nets = 0\.400 fF} $output] \
        [regexp {lo180 +11\.500 +3\.000 +13\.000} $output] [regexp {between phases = 2\.500 fF} $output] \
        [regexp {into tail = 0\.300 fF} $output] [regexp {into mix = -0\.700 fF} $output] \
        [regexp {sum spread = 0\.400 fF} $output]
} -result {1 1 1 1 1 1 1}

test coupling-short-line {a capacitor line without both nodes fails} -body {
    coupling::load [file join $cases coupling_short_line.spice]
} -returnCodes error -match glob -result {*unread capacitor line*}

test coupling-no-ground {a netlist without a vss net fails the loads} -body {
    set path [makeFile "* no ground\nCw0 lo0 lo90 1e-15\nCw1 lo180 lo270 1e-15\n" noground.spice]
    coupling::loads [coupling::load $path]
} -returnCodes error -match glob -result {*no vss net*}

test coupling-no-row {an offset figure without an output row fails} -body {
    coupling::offset_drive {{tail_p 0 0 0 0 1.0 0.5} {tail_n 0 0 0 0 1.0 0.5} {mix_p 0 0 0 0 1.0 0.5}}
} -returnCodes error -match glob -result {*no row for mix_n*}

cleanupTests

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

cleanupTests

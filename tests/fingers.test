# Finger expansion tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts fingers.tcl]

test fingers-split {a four-finger device becomes four of a quarter width} -body {
    fingers::expand "XM5 out stage4 vss vss sg13_lv_nmos w=22u l=0.13u ng=4 m=1"
} -result [join [lmap k {1 2 3 4} {string cat "XM5_f$k out stage4 vss vss sg13_lv_nmos w=5.5u l=0.13u ng=1 m=1"}] \n]

test fingers-metres {a width in metres is split as well} -body {
    fingers::expand "XM1 a b c d sg13_lv_pmos w=1e-5 l=0.13u ng=2 m=1"
} -result "XM1_f1 a b c d sg13_lv_pmos w=5u l=0.13u ng=1 m=1\nXM1_f2 a b c d sg13_lv_pmos w=5u l=0.13u ng=1 m=1"

test fingers-untouched {single fingers, resistors and comments stay as they are} -body {
    set text "* title\nXM2 a b c d sg13_lv_nmos w=3u l=0.13u ng=1 m=1\nXR1 a b vss rppd w=0.5u l=80u m=1 b=0"
    expr {[fingers::expand $text] eq $text}
} -result 1

test fingers-garbled {an unreadable width fails} -body {
    fingers::expand "XM1 a b c d sg13_lv_pmos w=wide l=0.13u ng=2 m=1"
} -returnCodes error -result {fingers: unreadable width wide}

test fingers-lobuf {the buffer netlist keeps its total width when expanded} -body {
    set path [file join $root build figlo_lobuf.spice]
    set in [open $path]
    set text [read $in]
    close $in
    set total {}
    foreach version [list $text [fingers::expand $text]] {
        set sum 0.0
        foreach {- width fingers} [regexp -all -inline -line {sg13_lv_\w+ w=([0-9.]+)u\M.*? ng=(\d+)} $version] {
            set sum [expr {$sum + $width}]
        }
        lappend total [format %.3f $sum]
    }
    expr {[lindex $total 0] == [lindex $total 1] && [lindex $total 0] > 0}
} -result 1

cleanupTests

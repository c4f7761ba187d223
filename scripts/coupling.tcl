# LO coupling in an extracted netlist
#
# usage: tclsh scripts/coupling.tcl ?NETLIST?
# NETLIST defaults to build/extracted/figlo_rfcore.spice.

namespace eval coupling {
    variable phases {lo0 lo90 lo180 lo270}
    variable sensitive {rf_in xrfin_input xrfin_gate_input xrfin_gate_tail xrfin_gate_cg}
    variable balanced {tail_p tail_n mix_p mix_n}
}

# sum of the wiring capacitors between each pair of nets, in farad
proc coupling::load {path} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set in [open $path]
    set text [regsub -all {\n\+} [read $in] { }]
    close $in
    set pairs [dict create]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase c* [lindex $words 0]]} {
            continue
        }
        if {[llength $words] != 4} {
            error "unread capacitor line: $line"
        }
        lassign $words name a b value
        if {![string is double -strict $value]} {
            error "capacitor $name has no value in farad: $value"
        }
        dict set pairs [lsort [list $a $b]] [expr {[between $pairs $a $b] + $value}]
    }
    if {[dict size $pairs] == 0} {
        error "no capacitor in $path"
    }
    return $pairs
}

proc coupling::between {pairs a b} {
    set key [lsort [list $a $b]]
    if {[dict exists $pairs $key]} {
        return [dict get $pairs $key]
    }
    return 0.0
}

# every net name that a capacitor touches
proc coupling::nets {pairs} {
    lsort -unique [concat {*}[dict keys $pairs]]
}

# coupling of each phase into a net, and of the in-phase pairs at 2 fLO
proc coupling::report {pairs} {
    variable phases
    variable sensitive
    variable balanced
    set known [nets $pairs]
    foreach net [concat $phases $sensitive $balanced] {
        if {$net ni $known} {
            error "net $net is not in the netlist"
        }
    }
    set rows {}
    foreach victim [concat $sensitive $balanced] {
        set row [list $victim]
        foreach phase $phases {
            lappend row [expr {[between $pairs $phase $victim] * 1e15}]
        }
        lappend row [expr {([between $pairs lo0 $victim] + [between $pairs lo180 $victim]) * 1e15}]
        lappend row [expr {([between $pairs lo90 $victim] + [between $pairs lo270 $victim]) * 1e15}]
        lappend rows $row
    }
    return $rows
}

# largest difference of the pair sums between the mirrored nets
proc coupling::imbalance {rows} {
    foreach row $rows {
        set sums([lindex $row 0]) [lrange $row end-1 end]
    }
    set worst 0.0
    foreach {a b} {tail_p tail_n mix_p mix_n} {
        foreach x $sums($a) y $sums($b) {
            set worst [expr {max($worst, abs($x - $y))}]
        }
    }
    return $worst
}

# run from the command line
if {[info exists argv0] && [file tail $argv0] eq "coupling.tcl"} {
    set path [lindex $argv 0]
    if {$path eq ""} {
        set path [file join [file dirname [info script]] .. build extracted figlo_rfcore.spice]
    }
    if {[catch {
        set rows [coupling::report [coupling::load $path]]
        puts [format "%-18s %7s %7s %7s %7s %10s %10s" net lo0 lo90 lo180 lo270 lo0+lo180 lo90+lo270]
        set worst 0.0
        foreach row $rows {
            puts [format "%-18s %7.3f %7.3f %7.3f %7.3f %10.3f %10.3f" {*}$row]
            if {[lindex $row 0] in $coupling::sensitive} {
                set worst [expr {max($worst, [tcl::mathfunc::max {*}[lrange $row 1 4]])}]
            }
        }
        puts [format "largest coupling of one phase into a sensitive net = %.3f fF" $worst]
        puts [format "largest pair-sum difference between mirrored nets = %.3f fF" [coupling::imbalance $rows]]
    } message]} {
        puts stderr "coupling: $message"
        exit 1
    }
}

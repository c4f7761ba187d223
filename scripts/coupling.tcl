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

proc coupling::require {pairs names} {
    set known [nets $pairs]
    foreach net $names {
        if {$net ni $known} {
            error "net $net is not in the netlist"
        }
    }
}

# coupling of each phase into a net, and of the in-phase pairs at 2 fLO
proc coupling::report {pairs} {
    variable phases
    variable sensitive
    variable balanced
    require $pairs [concat $phases $sensitive $balanced]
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

# coupling between each pair of phases, in fF
proc coupling::phase_pairs {pairs} {
    variable phases
    require $pairs $phases
    set result {}
    foreach a $phases {
        foreach b [lrange $phases [expr {[lsearch $phases $a] + 1}] end] {
            lappend result [list $a $b [expr {[between $pairs $a $b] * 1e15}]]
        }
    }
    return $result
}

# coupling of each phase to the vss nets and to the vdd nets, in fF
proc coupling::supplies {pairs} {
    variable phases
    require $pairs $phases
    set grounds [lsearch -all -inline -glob [nets $pairs] vss*]
    set supplies [lsearch -all -inline -glob [nets $pairs] vdd*]
    if {[llength $grounds] == 0} {
        error "no vss net in the netlist"
    }
    set result {}
    foreach phase $phases {
        set vss 0.0
        set vdd 0.0
        foreach net $grounds {
            set vss [expr {$vss + [between $pairs $phase $net]}]
        }
        foreach net $supplies {
            set vdd [expr {$vdd + [between $pairs $phase $net]}]
        }
        lappend result [list $phase [expr {$vss * 1e15}] [expr {$vdd * 1e15}]]
    }
    return $result
}

# each phase's load: to vss plus twice its coupling to every other phase, in fF
proc coupling::loads {pairs} {
    variable phases
    set result {}
    foreach row [supplies $pairs] {
        lassign $row phase load
        foreach other $phases {
            if {$other ne $phase} {
                set load [expr {$load + 2e15 * [between $pairs $phase $other]}]
            }
        }
        lappend result [list $phase $load]
    }
    return $result
}

# largest less smallest of the second field of each entry
proc coupling::spread {entries} {
    set values [lmap entry $entries {lindex $entry 1}]
    expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}
}

# differential 2 fLO drive: (lo0 + lo180) less (lo90 + lo270), p net less n net
proc coupling::offset_drive {rows} {
    foreach row $rows {
        lassign [lrange $row end-1 end] even odd
        set drive([lindex $row 0]) [expr {$even - $odd}]
    }
    foreach net {tail_p tail_n mix_p mix_n} {
        if {![info exists drive($net)]} {
            error "no row for $net"
        }
    }
    list [list tail [expr {$drive(tail_p) - $drive(tail_n)}]] \
        [list mix [expr {$drive(mix_p) - $drive(mix_n)}]]
}

# all four phases into each balanced net
proc coupling::net_sums {rows} {
    variable balanced
    set result {}
    foreach net $balanced {
        set row [lsearch -inline -index 0 $rows $net]
        if {$row eq ""} {
            error "no row for $net"
        }
        lappend result [list $net [expr {[tcl::mathop::+ {*}[lrange $row 1 4]]}]]
    }
    return $result
}

# run from the command line
if {[info exists argv0] && [file tail $argv0] eq "coupling.tcl"} {
    set path [lindex $argv 0]
    if {$path eq ""} {
        set path [file join [file dirname [info script]] .. build extracted figlo_rfcore.spice]
    }
    if {[catch {
        set pairs [coupling::load $path]
        set rows [coupling::report $pairs]

        # Print each phase into the sensitive and balanced nets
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

        # Print phase to phase, phase to supply and each phase's load
        puts ""
        foreach entry [coupling::phase_pairs $pairs] {
            puts [format "%-6s to %-6s %7.3f fF" {*}$entry]
        }
        puts ""
        puts [format "%-6s %9s %9s %9s" phase to_vss to_vdd load]
        set loads [coupling::loads $pairs]
        foreach supply [coupling::supplies $pairs] load $loads {
            puts [format "%-6s %9.3f %9.3f %9.3f" {*}$supply [lindex $load 1]]
        }
        puts [format "load spread between phases = %.3f fF" [coupling::spread $loads]]

        # Print the differential 2 fLO drive and the per-net sums
        puts ""
        foreach entry [coupling::offset_drive $rows] {
            puts [format "difference of differences into %s = %.3f fF" {*}$entry]
        }
        set sums [coupling::net_sums $rows]
        foreach entry $sums {
            puts [format "all phases into %-6s = %.3f fF" {*}$entry]
        }
        puts [format "per-net sum spread = %.3f fF" [coupling::spread $sums]]
    } message]} {
        puts stderr "coupling: $message"
        exit 1
    }
}

# Netlist structure tests

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cells {figlo_rfin figlo_losplit figlo_polyphase figlo_lobuf figlo_quad figlo_ifamp}
set devices {sg13_lv_nmos sg13_lv_pmos rppd cap_cmim ntap1 ptap1}

# subcircuit ports and element lines of a netlist file, continuation lines joined
proc subckt {path name} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set in [open $path]
    set text [regsub -all {\n\+} [read $in] { }]
    close $in
    set ports {}
    set elements {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
            set ports [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
        } elseif {$key eq ".ends"} {
            set inside 0
        } elseif {$inside} {
            lappend elements $words
        }
    }
    if {$ports eq {}} {
        error "$path has no subcircuit $name"
    }
    return [list $ports $elements]
}

# instance nets of each cell in the channel netlist
proc channel_instances {} {
    global root
    lassign [subckt [file join $root spice figlo.spice] figlo] ports elements
    set found {}
    foreach words $elements {
        if {[string match -nocase x* [lindex $words 0]]} {
            dict lappend found [lindex $words end] [lrange $words 1 end-1]
        }
    }
    return $found
}

foreach cell $cells {
    test kit-devices-$cell "$cell holds only kit devices, each m=1" -body {
        lassign [subckt [file join $root build $cell.spice] $cell] ports elements
        set wrong {}
        foreach words $elements {
            set model [lsearch -inline -regexp $words "^([join $devices |])\$"]
            if {![string match -nocase x* [lindex $words 0]] || $model eq ""} {
                lappend wrong [lindex $words 0]
            }
            foreach word $words {
                if {[regexp -nocase {^m=(.*)$} $word -> m] && $m ne "1"} {
                    lappend wrong "[lindex $words 0] m=$m"
                }
            }
        }
        set wrong
    } -result {}
}

test channel-ports {every instance in the channel matches its cell's port count} -body {
    set wrong {}
    dict for {cell uses} [channel_instances] {
        if {$cell in $cells || $cell eq "figlo_rfcore"} {
            set path [file join $root build $cell.spice]
        } else {
            set path [file join $root spice $cell.spice]
        }
        lassign [subckt $path $cell] ports
        foreach nets $uses {
            if {[llength $nets] != [llength $ports]} {
                lappend wrong "$cell: [llength $nets] nets for [llength $ports] ports"
            }
        }
    }
    set wrong
} -result {}

test channel-complete {the channel holds every leaf cell and four buffers} -body {
    set uses [channel_instances]
    list [lsort [dict keys $uses]] [llength [dict get $uses figlo_lobuf]]
} -result {{figlo_ifamp figlo_inductor figlo_lobuf figlo_losplit figlo_polyphase figlo_rfcore} 4}

test rfcore-children {the drawn core holds the input stage and the quad, ports matched} -body {
    lassign [subckt [file join $root build figlo_rfcore.spice] figlo_rfcore] ports elements
    set found {}
    foreach words $elements {
        set cell [lindex $words end]
        lassign [subckt [file join $root build figlo_rfcore.spice] $cell] child_ports
        lappend found $cell [expr {[llength $words] - 2 == [llength $child_ports]}]
    }
    list $ports [lsort -stride 2 $found]
} -result {{rf_in lo0 lo90 lo180 lo270 mix_p mix_n tail_p tail_n ib_rf vdd_rf vss_rf} {figlo_quad 1 figlo_rfin 1}}

test ground-split {each section returns to its own ground pin} -body {
    lassign [subckt [file join $root spice figlo.spice] figlo] ports elements
    set wrong {}
    foreach words $elements {
        set name [string tolower [lindex $words 0]]
        switch -glob -- $name {
            xrfcore {set expected vss_rf}
            xsplit - xpoly - xbuf* {set expected vss_lo}
            xifamp {set expected vss_if}
            default {continue}
        }
        set grounds [lsearch -all -inline -glob [lrange $words 1 end-1] vss*]
        if {$grounds ne [list $expected]} {
            lappend wrong "$name: $grounds"
        }
    }
    list [lrange $ports end-2 end] $wrong
} -result {{vss_rf vss_lo vss_if} {}}

# the two ends of every bias resistor in the buffer, as drawn
set lobuf_resistors {
    XRB {bias_p vss}
    XRF1 {stage1 gate_n1}
    XRP1 {bias_p gate_p1}
    XRF2 {stage2 gate_n2}
    XRP2 {bias_p gate_p2}
    XRF3 {stage3 gate3}
}

# resistors whose terminals differ from the expected ones, and missing ones
proc resistor_faults {path expected} {
    lassign [subckt $path figlo_lobuf] ports elements
    set found {}
    foreach words $elements {
        if {"rppd" in $words} {
            dict set found [string toupper [lindex $words 0]] [lrange $words 1 2]
        }
    }
    set wrong {}
    dict for {name nets} $expected {
        if {![dict exists $found $name]} {
            lappend wrong "$name missing"
        } elseif {[dict get $found $name] ne $nets} {
            lappend wrong "$name on [dict get $found $name]"
        }
    }
    foreach name [dict keys $found] {
        if {![dict exists $expected $name]} {
            lappend wrong "$name unexpected"
        }
    }
    return $wrong
}

test lobuf-loop-resistors {every self-bias resistor of the buffer ends on its own nodes} -body {
    resistor_faults [file join $root build figlo_lobuf.spice] $lobuf_resistors
} -result {}

test lobuf-loop-resistor-moved {a PMOS gate resistor returned to the output is found} -body {
    set dir [makeDirectory lobuf_moved]
    file copy -force [file join $root cells figlo_lobuf.sch] [file join $root cells figlo_lobuf.sym] $dir
    exec patch -s -d $dir -p2 < [file join $root tests faults lobuf_bias_on_output.patch]
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    exec xschem --rcfile $rc -n -s -q -x -o $dir -N figlo_lobuf.spice \
        --tcl "set undo_type memory; set top_is_subckt 1" [file join $dir figlo_lobuf.sch] 2>@1
    resistor_faults [file join $dir figlo_lobuf.spice] $lobuf_resistors
} -result {{XRP1 on out gate_p1}}

test missing-netlist {a missing netlist fails} -body {
    subckt [file join $root build nocell.spice] nocell
} -returnCodes error -match glob -result {no netlist*}

test inductor-q {the tank inductor has a Q of 8 at 5.25 GHz} -body {
    set dir [makeDirectory inductor_q]
    set deck [file join $dir q.sp]
    set out [open $deck w]
    puts $out "inductor Q\n.include [file join $root spice figlo_inductor.spice]"
    puts $out "xl a 0 figlo_inductor\nia 0 a dc 0 ac 1\n.control\nac lin 1 5.25e9 5.25e9"
    puts $out "let q = imag(v(a)) / real(v(a))\necho \"q = \$&q\"\n.endc\n.end"
    close $out
    set log [exec ngspice -b $deck 2>@1]
    if {![regexp {q = ([-0-9.eE+]+)} $log -> q]} {
        error "no Q in ngspice output"
    }
    expr {abs($q - 8.0) < 0.01}
} -result 1

test lock-corners {the locked limits hold the four corners} -body {
    set in [open [file join $root signoff figlo.limits.toml]]
    set text [read $in]
    close $in
    lsort [regexp -all -inline -line {^name = "(?:tt|ss_hot|ss_cold|ff_cold)"} $text]
} -result {{name = "ff_cold"} {name = "ss_cold"} {name = "ss_hot"} {name = "tt"}}

cleanupTests

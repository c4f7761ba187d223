#!/usr/bin/env tclsh
# Block simulation at one corner
#
# usage: tclsh scripts/blocksim.tcl DECK CORNER ?RUNDIR? ?--cells? ?--extracted? ?--fingers? ?NAME=VALUE ...?
# DECK is a plain ngspice deck without models, temperature or supply value;
# it uses {vdd} and includes its cells through paths relative to the project.
# With --cells, the channel's cell netlists from build/ are included too, as
# signoff does for a sign-off bench; with --extracted, the drawn core comes
# from build/extracted/figlo_rfcore.spice (signoff extract); with --fingers,
# the LO path's cells have one device per finger, as an extraction gives them,
# for timing what drawing them will cost. NAME=VALUE
# sets a deck parameter over the deck's own value.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts fingers.tcl]

# corners of the specification
set corners {
    tt      {mos_tt res_typ cap_typ 1.2  27}
    ss_hot  {mos_ss res_wcs cap_wcs 1.08 85}
    ss_cold {mos_ss res_wcs cap_wcs 1.08 -40}
    ff_cold {mos_ff res_bcs cap_bcs 1.32 -40}
    ff_hot_low  {mos_ff res_bcs cap_bcs 1.08 85}
    ss_cold_bcs {mos_ss res_bcs cap_bcs 1.08 -40}
    ff_cold_wcs {mos_ff res_wcs cap_wcs 1.32 -40}
    ff_hot_wcs  {mos_ff res_wcs cap_wcs 1.32 85}
    ff_hot_wcs_low {mos_ff res_wcs cap_wcs 1.08 85}
}

set cells [expr {"--cells" in $argv}]
set extracted [expr {"--extracted" in $argv}]
set expanded [expr {"--fingers" in $argv}]
set argv [lsearch -all -inline -not -regexp $argv {^--(cells|extracted|fingers)$}]
set overrides [lsearch -all -inline -regexp $argv {^[A-Za-z_]\w*=}]
set argv [lsearch -all -inline -not -regexp $argv {^[A-Za-z_]\w*=}]
if {[llength $argv] < 2} {
    puts stderr "usage: blocksim.tcl DECK CORNER ?RUNDIR? ?--cells? ?--extracted? ?--fingers? ?NAME=VALUE ...?"
    exit 2
}
lassign $argv deck corner rundir
if {![dict exists $corners $corner]} {
    puts stderr "unknown corner $corner"
    exit 2
}
if {![file readable $deck]} {
    puts stderr "no deck $deck"
    exit 2
}
lassign [dict get $corners $corner] mos res cap vdd temp
set name [file rootname [file tail $deck]]
if {$rundir eq ""} {
    set rundir [file join $root build blocksim $name $corner]
}
set rundir [file normalize $rundir]
file mkdir $rundir
set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice

# write the run folder's spiceinit
set init [open [file join $rundir .spiceinit] w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset numdgt=10"
foreach osdi {mosvar psp103 psp103_nqs r3_cmc} {
    puts $init "osdi $models/osdi/$osdi.osdi"
}
close $init

# wrap the deck with the corner's models
set in [open $deck]
set body [read $in]
close $in
set title [lindex [split $body \n] 0]
set out [open [file join $rundir run.sp] w]
puts $out $title
puts $out ".lib $models/models/cornerMOSlv.lib $mos"
puts $out ".lib $models/models/cornerRES.lib $res"
puts $out ".lib $models/models/cornerCAP.lib $cap"
puts $out ".option reltol=1e-4 method=gear"
puts $out ".temp $temp"
puts $out ".param vdd=$vdd"
if {$cells} {
    foreach cell {figlo_rfcore figlo_losplit figlo_polyphase figlo_lobuf figlo_ifamp} {
        set netlist [file join $root build $cell.spice]
        if {$extracted && $cell eq "figlo_rfcore"} {
            set netlist [file join $root build extracted $cell.spice]
        }
        if {![file readable $netlist]} {
            puts stderr "blocksim: no netlist $netlist"
            exit 2
        }
        if {$expanded && $cell in {figlo_losplit figlo_polyphase figlo_lobuf}} {
            set in [open $netlist]
            set text [fingers::expand [read $in]]
            close $in
            set netlist [file join $rundir ${cell}_fingers.spice]
            set copy [open $netlist w]
            puts $copy $text
            close $copy
        }
        puts $out ".include $netlist"
    }
}
# put the overrides ahead of the control section, where they win
set lines [lrange [split [string map [list {$ROOT} $root] $body] \n] 1 end]
set at [lsearch -regexp $lines {^\s*\.(control|end)\s*$}]
if {$at < 0} {
    set at [llength $lines]
}
set lines [linsert $lines $at {*}[lmap setting $overrides {string cat ".param " $setting}]]
puts $out [join $lines \n]
close $out

# run ngspice in the run folder
puts "blocksim: $name at $corner in $rundir"
set status [catch {exec sh -c "cd $rundir && ngspice -b run.sp > run.log 2>&1"} message]
set log [open [file join $rundir run.log]]
puts [read $log]
close $log
if {$status} {
    puts stderr "blocksim: ngspice failed: $message"
    exit 1
}

#!/usr/bin/env tclsh
# Model sweeps against transistor points
#
# usage: tclsh scripts/model_sweep.tcl frequency|power ?CORNER?
# The model runs with model/params/figlo_CORNER.svh; three points of each
# sweep run on the transistors (sim/channel/point.sp through
# scripts/blocksim.tcl, extracted core).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches measure measure.tcl]

lassign $argv kind corner
if {$kind ni {frequency power}} {
    puts stderr "usage: model_sweep.tcl frequency|power ?CORNER?"
    exit 2
}
if {$corner eq ""} {
    set corner tt
}
set params [file join $root model params figlo_$corner.svh]
if {![file readable $params]} {
    puts stderr "model_sweep: no parameter file $params (make model-params)"
    exit 2
}
set work [file join $root build sweeps $kind.$corner]
file mkdir $work
set if_hz 50e6

# compile the model with this corner's parameters
file copy -force $params [file join $work figlo_params.svh]
exec iverilog -g2012 -I $work -o [file join $work figlo_tb.vvp] \
    [file join $root model figlo.sv] [file join $root model figlo_tb.sv] 2>@1

# model gain of one tone, from the testbench's point mode
proc model_gain {rf lo dbm} {
    global work
    set status [catch {exec sh -c "cd '$work' && vvp -n figlo_tb.vvp +rf_hz=$rf +lo_hz=$lo +dbm=$dbm"} output]
    if {$status || ![regexp {(?n)^figlo_tb: PASS\s*$} $output] || ![regexp {(?n)^gain_db = (\S+)$} $output -> gain]} {
        error "model point rf=$rf lo=$lo dbm=$dbm failed:\n$output"
    }
    if {![string is double -strict $gain]} {
        error "model point rf=$rf printed gain_db = $gain"
    }
    return $gain
}

# open-circuit peak of an available power from 50 ohm
proc source_peak {dbm} {
    expr {sqrt(8.0 * 50.0 * 1e-3 * pow(10.0, $dbm / 10.0))}
}

# channel transients on the transistors, three at a time
proc transistor_gains {points} {
    global root work corner
    set jobs [open [file join $work jobs.txt] w]
    foreach point $points {
        lassign $point name rf lo dbm
        puts $jobs [format "%s %s %s %s --cells --extracted frf=%.8g flo=%.8g arf=%.8g" \
                        [file join $root scripts blocksim.tcl] [file join $root sim channel point.sp] \
                        $corner [file join $work $name] $rf $lo [source_peak $dbm]]
    }
    close $jobs
    puts "model_sweep: [llength $points] channel transients on the transistors at $corner"
    flush stdout
    if {[catch {exec xargs -P 3 -L 1 tclsh < [file join $work jobs.txt] > [file join $work transistors.log] 2>@1} message]} {
        error "a transistor run failed (see [file join $work transistors.log]): $message"
    }
    set gains {}
    foreach point $points {
        lassign $point name rf
        lappend gains [measure::gain [wave::read [file join $work $name channel.txt]] $rf]
    }
    return $gains
}

# model gain of each sweep point, by its axis value, for the checks below
set curve {}
set out [open [file join $work sweep.txt] w]
if {$kind eq "frequency"} {

    # LO tracking: the IF stays at 50 MHz
    puts $out "rf_ghz model_gain_db"
    for {set i 0} {$i <= 20} {incr i} {
        set rf [expr {5.15e9 + $i * 10e6}]
        set lo [expr {($rf - $if_hz) / 2.0}]
        set gain [model_gain $rf $lo -40]
        dict set curve [format %.3f [expr {$rf / 1e9}]] $gain
        puts $out [format "%.3f %.4f" [expr {$rf / 1e9}] $gain]
        puts [format "model: rf %.3f GHz, lo %.4f GHz, gain %.3f dB" [expr {$rf / 1e9}] [expr {$lo / 1e9}] $gain]
    }
    # the model's band-pass comes from front runs at 5.15, 5.25 and 5.35 GHz,
    # so the transistors are checked between them
    set points {}
    foreach rf {5.20e9 5.25e9 5.30e9} {
        lappend points [list point_[expr {round($rf / 1e7)}] $rf [expr {($rf - $if_hz) / 2.0}] -40]
    }
    set axis rf_ghz
} else {

    # one tone at 5.25 GHz, up past 1 dB of compression
    puts $out "dbm model_gain_db"
    set reference ""
    set compression ""
    for {set dbm -40} {$dbm <= 0} {incr dbm} {
        set gain [model_gain 5.25e9 2.6e9 $dbm]
        dict set curve [format %.3f $dbm] $gain
        if {$reference eq ""} {
            set reference $gain
        }
        puts $out [format "%d %.4f" $dbm $gain]
        puts [format "model: %d dBm, gain %.3f dB, change %.3f dB" $dbm $gain [expr {$gain - $reference}]]
        if {$compression eq "" && $gain - $reference <= -1.0} {
            set before [expr {$dbm - 1}]
            set share [expr {(-1.0 - $last) / ($gain - $reference - $last)}]
            set compression [expr {$before + $share}]
        }
        set last [expr {$gain - $reference}]
        if {$compression ne "" && $dbm >= $compression + 3} {
            break
        }
    }
    if {$compression eq ""} {
        error "model does not compress by 1 dB up to 0 dBm"
    }
    puts [format "model: 1 dB compression at %.2f dBm available" $compression]
    set top [expr {round($compression)}]
    set points [list [list point_40 5.25e9 2.6e9 -40] [list point_22 5.25e9 2.6e9 -22] [list point_top 5.25e9 2.6e9 $top]]
    set axis dbm
}
close $out

# the model's curve against three transistor points
set gains [transistor_gains $points]
set out [open [file join $work points.txt] w]
puts $out "$axis transistor_gain_db model_gain_db difference_db"
foreach point $points gain $gains {
    lassign $point name rf lo dbm
    set x [expr {$kind eq "frequency" ? $rf / 1e9 : $dbm}]
    set expected [dict get $curve [format %.3f $x]]
    puts $out [format "%.3f %.4f %.4f %.4f" $x $gain $expected [expr {$expected - $gain}]]
    puts [format "check: %s %.3f, transistors %.3f dB, model %.3f dB, model less transistors %.3f dB" \
              $axis $x $gain $expected [expr {$expected - $gain}]]
}
close $out
if {$kind eq "power"} {
    set change [expr {[lindex $gains 2] - [lindex $gains 0]}]
    puts [format "check: transistors' gain change at %d dBm is %.3f dB" $top $change]
}
puts "model_sweep: tables in $work"

#!/usr/bin/env tclsh
# IIP2 sensitivity to one device's threshold
#
# usage: tclsh scripts/iip2_rank.tcl decks|report
# decks writes one copy of benches/iip2.sp per device into build/iip2_rank/,
# each with that device's threshold moved by the shift below, and prints the
# deck and run folder of each; report reads the runs and ranks the kinds of
# device by the spread of the 10 MHz product that their mismatch gives,
# from how far one shifted instance moves the product from the unshifted
# run's, scaled to one sigma and summed in power over the kind's instances.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches measure measure.tcl]
set base [file join $root build iip2_rank]

# threshold shift, a few sigma of every device below
set shift 0.005

# the kit's threshold mismatch of one instance, mV um over sqrt(W L)
set matching {sg13_lv_nmos 3.9 sg13_lv_pmos 2.2}

# case, instance path under xdut, model, W and L (um), instances of that kind
set cases {
    none          {}                  {}            0    0     0
    switch_upper  xrfcore.xquad.xmu1  sg13_lv_pmos  10   0.13  8
    switch_lower  xrfcore.xquad.xml1  sg13_lv_pmos  10   0.13  8
    input_cg      xrfcore.xrfin.xm1   sg13_lv_nmos  40   0.13  2
    input_cs      xrfcore.xrfin.xm2   sg13_lv_nmos  40   0.13  2
    if_pair       xifamp.xm1a         sg13_lv_nmos  20   0.13  18
    buffer_lo0    xbuf0.xmna          sg13_lv_nmos  32   0.13  4
}

# copy the deck with one threshold moved after every reset
proc write_deck {path device model shift} {
    global root
    set in [open [file join $root benches iip2.sp]]
    set lines [split [read $in] \n]
    close $in
    set out {}
    foreach line $lines {
        lappend out $line
        if {$device ne "" && [regexp {^(set wr_vecnames|reset)\s*$} $line]} {
            lappend out "alter @n.xdut.$device.n$model\[delvto\] = $shift"
        }
    }
    file mkdir [file dirname $path]
    set file [open $path w]
    puts $file [join $out \n]
    close $file
}

# complex 10 MHz product of one run folder
proc product {dir} {

    # ngspice runs on after an alter that names no device, unshifted
    set in [open [file join $dir run.log]]
    set log [read $in]
    close $in
    if {[regexp -line {^Error:.*$} $log line]} {
        error "$dir: $line"
    }

    set runs {}
    foreach key {two low high lo} {
        set table [wave::read [file join $dir iip2_$key.txt]]
        dict set runs $key [list [wave::column $table time] [wave::column $table if_diff]]
        if {$key eq "two"} {
            set source [wave::column $table source_v]
        }
    }
    set figures [measure::second_order $runs $source 5.25e9 5.26e9 $measure::lo]
    list [measure::four_run_phasor $runs 10e6] $figures
}

lassign $argv mode
switch -- $mode {
    decks {
        foreach {name device model width length count} $cases {
            set dir [file join $base $name]
            write_deck [file join $dir iip2.sp] $device $model $shift
            puts "$dir/iip2.sp $dir"
        }
    }
    report {
        lassign [product [file join $base none]] reference figures
        puts [format "unshifted: product %.3f uV, floor %.3f uV, IIP2 %.2f dBm" \
            [dict get $figures product_uv] [dict get $figures floor_uv] [dict get $figures iip2_dbm]]
        puts [format "%-14s %10s %10s %10s %9s %12s" case product_uv floor_uv change_uv sigma_mv spread_uv]
        set rows {}
        foreach {name device model width length count} $cases {
            if {$name eq "none"} {
                continue
            }
            lassign [product [file join $base $name]] phasor figures
            set change [expr {hypot([lindex $phasor 0] - [lindex $reference 0], [lindex $phasor 1] - [lindex $reference 1]) * 1e6}]
            set sigma [expr {[dict get $matching $model] / sqrt($width * $length)}]

            # every instance of the kind drawn on its own, so their parts add in power
            set spread [expr {$change / ($shift * 1e3) * $sigma * sqrt($count)}]
            lappend rows [list $name [dict get $figures product_uv] [dict get $figures floor_uv] $change $sigma $spread]
        }
        foreach row [lsort -real -decreasing -index 5 $rows] {
            puts [format "%-14s %10.3f %10.3f %10.3f %9.2f %12.3f" {*}$row]
        }
    }
    default {
        puts stderr "usage: iip2_rank.tcl decks|report"
        exit 2
    }
}

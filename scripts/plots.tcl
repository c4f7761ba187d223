# Datasheet plots
#
# usage: tclsh scripts/plots.tcl ?RUN?
# RUN is a sign-off run folder (default build/signoff/figlo); the plots go to
# doc/plots. The gain curves come from make sweeps. Needs gnuplot.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches measure wave.tcl]
set run [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build signoff figlo]}]
set spec [file join $run spec]
set work [file join $root build plots]
set output [file join $root doc plots]
file mkdir $work $output

# write columns of a table between two times to a data file
proc extract {table names from to path} {
    set time [wave::column $table time]
    set out [open $path w]
    set columns [lmap name $names {wave::column $table $name}]
    for {set i 0} {$i < [llength $time]} {incr i} {
        set t [lindex $time $i]
        if {$t < $from || $t > $to} {
            continue
        }
        set row [format %.4f [expr {($t - $from) * 1e9}]]
        foreach column $columns {
            append row " " [format %.5g [lindex $column $i]]
        }
        puts $out $row
    }
    close $out
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        error "gnuplot failed: $message"
    }
}

# LO gates over two periods at the end of the start-up run
foreach corner {tt ss_cold} {
    puts "plots: LO gates at $corner"
    set table [wave::read [file join $spec startup $corner startup.txt]]
    set data [file join $work lo_gates_$corner.dat]
    extract $table {lo0 lo90 lo180 lo270} 59.2e-9 60e-9 $data
    gnuplot "set terminal pngcairo noenhanced size 640,360 font 'sans,10'
set output '[file join $output lo_gates_$corner.png]'
set title 'LO gates at the quad, $corner (startup bench, extracted core)'
set xlabel 'time (ns)'
set ylabel 'V'
set yrange \[-0.1:1.4\]
set key outside right
plot '$data' using 1:2 with lines title 'lo0', '' using 1:3 with lines title 'lo90', \
     '' using 1:4 with lines title 'lo180', '' using 1:5 with lines title 'lo270'"
}

# IF output and RF port over the measuring window at tt
puts "plots: IF output at tt"
set table [wave::read [file join $spec conv tt conv_large.txt]]
set data [file join $work if_output_tt.dat]
extract $table {if_diff port_v} 20e-9 40e-9 $data
gnuplot "set terminal pngcairo noenhanced size 640,360 font 'sans,10'
set output '[file join $output if_output_tt.png]'
set title 'IF output at -22 dBm, 5.25 GHz RF, tt (conv bench, extracted core)'
set xlabel 'time after 20 ns of settling (ns)'
set ylabel 'v(if_p) - v(if_n) (V)'
set y2label 'RF port voltage (V)'
set y2tics
set ytics nomirror
set key outside right
plot '$data' using 1:3 axes x1y2 with lines lc rgb '#b0b0b0' title 'rf_in', '' using 1:2 with lines lw 2 title 'IF'"
# model sweeps against their transistor points (make sweeps)
set sweeps [file join $root build sweeps]
foreach {kind key xlabel title} {
    frequency {top left} {RF frequency (GHz), LO at (RF - 50 MHz) / 2} {Gain against RF frequency, tt (model; points: channel, extracted core)}
    power {bottom left} {available input power (dBm)} {Gain against input power at 5.25 GHz, tt (model; points: channel, extracted core)}
} {
    puts "plots: gain against $kind"
    set curve [file join $sweeps $kind.tt sweep.txt]
    set points [file join $sweeps $kind.tt points.txt]
    foreach file [list $curve $points] {
        if {![file readable $file]} {
            error "no $file: run make sweeps first"
        }
    }
    gnuplot "set terminal pngcairo noenhanced size 640,360 font 'sans,10'
set output '[file join $output gain_$kind.png]'
set title '$title'
set xlabel '$xlabel'
set ylabel 'conversion gain (dB)'
set key $key
plot '$curve' every ::1 using 1:2 with lines lw 2 title 'model', \
     '$points' every ::1 using 1:2 with points pt 7 ps 1.2 title 'transistors'"
}
puts "plots: done"

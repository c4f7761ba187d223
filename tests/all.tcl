# Project test runner

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# run each test file in its own tclsh
foreach file [lsort [glob -directory $here *.test]] {
    puts "running [file tail $file]"
    set status [catch {exec tclsh $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no summary, counted as one failure"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
    if {$skip > 0} {
        puts "[file tail $file]: $skip skipped, counted as failures"
        incr failed $skip
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

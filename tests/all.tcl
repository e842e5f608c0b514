#!/usr/bin/env tclsh
# Run every test file

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach path [lsort [glob -directory $here *.test]] {
    puts "running [file tail $path]"
    catch {exec tclsh $path 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total file_passed skipped file_failed]} {
        puts "[file tail $path] printed no summary, so it counts as one failure"
        incr failed
        continue
    }
    incr passed $file_passed
    incr failed $file_failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

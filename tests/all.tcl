# Runs every tests/*.test file and closes with one summary line.
package require tcltest
namespace import ::tcltest::*

set directory [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
foreach test [lsort [glob -directory $directory *.test]] {
    set output [exec [info nameofexecutable] $test 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $test]: no summary line"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
    incr skipped $skip
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]

# Runs every *.test file here and ends with the line 'N passed, N failed'

package require tcltest
tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1

set passed 0
set failed 0
foreach file [lsort [glob -directory [tcltest::configure -testdir] *.test]] {
    set output [exec [info nameofexecutable] $file 2>@1]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
    } else {
        puts "$file: no totals"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

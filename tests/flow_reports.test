# Tests of the figures read from the stock flow's route log

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts flow_reports.tcl]
set cases [file join $here cases]

proc case_log {name} {
    global cases
    flow_reports::read_log [file join $cases $name]
}

test route-last-pass {the count after the last pass is taken, not the first} -body {
    list [flow_reports::route_violations [case_log route_clean.log]] [flow_reports::route_violations [case_log route_left.log]]
} -result {0 3}

test antenna-last-check {the last antenna check counts, nets and pins added} -body {
    list [flow_reports::antenna_violations [case_log route_clean.log]] [flow_reports::antenna_violations [case_log route_left.log]]
} -result {0 3}

test route-cut-off {a log that ends before the router's count fails} -body {
    flow_reports::route_violations [case_log route_cut.log]
} -returnCodes error -result {the route log reports no violation count}

test antenna-cut-off {a log without an antenna check fails} -body {
    flow_reports::antenna_violations [case_log route_cut.log]
} -returnCodes error -result {the route log reports no antenna check}

test log-missing {a missing log fails} -body {
    case_log none.log
} -returnCodes error -match glob -result {no log at *none.log}

cleanupTests

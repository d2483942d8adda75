# Tests of the chain benches' frame measurements

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts chain_measure.tcl]
set cases [file join $here cases]
set columns {time strobe hit_valid hit vint vth vrst tx}

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance}
}

# reading

test read-known {columns come back in order} -body {
    set table [chain::read_table [file join $cases two_frames.txt] $columns]
    list [llength [dict get $table time]] [lindex [dict get $table vint] 1] [lindex [dict get $table vrst] 8]
} -result {11 0.350 0.304}

test read-missing-file {a missing table fails} -body {
    chain::read_table [file join $cases none.txt] $columns
} -returnCodes error -match glob -result {no table at *}

test read-garbled {a field that is no number fails} -body {
    chain::read_table [file join $cases garbled.txt] $columns
} -returnCodes error -match glob -result {*'0.3x0' is not a number}

test read-short-row {a row with fields missing fails} -body {
    chain::read_table [file join $cases short_row.txt] $columns
} -returnCodes error -match glob -result {*line 3 has 6 fields, not 8}

test read-missing-column {a table without vint fails} -body {
    chain::read_table [file join $cases no_vint.txt] $columns
} -returnCodes error -result "[file join $cases no_vint.txt] has no column vint"

# frames

test frames-known {vint is read 0.5 ns before each rising strobe, hit after each capture} -body {
    set table [chain::read_table [file join $cases two_frames.txt] $columns]
    set result {}
    foreach frame [chain::frames $table 1.2 2] {
        lappend result [format %.4f [dict get $frame over_threshold]] [format %.4f [dict get $frame over_reset]] [dict get $frame hit]
    }
    set result
} -result {0.0350 0.0500 1 -0.0130 0.0010 0}

test frames-count {a missing strobe fails} -body {
    set table [chain::read_table [file join $cases two_frames.txt] $columns]
    chain::frames $table 1.2 3
} -returnCodes error -result {expected 3 strobes, found 2}

test rising-edges {only upward crossings are found, interpolated} -body {
    set table [dict create time {0 1 2 3 4} strobe {0 1.2 1.2 0 1.2}]
    chain::rising $table strobe 0.6
} -result {0.5 3.5}

# detection

test detect-clean {echo then silence, no errors} -body {
    set table [chain::read_table [file join $cases two_frames.txt] $columns]
    set figures [chain::detect [chain::frames $table 1.2 2] {1 0}]
    list [dict get $figures errors] [near [dict get $figures margin_mv] 35.0 1e-6] [near [dict get $figures silent_mv] 1.0 1e-6]
} -result {0 1 1}

test detect-swapped {silence then echo: one miss and one false fire} -body {
    set table [chain::read_table [file join $cases two_frames.txt] $columns]
    set figures [chain::detect [chain::frames $table 1.2 2] {0 1}]
    list [dict get $figures misses] [dict get $figures false_fires] [dict get $figures errors] \
        [near [dict get $figures margin_mv] -13.0 1e-6] [near [dict get $figures silent_mv] 50.0 1e-6]
} -result {1 1 2 1 1}

test detect-worst-both-orders {margin is the least and silent the largest, whatever the order} -body {
    set frames {}
    foreach {above over} {0.040 0.055 0.020 0.035 0.030 0.045} {
        lappend frames [dict create over_threshold $above over_reset $over hit 1]
    }
    foreach {above over} {-0.013 0.002 -0.010 0.005} {
        lappend frames [dict create over_threshold $above over_reset $over hit 0]
    }
    set forward [chain::detect $frames {1 1 1 0 0}]
    set backward [chain::detect [lreverse $frames] {0 0 1 1 1}]
    list [format %.1f [dict get $forward margin_mv]] [format %.1f [dict get $backward margin_mv]] \
        [format %.1f [dict get $forward silent_mv]] [format %.1f [dict get $backward silent_mv]]
} -result {20.0 20.0 5.0 5.0}


test detect-echo-both-orders {echo is the least vint above vrst of the echo frames alone, whatever the order} -body {
    set frames {}
    foreach {above over} {0.040 0.055 0.020 0.035 0.030 0.045} {
        lappend frames [dict create over_threshold $above over_reset $over hit 1]
    }
    foreach {above over} {-0.013 0.002 -0.010 0.005} {
        lappend frames [dict create over_threshold $above over_reset $over hit 0]
    }
    set forward [chain::detect $frames {1 1 1 0 0}]
    set backward [chain::detect [lreverse $frames] {0 0 1 1 1}]
    list [format %.1f [dict get $forward echo_mv]] [format %.1f [dict get $backward echo_mv]]
} -result {35.0 35.0}
test detect-plan-mismatch {frames and plan of different lengths fail} -body {
    chain::detect [list [dict create over_threshold 0 over_reset 0 hit 0]] {1 0}
} -returnCodes error -match glob -result {1 frames measured for 2 planned}

# each echo frame on its own

test echo-frames-known {each echo frame is named by its place, in mV; silent frames give none} -body {
    set table [chain::read_table [file join $cases two_frames.txt] $columns]
    set figures [chain::echo_frames [chain::frames $table 1.2 2] {1 0}]
    list [dict keys $figures] [near [dict get $figures margin_0_mv] 35.0 1e-6] [near [dict get $figures echo_0_mv] 50.0 1e-6]
} -result {{margin_0_mv echo_0_mv} 1 1}

test echo-frames-second {the second frame as the echo takes its own values and index} -body {
    set table [chain::read_table [file join $cases two_frames.txt] $columns]
    set figures [chain::echo_frames [chain::frames $table 1.2 2] {0 1}]
    list [dict keys $figures] [near [dict get $figures margin_1_mv] -13.0 1e-6] [near [dict get $figures echo_1_mv] 1.0 1e-6]
} -result {{margin_1_mv echo_1_mv} 1 1}

test echo-frames-mismatch {frames and plan of different lengths fail} -body {
    chain::echo_frames [list [dict create over_threshold 0 over_reset 0 hit 0]] {1 0}
} -returnCodes error -match glob -result {1 frames measured for 2 planned}

test echo-frames-none {a plan without echoes fails} -body {
    chain::echo_frames [list [dict create over_threshold 0 over_reset 0 hit 0]] {0}
} -returnCodes error -result {no echo frames to report}

# square law

test square-law-exact {an exact square law fits with no error, after the zero frame is taken off} -body {
    set amplitudes [chain::square_law_amplitudes]
    set outputs {}
    foreach amplitude $amplitudes {
        lappend outputs [expr {0.1 + 400.0 * $amplitude * $amplitude}]
    }
    near [chain::square_law $amplitudes $outputs 0.1] 0.0 1e-9
} -result 1

test square-law-one-high {one point 1 dB high of eleven deviates by 1 - 1/11 dB} -body {
    set amplitudes [chain::square_law_amplitudes]
    set outputs {}
    foreach amplitude $amplitudes step {0 0 0 0 0 1 0 0 0 0 0} {
        lappend outputs [expr {400.0 * $amplitude * $amplitude * pow(10, $step / 20.0)}]
    }
    format %.5f [chain::square_law $amplitudes $outputs 0.0]
} -result 0.90909

test square-law-linear {a linear law over a decade is far from slope 2} -body {
    set amplitudes [chain::square_law_amplitudes]
    set outputs {}
    foreach amplitude $amplitudes {
        lappend outputs [expr {10.0 * $amplitude}]
    }
    format %.3f [chain::square_law $amplitudes $outputs 0.0]
} -result 10.000

test square-law-deviation-sign {one point 1 dB low of eleven sits below the fit, the others above it} -body {
    set amplitudes [chain::square_law_amplitudes]
    set outputs {}
    foreach amplitude $amplitudes step {0 0 0 0 0 0 0 0 0 0 -1} {
        lappend outputs [expr {0.2 + 400.0 * $amplitude * $amplitude * pow(10, $step / 20.0)}]
    }
    set deviations [chain::square_law_deviations $amplitudes $outputs 0.2]
    list [format %.5f [lindex $deviations end]] [format %.5f [lindex $deviations 0]]
} -result {-0.90909 0.09091}

test square-law-below-zero {an output at or below the zero frame fails} -body {
    chain::square_law {0.003 0.03} {0.1 0.5} 0.1
} -returnCodes error -match glob -result {*is not above the zero frame*}

test square-law-amplitudes {eleven amplitudes 2 dB apart from 3 to 30 mV} -body {
    set amplitudes [chain::square_law_amplitudes]
    list [llength $amplitudes] [format %.5f [lindex $amplitudes 0]] [format %.5f [lindex $amplitudes end]] \
        [format %.3f [expr {20 * log10([lindex $amplitudes 1] / [lindex $amplitudes 0])}]]
} -result {11 0.00300 0.03000 2.000}

# gating

test gating-late-worse {leak is the late share when it is the larger} -body {
    set figures [chain::gating 0.5 0.11 0.13 0.1]
    list [format %.2f [dict get $figures early_pct]] [format %.2f [dict get $figures late_pct]] [format %.2f [dict get $figures leak_pct]]
} -result {2.50 7.50 7.50}

test gating-early-worse {leak is the early share when it is the larger} -body {
    set figures [chain::gating 0.5 0.13 0.11 0.1]
    list [format %.2f [dict get $figures early_pct]] [format %.2f [dict get $figures late_pct]] [format %.2f [dict get $figures leak_pct]]
} -result {7.50 2.50 7.50}

test gating-below-zero {a leak below the zero frame counts by its size} -body {
    format %.2f [dict get [chain::gating 0.5 0.08 0.1 0.1] leak_pct]
} -result 5.00

test gating-no-output {no in-gate output fails} -body {
    chain::gating 0.1 0.1 0.1 0.1
} -returnCodes error -match glob -result {*no output above the zero frame}

test excursion-known {vrst excursion counts from the given time} -body {
    set table [chain::read_table [file join $cases two_frames.txt] $columns]
    list [format %.4f [chain::excursion $table vrst 0]] [format %.4f [chain::excursion $table vrst 8.5e-9]]
} -result {0.0040 0.0010}

# memory of the frame before

test furthest-negative-first {the value furthest from zero keeps its sign, the negative one first} -body {
    chain::furthest {-0.004 0.001 0.003}
} -result -0.004

test furthest-negative-last {the same when the worst comes last} -body {
    chain::furthest {0.003 0.001 -0.004}
} -result -0.004

test furthest-positive {a positive worst beats a smaller negative one} -body {
    chain::furthest {-0.002 0.0035 0.001}
} -result 0.0035

test furthest-empty {no frames fails} -body {
    chain::furthest {}
} -returnCodes error -result {no frames to judge}

test furthest-garbled {a value that is no number fails} -body {
    chain::furthest {0.001 x2}
} -returnCodes error -result {'x2' is not a number}

# decision time

# a table of strobe_sw and dout with 0.1 ns edges: strobes are rising times (high for 4 ns), douts are the times
# at which dout starts to change, to the level given
proc decision_table {strobes douts} {
    set corners {0.0}
    foreach edge $strobes {
        lappend corners $edge [expr {$edge + 0.1e-9}] [expr {$edge + 4e-9}] [expr {$edge + 4.1e-9}]
    }
    foreach {edge level} $douts {
        lappend corners $edge [expr {$edge + 0.1e-9}]
    }
    lappend corners 100e-9
    set table [dict create time {} strobe_sw {} dout {}]
    foreach time [lsort -real -unique $corners] {
        set strobe 0.0
        foreach edge $strobes {
            if {$time >= $edge + 0.1e-9 && $time <= $edge + 4e-9} {
                set strobe 1.2
            }
        }
        set dout 0.0
        foreach {edge level} $douts {
            if {$time >= $edge + 0.1e-9} {
                set dout $level
            }
        }
        dict lappend table time $time
        dict lappend table strobe_sw $strobe
        dict lappend table dout $dout
    }
    return $table
}

proc decision_frames {hits} {
    set frames {}
    foreach hit $hits start {10e-9 30e-9 50e-9 70e-9} {
        lappend frames [dict create hit $hit strobe [expr {$start - 0.05e-9}] capture [expr {$start + 4e-9}]]
    }
    return $frames
}

test decision-known {strobe at the switch to dout, each crossing at half the supply} -body {
    set table [decision_table {10e-9 30e-9 50e-9 70e-9} {10.4e-9 1.2}]
    lmap time [chain::decision_times [decision_frames {1 1 1 1}] $table 1.2] {format %.1f [expr {1e12 * $time}]}
} -result 400.0

test decision-missed {a frame that missed gives no time, and dout rising again after it does} -body {
    set table [decision_table {10e-9 30e-9 50e-9 70e-9} {10.4e-9 1.2 30.2e-9 0.0 50.7e-9 1.2}]
    lmap time [chain::decision_times [decision_frames {1 0 1 1}] $table 1.2] {format %.1f [expr {1e12 * $time}]}
} -result {400.0 700.0}

test decision-largest-both-orders {the figure is the largest time, whichever frame has it} -body {
    set forward [decision_table {10e-9 30e-9 50e-9 70e-9} {10.4e-9 1.2 30.2e-9 0.0 50.7e-9 1.2}]
    set backward [decision_table {10e-9 30e-9 50e-9 70e-9} {10.7e-9 1.2 30.2e-9 0.0 50.4e-9 1.2}]
    list [format %.1f [expr {1e12 * [tcl::mathfunc::max {*}[chain::decision_times [decision_frames {1 0 1 1}] $forward 1.2]]}]] \
        [format %.1f [expr {1e12 * [tcl::mathfunc::max {*}[chain::decision_times [decision_frames {1 0 1 1}] $backward 1.2]]}]]
} -result {700.0 700.0}

test decision-none-fired {no frame fired: no times, and no error} -body {
    set table [decision_table {10e-9 30e-9 50e-9 70e-9} {}]
    chain::decision_times [decision_frames {0 0 0 0}] $table 1.2
} -result {}

test decision-fired-no-edge {a frame that fired while dout stayed low fails} -body {
    set table [decision_table {10e-9 30e-9 50e-9 70e-9} {}]
    chain::decision_times [decision_frames {0 1 0 0}] $table 1.2
} -returnCodes error -result {frame 1 fired but dout never rose}

test decision-no-strobe {a frame without a strobe at the switch fails} -body {
    set table [decision_table {10e-9 30e-9 50e-9} {10.4e-9 1.2}]
    chain::decision_times [decision_frames {1 1 1 1}] $table 1.2
} -returnCodes error -result {frame 3 has no strobe at the switch}

test decision-read-known {the decision table reads back, time first} -body {
    set table [chain::read_table [file join $cases decision.txt] {time strobe_sw dout}]
    set frames [list [dict create hit 1 strobe 1e-9 capture 5e-9]]
    format %.1f [expr {1e12 * [lindex [chain::decision_times $frames $table 1.2] 0]}]
} -result 550.0

test decision-read-no-dout {a decision table without dout fails} -body {
    chain::read_table [file join $cases decision_no_dout.txt] {time strobe_sw dout}
} -returnCodes error -result "[file join $cases decision_no_dout.txt] has no column dout"

test decision-read-garbled {a decision table with a garbled field fails} -body {
    chain::read_table [file join $cases decision_garbled.txt] {time strobe_sw dout}
} -returnCodes error -match glob -result {*'1.2e' is not a number}

cleanupTests

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts datasheet_plots.tcl]

test plots-figures {figures are read from a run's logs, other lines passed over} -body {
    set figures [plots::figures [file join $here cases plot_run]]
    list [dict get $figures zero_mv] [dict get $figures vint_02_mv] [dict size $figures]
} -result {1.5 17.35 3}

test plots-square-law-points {amplitudes 2 dB apart and outputs above the zero frame} -body {
    set folder [file join $here cases plot_run]
    set points [plots::square_law_points [plots::figures $folder] $folder 3.0 2 vint zero_mv]
    lmap point $points {lmap value $point {format %.3f $value}}
} -result {{3.000 10.000} {3.777 15.850}}

test plots-missing-figure {a point that the run did not print fails} -body {
    set folder [file join $here cases plot_run]
    plots::square_law_points [plots::figures $folder] $folder 3.0 3 vint zero_mv
} -returnCodes error -match glob -result {no figure vint_03_mv in *}

test plots-no-logs {a folder with no logs fails} -body {
    plots::figures [file join $here faults]
} -returnCodes error -match glob -result {no logs in *}

cleanupTests

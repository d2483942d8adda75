# Tests of the model bench's block characterisation and fits

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts chain_measure.tcl]
source [file join $here .. scripts model_measure.tcl]
set cases [file join $here cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# a squared Gaussian envelope of 1.5 ns FWHM centred at 5 ns, through one pole, on a 1 ps grid
proc pulse_through_pole {peak pole} {
    set times {}
    set values {}
    set output 0.0
    for {set step 0} {$step <= 14000} {incr step} {
        set time [expr {$step * 1e-12}]
        set input [expr {$peak * [model::envelope [expr {$time - 5e-9}] 1.5e-9] ** 2}]
        set output [expr {$output + ($input - $output) * 1e-12 / $pole}]
        lappend times $time
        lappend values $output
    }
    return [list $times $values]
}

# LNA gain and band

test lna-known {gain at the carrier and both 3 dB edges of a known band-pass} -body {
    set table [chain::read_table [file join $cases lna_gain.txt] {frequency gain_db}]
    set band [model::lna_band [dict get $table frequency] [dict get $table gain_db] 3.7e9]
    list [near [dict get $band gain_db] 13.167 0.01] [near [dict get $band band_low_hz] 0.983e9 0.01e9] \
        [near [dict get $band band_high_hz] 8.01e9 0.05e9]
} -result {1 1 1}

test lna-no-lower-edge {a low-pass gain has no lower edge, and its upper edge is found} -body {
    set frequencies {1e6 1e9 2e9 4e9 6e9 8e9 12e9}
    set gains [lmap f $frequencies {expr {20 * log10(5.0 / sqrt(1 + ($f / 6e9) ** 2))}}]
    set band [model::lna_band $frequencies $gains 3.7e9]
    list [dict get $band band_low_hz] [near [dict get $band band_high_hz] 6e9 0.3e9]
} -result {{} 1}

test lna-no-upper-edge {a gain that never falls 3 dB above its peak fails} -body {
    model::lna_band {1e9 3e9 5e9} {14 14.5 13} 3.7e9
} -returnCodes error -match glob -result {*does not fall 3 dB*}

test lna-carrier-outside {a sweep that misses the carrier fails} -body {
    model::lna_band {4e9 5e9 8e9} {14 14.5 10} 3.7e9
} -returnCodes error -match glob -result {*outside the LNA's sweep}

test lna-garbled {a garbled gain table fails} -body {
    chain::read_table [file join $cases lna_gain_garbled.txt] {frequency gain_db}
} -returnCodes error -match glob -result {*is not a number}

# squarer

test squarer-square-law {below compression the area is k/2 times the peak squared times the squared envelope's area} -body {
    # the squared Gaussian's area is FWHM * sqrt(pi / (8 ln 2))
    set area [model::squarer_area 0.8 0 0.1 1.5e-9]
    near $area [expr {0.8 / 2 * 0.01 * 1.5e-9 * sqrt(acos(-1) / (8 * log(2)))}] 1e-15
} -result 1

test squarer-known {conversion and compression come back from two known areas} -body {
    set small [model::squarer_area 0.8 0.25 0.03 1.5e-9]
    set large [model::squarer_area 0.8 0.25 0.15 1.5e-9]
    set fit [model::fit_squarer 0.03 $small 0.15 $large 1.5e-9]
    list [near [dict get $fit conversion_v_per_v2] 0.8 0.001] [near [dict get $fit compression_v] 0.25 0.001]
} -result {1 1}

test squarer-twice {twice the output gives twice the conversion and the same compression} -body {
    set small [expr {2 * [model::squarer_area 0.8 0.25 0.03 1.5e-9]}]
    set large [expr {2 * [model::squarer_area 0.8 0.25 0.15 1.5e-9]}]
    set fit [model::fit_squarer 0.03 $small 0.15 $large 1.5e-9]
    list [near [dict get $fit conversion_v_per_v2] 1.6 0.002] [near [dict get $fit compression_v] 0.25 0.001]
} -result {1 1}

test squarer-no-compression {a large point on or above the square law gives no compression} -body {
    set small [model::squarer_area 0.8 0 0.03 1.5e-9]
    set large [expr {1.01 * [model::squarer_area 0.8 0 0.15 1.5e-9]}]
    set fit [model::fit_squarer 0.03 $small 0.15 $large 1.5e-9]
    list [near [dict get $fit conversion_v_per_v2] 0.8 0.001] [dict get $fit compression_v]
} -result {1 0.0}

test squarer-swapped-sign {an output that falls with signal fails} -body {
    model::fit_squarer 0.03 -1e-12 0.15 -2e-11 1.5e-9
} -returnCodes error -match glob -result {*must be positive}

test squarer-swapped-points {the large point given first fails} -body {
    model::fit_squarer 0.15 2e-11 0.03 1e-12 1.5e-9
} -returnCodes error -match glob -result {*needs a small and a larger input peak*}

test squarer-garbled {a missing area fails} -body {
    model::fit_squarer 0.03 {} 0.15 2e-11 1.5e-9
} -returnCodes error -result {'' is not a number}

# output pole

test pole-centroid {a single pole delays the centre of the pulse by its time constant} -body {
    lassign [pulse_through_pole 0.01 0.4e-9] times values
    set delay [expr {[model::centroid $times $values 0 14e-9] - 5e-9}]
    near $delay 0.4e-9 0.01e-9
} -result 1

test pole-twice {twice the pole gives twice the delay} -body {
    lassign [pulse_through_pole 0.01 0.8e-9] times values
    set delay [expr {[model::centroid $times $values 0 14e-9] - 5e-9}]
    near $delay 0.8e-9 0.02e-9
} -result 1

test integral-known {a ramp's integral and centre, with ends between samples} -body {
    set times {0 1 2 3 4}
    set values {0 1 2 3 4}
    list [model::integral $times $values 0.5 3.5] [format %.6f [model::centroid $times $values 0 4]]
} -result {6.0 2.666667}

test integral-outside {a span beyond the table fails} -body {
    model::integral {0 1 2} {0 1 2} 0 3
} -returnCodes error -match glob -result {*outside the table}

test shifted-difference {each sample less the one a fixed time earlier} -body {
    model::shifted_difference {0 1 2 3 4 5} {0 0 1 5 0 1} 3
} -result {0.0 0.0 0.0 5.0 0.0 0.0}

# integrator

test integrator-known {Gm*T/C and the leak come back from an in-gate and an outside frame} -body {
    # Gm/C = 7.5 per ns over a 4 ns window, 2% leak
    set g 7.5e9
    set in_gate [dict create inside 4e-12 outside 0.2e-12]
    dict set in_gate delta_vint [expr {$g * (4e-12 + 0.02 * 0.2e-12)}]
    set early [dict create inside 0.5e-12 outside 3e-12]
    dict set early delta_vint [expr {$g * (0.5e-12 + 0.02 * 3e-12)}]
    set forward [model::fit_integrator $in_gate $early 4e-9]
    set backward [model::fit_integrator $early $in_gate 4e-9]
    list [near [dict get $forward gm_t_over_c] 30 1e-6] [near [dict get $forward leak_ratio] 0.02 1e-9] \
        [near [dict get $backward gm_t_over_c] 30 1e-6] [near [dict get $backward leak_ratio] 0.02 1e-9]
} -result {1 1 1 1}

test integrator-negative {an output that falls with the held gates fails} -body {
    set in_gate [dict create inside 4e-12 outside 0.2e-12 delta_vint -0.03]
    set early [dict create inside 0.5e-12 outside 3e-12 delta_vint -0.004]
    model::fit_integrator $in_gate $early 4e-9
} -returnCodes error -match glob -result {Gm/C comes out at *, not positive}

test integrator-same-frames {two frames in the same proportion cannot separate window and leak} -body {
    set in_gate [dict create inside 4e-12 outside 0.2e-12 delta_vint 0.03]
    set twice [dict create inside 8e-12 outside 0.4e-12 delta_vint 0.06]
    model::fit_integrator $in_gate $twice 4e-9
} -returnCodes error -match glob -result {*do not separate*}

test integrator-missing {a frame without its output fails} -body {
    model::fit_integrator [dict create inside 4e-12 outside 0.2e-12] [dict create inside 1 outside 2 delta_vint 3] 4e-9
} -returnCodes error -result {a frame lacks a number for delta_vint}

test compressed-known {Gm*T/C and the compression voltage come back from two frames} -body {
    # Gm/C = 7.5 per ns over 4 ns, vs = 0.8 V, 2% leak
    set g 7.5e9
    set frames {}
    foreach inside {2e-12 20e-12} {
        set input [expr {$inside + 0.02 * 0.2e-12}]
        lappend frames [dict create inside $inside outside 0.2e-12 delta_vint [expr {0.8 * (1 - exp(-$g * $input / 0.8))}]]
    }
    set fit [model::fit_compressed_integrator {*}$frames 4e-9 0.02]
    list [near [dict get $fit gm_t_over_c] 30 1e-4] [near [dict get $fit compression_v] 0.8 1e-5]
} -result {1 1}

test compressed-none {a larger frame in proportion gives no compression and the linear Gm*T/C} -body {
    set small [dict create inside 2e-12 outside 0 delta_vint 0.015]
    set larger [dict create inside 20e-12 outside 0 delta_vint 0.15]
    set fit [model::fit_compressed_integrator $small $larger 4e-9 0.0]
    list [near [dict get $fit gm_t_over_c] 30 1e-6] [dict get $fit compression_v]
} -result {1 0.0}

test compressed-swapped {the larger frame given first fails} -body {
    set small [dict create inside 2e-12 outside 0 delta_vint 0.015]
    set larger [dict create inside 20e-12 outside 0 delta_vint 0.14]
    model::fit_compressed_integrator $larger $small 4e-9 0.0
} -returnCodes error -match glob -result {the integrator needs a small and a larger frame*}

test compressed-negative {an output that falls fails} -body {
    set small [dict create inside 2e-12 outside 0 delta_vint -0.015]
    set larger [dict create inside 20e-12 outside 0 delta_vint -0.14]
    model::fit_compressed_integrator $small $larger 4e-9 0.0
} -returnCodes error -match glob -result {the integrator needs a small and a larger frame*}

# comparator

test balance-known {the sweep value where the difference crosses zero, either slope} -body {
    list [model::balance {-2 -1 0 1 2} {-0.4 -0.2 0.0 0.2 0.4}] [model::balance {-2 -1 0 1 2} {0.3 0.1 -0.1 -0.3 -0.5}]
} -result {0.0 -0.5}

test balance-never {a difference that never crosses zero fails} -body {
    model::balance {-2 -1 0 1 2} {0.1 0.2 0.3 0.4 0.5}
} -returnCodes error -result {the swept difference crosses zero 0 times, not once}

# the model's amplitudes and output

test ladder-known {0.75 to 30 mV in 2 dB steps} -body {
    set ladder [model::ladder 30.0 16]
    list [llength $ladder] [format %.4f [lindex $ladder 0]] [format %.4f [lindex $ladder 3]] [lindex $ladder end]
} -result {17 0.7536 1.5036 30.0}

set model_text "frame 0 amplitude_mv 0 vint_mv 0.1 hit 0
frame 1 amplitude_mv 0 vint_mv 0.1 hit 0
frame 2 amplitude_mv 20 vint_mv 95.5 hit 1
model_failures = 0"

test frames-known {each frame's vint in order} -body {
    model::read_frames $model_text 3
} -result {0.1 0.1 95.5}

test frames-count {a frame missing from the model's output fails} -body {
    model::read_frames $model_text 4
} -returnCodes error -result {the model reported 3 frames, not 4}

test frames-failures {failures in the model's testbench fail the bench} -body {
    model::read_frames [string map {"failures = 0" "failures = 2"} $model_text] 3
} -returnCodes error -result {the model's testbench found 2 failures}

test frames-no-count {output without its failure count fails} -body {
    model::read_frames [string map {"model_failures = 0" ""} $model_text] 3
} -returnCodes error -result {the model gave no count of failures}

test frames-garbled {frames out of order fail} -body {
    model::read_frames [string map {"frame 1 " "frame 7 "} $model_text] 3
} -returnCodes error -match glob -result {garbled model output: frame 7*}

test agreement-both-orders {a factor of 2 reads 6.02 dB whichever side is larger} -body {
    list [format %.2f [model::agreement_db 100 50]] [format %.2f [model::agreement_db 50 100]]
} -result {6.02 6.02}

test agreement-negative {an output below its zero frame fails} -body {
    model::agreement_db 100 -50
} -returnCodes error -match glob -result {agreement needs two positive outputs*}

cleanupTests

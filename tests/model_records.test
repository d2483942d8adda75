# Tests of the long records on the model

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model_records.tcl]
set cases [file join $here cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

test tail-known {Gaussian tail at 0 and at 1.645 sigma either side} -body {
    list [near [records::tail 0] 0.5 1e-12] [near [records::tail 1.6449] 0.05 1e-4] [near [records::tail -1.6449] 0.95 1e-4] \
        [near [records::tail 6] 9.87e-10 1e-12]
} -result {1 1 1 1}

test curve-known {the model's curve from a bench output, interpolated on the square law above its zero frame} -body {
    set curve [records::model_curve [file join $cases model_run] tt]
    list [llength [dict get $curve points]] [format %.4f [records::model_at $curve 15]]
} -result {2 90.5000}

test curve-outside {an amplitude beyond the curve fails} -body {
    records::model_at [records::model_curve [file join $cases model_run] tt] 25
} -returnCodes error -result {25 mV lies outside the model's curve}

test curve-missing {a corner without the bench's output fails} -body {
    records::model_curve [file join $cases model_run] ss_cold
} -returnCodes error -match glob -result {no output at *}

test curve-garbled {a garbled figure leaves the curve short and fails} -body {
    records::model_curve [file join $cases model_run_garbled] tt
} -returnCodes error -match glob -result {*has no figure model_vint_02_mv}

test values-missing {a row that no folder holds fails} -body {
    records::from_values [list [file join $cases model_run]] noise_budget ss_hot
} -returnCodes error -result {no folder holds row noise_budget at ss_hot}

test values-known {a corner's row, and a sampled row's sigma under its quoted place} -body {
    set folders [list [file join $cases model_run]]
    list [lindex [records::from_values $folders integrator_noise tt] 0] \
        [format %.4f [lindex [records::from_values $folders comparator_offset tt] 0]]
} -result {3996.21 1.1475}

test values-garbled {a row that is no number fails} -body {
    records::from_values [list [file join $cases model_run]] drift_budget tt
} -returnCodes error -match glob -result {*row drift_budget at tt reads '0.3x'}

test square-law-missing {a record with corners missing is written and fails} -body {
    set doc [makeFile {} square_law.rst]
    set code [catch {records::square_law [file join $cases model_run] $doc "test" ""} message]
    set stream [open $doc r]
    set text [read $stream]
    close $stream
    removeFile square_law.rst
    list $code [string match "4 corners missing, see *" $message] [string match "*ss_cold: no output at*" $text] [string match "*| 10.000 *" $text]
} -result {1 1 1 1}

cleanupTests

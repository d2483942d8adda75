package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts datasheet_rows.tcl]

test rows-specs {only [[spec]] tables are read, with their keys} -body {
    set specs [rows::specs [file join $here cases limits.toml]]
    list [llength $specs] [dict get [lindex $specs 0] name] [dict get [lindex $specs 0] min] \
        [dict get [lindex $specs 1] max] [dict exists [lindex $specs 1] vdd]
} -result {2 gain_low 12 1.5 0}

test rows-spread-known {least, typical and largest over the corners} -body {
    set values [rows::values [file join $here cases values.csv]]
    rows::spread [dict get $values gain_low]
} -result {12.9 14.1 15.1}

test rows-spread-either-order {the same spread whichever corner comes first} -body {
    list [rows::spread {{ff_cold 15.1} {tt 14.1} {ss_hot 12.9}}] [rows::spread {{ss_hot 12.9} {tt 14.1} {ff_cold 15.1}}]
} -result {{12.9 14.1 15.1} {12.9 14.1 15.1}}

test rows-spread-statistic {a mismatch statistic stands as the typical value} -body {
    set values [rows::values [file join $here cases values.csv]]
    rows::spread [dict get $values offset_budget]
} -result {{} 1.15 {}}

test rows-limit {both bounds with their unit} -body {
    list [rows::limit {min 12 unit dB}] [rows::limit {min -3 max 3 unit mV}] [rows::limit {}]
} -result {{at least 12 dB} {at least -3 mV, at most 3 mV} quoted}

test rows-stretch {a stretch row is held to its bounds here, either way} -body {
    set spec {name noise_figure max 4.5 stretch true}
    list [rows::status $spec {} {} radar_rx {2.9 3.3 3.9}] [rows::status $spec {} {} radar_rx {2.9 3.3 4.6}] \
        [rows::status {name integrator_noise stretch true} {} {} radar_rx {3093 4091 5039}]
} -result {{stretch, met} {stretch, missed} quoted}

test rows-pending {an unmet row on the pending list says so} -body {
    set verdicts [dict create detect_margin {fail {6.75 mV}} power {pass {9.15 mW}}]
    set pending [list "radar_rx:spec:detect_margin        unmet at ss_hot"]
    list [rows::status {name detect_margin} $verdicts $pending radar_rx {}] [rows::status {name power} $verdicts $pending radar_rx {}] \
        [rows::status {name gating} $verdicts $pending radar_rx {}]
} -result {{unmet (pending)} met {not run}}

test rows-garbled {a value that is not a number fails} -body {
    rows::values [file join $here cases values_garbled.csv]
} -returnCodes error -match glob -result {*unparsed line*}

test rows-missing {a missing values file fails} -body {
    rows::values [file join $here cases no_such_values.csv]
} -returnCodes error -match glob -result {no values at *}

test rows-missing-report {a missing report fails} -body {
    rows::verdicts [file join $here cases no_such_report.json]
} -returnCodes error -match glob -result {no report at *}

cleanupTests

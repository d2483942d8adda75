# Tests of the extraction check's table

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases extract]
set script [file join $here .. scripts extract_table.tcl]
source $script

test table-known {merged 0.1 dB above the per-finger netlist at every amplitude} -body {
    set rows [rows [read_run $cases fingers tt] [read_run $cases merged tt] tt]
    list [llength $rows] [lmap row $rows {format %.2f [lindex $row end]}] [format %.2f [lindex $rows end 1]]
} -result {11 {0.10 0.10 0.10 0.10 0.10 0.10 0.10 0.10 0.10 0.10 0.10} 30.00}

test table-worst {the largest difference is found whichever side it lies on and wherever it sits} -body {
    set rows {{tt 3 1 1 0.1} {tt 4 1 1 -0.3} {tt 5 1 1 0.2}}
    list [lindex [worst $rows] 1] [lindex [worst [lreverse $rows]] 1] [lindex [worst {{tt 3 1 1 -0.1} {tt 4 1 1 0.3}}] 1]
} -result {4 4 4}

test table-pass {a run within the bound exits 0 and prints its largest difference} -body {
    exec tclsh $script $cases tt
} -match glob -result {*largest difference 0.100 dB at * mV, tt}

test table-fail {a 0.3 dB dip at one amplitude of one corner fails} -body {
    list [catch {exec tclsh $script $cases tt ss_cold} output] [regexp -inline -line {^largest.*$} $output]
} -result {1 {{largest difference -0.300 dB at 15.04 mV, ss_cold}}}

test table-missing {a missing figure, a missing log and a corner with no figures fail} -body {
    set merged [dict remove [read_run $cases merged tt] vint_05_mv]
    list [catch {rows [read_run $cases fingers tt] $merged tt} one] $one \
        [catch {read_run $cases fingers ff_hot} two] [string match {no run log *} $two] \
        [catch {figures "core ss_cold: error_db=1" tt} three] $three
} -result {1 {no vint_05_mv for the merged netlist at tt} 1 1 1 {no single line of figures for core at tt}}

test table-garbled {a figure that is not a number, a repeated line and a level below vrst fail} -body {
    set fingers [read_run $cases fingers tt]
    list [catch {figures "core tt: error_db=0.4, vint_01_mv=nan" tt} one] $one \
        [catch {figures "core tt: error_db=0.4\ncore tt: error_db=0.5" tt} two] $two \
        [catch {rows $fingers [dict replace $fingers vint_02_mv -1.5] tt} three] $three
} -result {1 {unparsed figure 'vint_01_mv=nan' at tt} 1 {no single line of figures for core at tt} 1 {vint_02_mv is not above vrst at tt (3.566 and -1.5 mV)}}

cleanupTests

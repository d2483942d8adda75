package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts noise_blocks.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] noise_blocks_[pid]]
file mkdir $scratch

# a raw file as ngspice writes one: a text header, then the values point by point
proc write_raw {path names rows {flags real}} {
    set stream [open $path wb]
    puts -nonewline $stream "Title: test\nPlotname: Noise Spectral Density Curves\nFlags: $flags\n"
    puts -nonewline $stream "No. Variables: [llength $names]\nNo. Points: [llength $rows]\nVariables:\n"
    foreach name $names index [lsearch -all $names *] {
        puts -nonewline $stream "\t$index\t$name\tvoltage-density\n"
    }
    puts -nonewline $stream "Binary:\n"
    foreach row $rows {
        puts -nonewline $stream [binary format q* $row]
    }
    close $stream
}

# two points 1 Hz apart; the squarer's device is 3 units, its parts 2 and sqrt(5), and the bias resistor 4
set names {frequency inoise_spectrum onoise_n.xcore.xsquarer.xm1.nsg13_lv_nmos onoise_n.xcore.xsquarer.xm1.nsg13_lv_nmos_idid
    onoise_n.xcore.xsquarer.xm1.nsg13_lv_nmos_igig onoise_n.xbias.xr1.nr1 onoise_spectrum}
set rows [list [list 1.0 0 3.0 2.0 [expr {sqrt(5)}] 4.0 5.0] [list 2.0 0 3.0 2.0 [expr {sqrt(5)}] 4.0 5.0]]
write_raw [file join $scratch known.raw] $names $rows

proc unit {frequency} {
    return 1.0
}

test noise-blocks-known {a device's total is counted once, its parts not again} -body {
    lassign [noise::by_block [noise::read_raw [file join $scratch known.raw]] unit] blocks total
    list [dict get $blocks squarer] [dict get $blocks bias] $total
} -result {9.0 16.0 25.0}

test noise-blocks-names {sources go to the core's leaves, the bias block or the bench} -body {
    lmap name {onoise_n.xcore.xintegrator.xm3.nsg13_lv_pmos onoise_n.xcore.xcomparator.xr1.nr1 onoise_n.xbias.xmd.nsg13_lv_nmos
        onoise_n.xlna_mirror.nsg13_lv_pmos onoise_n.xcore.x235.nsg13_lv_nmos} {noise::block $name}
} -result {integrator comparator bias bench core}

test noise-weights {the window's weight peaks at 1 / 2T, the high-pass is half at its corner} -body {
    list [format %.4f [noise::window_weight [expr {1 / 8.8e-9}]]] [format %.4f [noise::window_weight [expr {1 / 4.4e-9}]]] \
        [format %.4f [noise::highpass_weight $noise::corner_hz]]
} -result {4.0000 0.0000 0.5000}

test noise-blocks-short {blocks that do not add up to the total fail} -body {
    set short [list [list 1.0 0 3.0 2.0 [expr {sqrt(5)}] 4.0 6.0] [list 2.0 0 3.0 2.0 [expr {sqrt(5)}] 4.0 6.0]]
    write_raw [file join $scratch short.raw] $names $short
    noise::by_block [noise::read_raw [file join $scratch short.raw]] unit
} -returnCodes error -match glob -result {the blocks add up to *}

test noise-raw-complex {a raw file of complex data fails} -body {
    write_raw [file join $scratch complex.raw] $names $rows complex
    noise::read_raw [file join $scratch complex.raw]
} -returnCodes error -match glob -result {*does not hold real data}

test noise-raw-truncated {a raw file cut short fails} -body {
    set stream [open [file join $scratch known.raw] rb]
    set data [read $stream]
    close $stream
    set stream [open [file join $scratch cut.raw] wb]
    puts -nonewline $stream [string range $data 0 end-8]
    close $stream
    noise::read_raw [file join $scratch cut.raw]
} -returnCodes error -match glob -result {*holds 13 values for 7 variables at 2 points}

test noise-raw-missing {a missing raw file fails} -body {
    noise::read_raw [file join $scratch none.raw]
} -returnCodes error -match glob -result {no raw file at *}

file delete -force $scratch
cleanupTests

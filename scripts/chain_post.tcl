# Figures of a chain bench from the table its deck wrote: tclsh scripts/chain_post.tcl BENCH

source [file join [file dirname [info script]] chain_measure.tcl]

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

lassign $argv bench
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {![info exists env(SIGNOFF_VDD)]} {
    error "SIGNOFF_VDD is not set"
}
set vdd $env(SIGNOFF_VDD)
set table [chain::read_table [file join $folder chain.txt] {time strobe hit_valid hit vint vth vrst tx}]

switch -- $bench {
    detect - ripple {
        # detect: eight echo frames, then eight silent ones; ripple: five of each
        set half [expr {$bench eq "detect" ? 8 : 5}]
        set pulses [concat [lrepeat $half 1] [lrepeat $half 0]]
        set frames [chain::frames $table $vdd [llength $pulses]]
        dict for {name value} [chain::detect $frames $pulses] {
            figure $name $value
        }

        # the decision figure comes from fired frames alone, and a run in which none fired has none
        set decisions [chain::read_table [file join $folder decision.txt] {time strobe_sw dout}]
        set times [chain::decision_times $frames $decisions $vdd]
        if {[llength $times]} {
            figure strobe_to_dout_ps [expr {1e12 * [tcl::mathfunc::max {*}$times]}]
        } else {
            puts "no frame fired with a rising dout, so strobe_to_dout_ps is not given"
        }
    }
    positions {
        # W = 2: four echoes across the gate, silent; W = 1: an echo at the gate's centre, silent
        set pulses {1 1 1 1 0 1 0}
        set frames [chain::frames $table $vdd [llength $pulses]]
        dict for {name value} [chain::detect $frames $pulses] {
            figure $name $value
        }
        dict for {name value} [chain::echo_frames $frames $pulses] {
            figure $name $value
        }
    }
    overload {
        # the 100 mV echo, then the 10 mV echo and the silent frame that are judged
        set frames [chain::frames $table $vdd 3]
        dict for {name value} [chain::detect [lrange $frames 1 2] {1 0}] {
            figure $name $value
        }
        figure overload_mv [expr {1e3 * [dict get [lindex $frames 0] over_reset]}]
    }
    squarelaw {
        set amplitudes [chain::square_law_amplitudes]
        set frames [chain::frames $table $vdd [expr {[llength $amplitudes] + 2}]]
        set outputs {}
        foreach frame [lrange $frames 1 end] {
            lappend outputs [dict get $frame over_reset]
        }
        figure error_db [chain::square_law $amplitudes [lrange $outputs 1 end] [lindex $outputs 0]]

        # each point, for the square-law curves and the extraction check
        set deviations [chain::square_law_deviations $amplitudes [lrange $outputs 1 end] [lindex $outputs 0]]
        foreach output [lrange $outputs 1 end] deviation $deviations point [lsearch -all $amplitudes *] {
            set label [format %02d [expr {$point + 1}]]
            figure vint_${label}_mv [expr {1e3 * $output}]
            figure deviation_${label}_db $deviation
        }
        figure vint30_mv [expr {1e3 * [lindex $outputs end]}]
        figure zero_mv [expr {1e3 * [lindex $outputs 0]}]
        figure amp_first_mv [expr {1e3 * [lindex $amplitudes 0]}]
        figure amp_last_mv [expr {1e3 * [lindex $amplitudes end]}]
    }
    gating {
        # settling, zero, early, zero, late, zero, in gate, zero: each outside echo follows a zero frame
        set frames [chain::frames $table $vdd 8]
        set outputs {}
        foreach frame $frames {
            lappend outputs [dict get $frame over_reset]
        }
        lassign $outputs settle zero early after_early late after_late in_gate after_in_gate
        dict for {name value} [chain::gating $in_gate $early $late $zero] {
            figure $name $value
        }
        figure zero_mv [expr {1e3 * $zero}]
        figure after_early_mv [expr {1e3 * $after_early}]
        figure after_late_mv [expr {1e3 * $after_late}]
        figure after_in_gate_mv [expr {1e3 * $after_in_gate}]
        figure memory_mv [expr {1e3 * [chain::furthest [list $after_early $after_late $after_in_gate]]}]
        set first_tx [lindex [chain::rising $table tx [expr {$vdd / 2}]] 0]
        if {$first_tx eq {}} {
            error "tx never rose"
        }
        figure vrst_mv [expr {1e3 * [chain::excursion $table vrst [expr {$first_tx - 6e-9}]]}]
    }
    default {
        error "unknown bench '$bench'"
    }
}

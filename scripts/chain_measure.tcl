# Frame measurements of the chain benches, from a table that ngspice's wrdata writes

namespace eval chain {}

# table as a dict of column name -> list of numbers; every failure is an error
proc chain::read_table {path columns} {
    if {![file readable $path]} {
        error "no table at $path"
    }
    set stream [open $path r]
    set lines [split [string trim [read $stream]] "\n"]
    close $stream
    if {[llength $lines] < 2} {
        error "$path holds no data"
    }

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $columns {
        if {[lsearch -exact $header $name] < 0} {
            error "$path has no column $name"
        }
    }

    set table [dict create]
    foreach name $header {
        dict set table $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $header]} {
            error "$path line $row has [llength $words] fields, not [llength $header]"
        }
        foreach name $header word $words {
            if {![string is double -strict $word]} {
                error "$path line $row: '$word' is not a number"
            }
            dict lappend table $name $word
        }
    }
    return $table
}

# value of a column at a time, interpolated between rows
proc chain::at {table column time} {
    set times [dict get $table time]
    set values [dict get $table $column]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the table"
    }
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# times at which a column crosses a level upwards
proc chain::rising {table column level} {
    set edges {}
    set previous_time {}
    foreach time [dict get $table time] value [dict get $table $column] {
        if {$previous_time ne {} && $previous_value < $level && $value >= $level} {
            lappend edges [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $edges
}

# per frame: vint above vth and above vrst just before the strobe, and the captured decision
proc chain::frames {table vdd count {lead 0.5e-9}} {
    set strobes [rising $table strobe [expr {$vdd / 2}]]
    set captures [rising $table hit_valid [expr {$vdd / 2}]]
    if {[llength $strobes] != $count} {
        error "expected $count strobes, found [llength $strobes]"
    }
    if {[llength $captures] != $count} {
        error "expected $count captures, found [llength $captures]"
    }
    set frames {}
    foreach strobe $strobes capture $captures {
        if {$capture <= $strobe} {
            error "a capture at $capture comes before its strobe at $strobe"
        }
        set read [expr {$strobe - $lead}]
        set vint [at $table vint $read]
        set hit [expr {[at $table hit [expr {$capture + 0.5e-9}]] > $vdd / 2}]
        lappend frames [dict create \
            over_threshold [expr {$vint - [at $table vth $read]}] \
            over_reset [expr {$vint - [at $table vrst $read]}] \
            hit $hit strobe $strobe capture $capture]
    }
    return $frames
}

# decision times, strobe at the switch to dout, of the frames that fired and whose dout rose after their own
# strobe; dout holds the last decision, so a frame that fired after one that fired has no edge of its own
proc chain::decision_times {frames table vdd} {
    set half [expr {$vdd / 2}]
    set strobes [rising $table strobe_sw $half]
    set rises [rising $table dout $half]
    set times {}
    set index 0
    foreach frame $frames {
        set first [expr {[dict get $frame strobe] - 1e-9}]
        set capture [dict get $frame capture]
        set strobe {}
        foreach edge $strobes {
            if {$edge >= $first && $edge <= $capture} {
                set strobe $edge
                break
            }
        }
        if {$strobe eq {}} {
            error "frame $index has no strobe at the switch"
        }
        if {[dict get $frame hit]} {
            set rise {}
            foreach edge $rises {
                if {$edge > $strobe && $edge <= $capture} {
                    set rise $edge
                    break
                }
            }
            if {$rise ne {}} {
                lappend times [expr {$rise - $strobe}]
            } elseif {[at $table dout $strobe] < $half} {
                error "frame $index fired but dout never rose"
            }
        }
        incr index
    }
    return $times
}

# detection: pulses is a list of 1 (echo in the gate) or 0 (silent), one a frame
proc chain::detect {frames pulses} {
    if {[llength $frames] != [llength $pulses]} {
        error "[llength $frames] frames measured for [llength $pulses] planned"
    }
    set misses 0
    set false_fires 0
    set margin {}
    set echo {}
    set silent {}
    foreach frame $frames pulse $pulses {
        set hit [dict get $frame hit]
        if {$pulse} {
            if {!$hit} {incr misses}
            lappend margin [dict get $frame over_threshold]
            lappend echo [dict get $frame over_reset]
        } else {
            if {$hit} {incr false_fires}
            lappend silent [dict get $frame over_reset]
        }
    }
    if {![llength $margin] || ![llength $silent]} {
        error "detection needs echo frames and silent frames"
    }
    return [dict create \
        errors [expr {$misses + $false_fires}] \
        misses $misses \
        false_fires $false_fires \
        margin_mv [expr {1e3 * [tcl::mathfunc::min {*}$margin]}] \
        echo_mv [expr {1e3 * [tcl::mathfunc::min {*}$echo]}] \
        silent_mv [expr {1e3 * [tcl::mathfunc::max {*}$silent]}]]
}

# each echo frame's vint above the threshold and above vrst, in mV, named by the frame's place in the run
proc chain::echo_frames {frames pulses} {
    if {[llength $frames] != [llength $pulses]} {
        error "[llength $frames] frames measured for [llength $pulses] planned"
    }
    set figures [dict create]
    set index 0
    foreach frame $frames pulse $pulses {
        if {$pulse} {
            dict set figures margin_${index}_mv [expr {1e3 * [dict get $frame over_threshold]}]
            dict set figures echo_${index}_mv [expr {1e3 * [dict get $frame over_reset]}]
        }
        incr index
    }
    if {![dict size $figures]} {
        error "no echo frames to report"
    }
    return $figures
}

# square law: signed deviation in dB of each output above the zero frame from a least-squares fit of slope 2
proc chain::square_law_deviations {amplitudes outputs zero} {
    if {[llength $amplitudes] != [llength $outputs] || [llength $amplitudes] < 2} {
        error "square law needs two or more amplitudes, each with an output"
    }
    set x {}
    set y {}
    foreach amplitude $amplitudes output $outputs {
        set above [expr {$output - $zero}]
        if {$amplitude <= 0 || $above <= 0} {
            error "output [format %.4g $output] at [format %.4g $amplitude] is not above the zero frame ([format %.4g $zero])"
        }
        lappend x [expr {20 * log10($amplitude)}]
        lappend y [expr {20 * log10($above)}]
    }

    set sum 0.0
    foreach xi $x yi $y {
        set sum [expr {$sum + $yi - 2 * $xi}]
    }
    set intercept [expr {$sum / [llength $x]}]
    return [lmap xi $x yi $y {expr {$yi - 2 * $xi - $intercept}}]
}

# square-law error: the largest deviation from the fit
proc chain::square_law {amplitudes outputs zero} {
    set worst 0.0
    foreach deviation [square_law_deviations $amplitudes $outputs $zero] {
        set worst [expr {max($worst, abs($deviation))}]
    }
    return $worst
}

# gating: output of pulses outside the window as a share of the in-gate one
proc chain::gating {in_gate early late zero} {
    set wanted [expr {$in_gate - $zero}]
    if {$wanted <= 0} {
        error "the in-gate pulse gave no output above the zero frame"
    }
    set early_pct [expr {100 * abs($early - $zero) / $wanted}]
    set late_pct [expr {100 * abs($late - $zero) / $wanted}]
    return [dict create early_pct $early_pct late_pct $late_pct leak_pct [expr {max($early_pct, $late_pct)}]]
}

# the value furthest from zero, sign kept: the worst pedestal of the quiet frames after large echoes
proc chain::furthest {values} {
    if {![llength $values]} {
        error "no frames to judge"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# largest excursion of a column from the given time on
proc chain::excursion {table column from} {
    set values {}
    foreach time [dict get $table time] value [dict get $table $column] {
        if {$time >= $from} {
            lappend values $value
        }
    }
    if {![llength $values]} {
        error "no rows after $from"
    }
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

# amplitudes of the square-law run: 2 dB apart from 3.00 to 30.0 mV
proc chain::square_law_amplitudes {} {
    set amplitudes {}
    for {set step 0} {$step <= 10} {incr step} {
        lappend amplitudes [expr {3.0e-3 * pow(10, $step / 10.0)}]
    }
    return $amplitudes
}

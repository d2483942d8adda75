# Block characterisation for the channel model, from tables that ngspice's wrdata writes

namespace eval model {}

# times at which a sampled signal crosses a level, in the given direction (rise or fall)
proc model::crossings {times values level direction} {
    set found {}
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne {}} {
            set up [expr {$previous_value < $level && $value >= $level}]
            set down [expr {$previous_value > $level && $value <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                lappend found [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

# trapezoidal integral and first moment of a sampled signal between two times, with the ends interpolated
proc model::moments {times values from to} {
    if {$to <= $from} {
        error "empty span from $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "span $from to $to lies outside the table"
    }
    set area 0.0
    set moment 0.0
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne {} && $time > $from && $previous_time < $to} {
            set t0 [expr {max($previous_time, $from)}]
            set t1 [expr {min($time, $to)}]
            set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
            set v0 [expr {$previous_value + $slope * ($t0 - $previous_time)}]
            set v1 [expr {$previous_value + $slope * ($t1 - $previous_time)}]
            set area [expr {$area + ($v0 + $v1) / 2.0 * ($t1 - $t0)}]
            set moment [expr {$moment + $v0 * ($t1 ** 2 - $t0 ** 2) / 2.0
                + $slope * (($t1 ** 3 - $t0 ** 3) / 3.0 - $t0 * ($t1 ** 2 - $t0 ** 2) / 2.0)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return [list $area $moment]
}

proc model::integral {times values from to} {
    return [lindex [moments $times $values $from $to] 0]
}

# centre of area
proc model::centroid {times values from to} {
    lassign [moments $times $values $from $to] area moment
    if {$area == 0} {
        error "no area to take a centroid of between $from and $to"
    }
    return [expr {$moment / $area}]
}

# the difference of two columns, or of one column and the same column a fixed time earlier (a reference frame)
proc model::difference {table plus minus} {
    return [lmap a [dict get $table $plus] b [dict get $table $minus] {expr {$a - $b}}]
}

proc model::shifted_difference {times values shift} {
    set result {}
    set index 0
    set count [llength $times]
    foreach time $times value $values {
        set earlier [expr {$time - $shift}]
        while {$index < $count - 1 && [lindex $times $index+1] <= $earlier} {
            incr index
        }
        if {$earlier < [lindex $times 0]} {
            lappend result 0.0
            continue
        }
        set t0 [lindex $times $index]
        set v0 [lindex $values $index]
        if {$index < $count - 1} {
            set t1 [lindex $times $index+1]
            set v1 [lindex $values $index+1]
            set v0 [expr {$v0 + ($v1 - $v0) * ($earlier - $t0) / ($t1 - $t0)}]
        }
        lappend result [expr {double($value - $v0)}]
    }
    return $result
}

# LNA: gain at the carrier, and the 3 dB edges around the peak, from gain in dB against frequency in Hz; the
# voltage gain from rf_in may have no lower edge at all (the common-gate path is DC coupled), and band_low_hz is
# then empty
proc model::lna_band {frequencies gains_db carrier} {
    if {[llength $frequencies] != [llength $gains_db] || [llength $frequencies] < 3} {
        error "the LNA's gain needs three or more frequencies, each with a gain"
    }
    set peak [tcl::mathfunc::max {*}$gains_db]
    set peak_index [lsearch -exact -real $gains_db $peak]
    set level [expr {$peak - 3.0}]

    set carrier_gain {}
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] g0 [lrange $gains_db 0 end-1] g1 [lrange $gains_db 1 end] {
        if {$f0 <= $carrier && $carrier <= $f1} {
            set carrier_gain [expr {$g0 + ($g1 - $g0) * ($carrier - $f0) / ($f1 - $f0)}]
            break
        }
    }
    if {$carrier_gain eq {}} {
        error "the carrier at $carrier Hz lies outside the LNA's sweep"
    }

    set low [crossings [lrange $frequencies 0 $peak_index] [lrange $gains_db 0 $peak_index] $level rise]
    set high [crossings [lrange $frequencies $peak_index end] [lrange $gains_db $peak_index end] $level fall]
    if {![llength $high]} {
        error "the LNA's gain does not fall 3 dB below its peak above it within the sweep"
    }
    set high [lindex $high 0]
    if {$high <= $carrier} {
        error "the LNA's upper band edge at $high Hz lies below the carrier"
    }
    return [dict create gain_db $carrier_gain band_low_hz [lindex $low end] band_high_hz $high peak_db $peak]
}

# squared Gaussian envelope of unit peak and the given full width at half maximum, integrated over time: the
# squarer's response in its square-law region is k/2 times this times the peak squared
proc model::envelope {time fwhm} {
    return [expr {exp(-2.772588722 * ($time / $fwhm) ** 2)}]
}

# integral over the echo of the squarer's carrier-averaged output, k * vc^2 * (1 - 1 / sqrt(1 + (V / vc)^2)), for
# an envelope V of the given peak; vc = 0 stands for no compression (k * V^2 / 2)
proc model::squarer_area {conversion compression peak fwhm} {
    set step [expr {$fwhm / 200.0}]
    set area 0.0
    for {set index -1000} {$index <= 1000} {incr index} {
        set level [expr {$peak * [envelope [expr {$index * $step}] $fwhm]}]
        if {$compression > 0} {
            set area [expr {$area + $compression ** 2 * (1.0 - 1.0 / sqrt(1.0 + ($level / $compression) ** 2))}]
        } else {
            set area [expr {$area + $level ** 2 / 2.0}]
        }
    }
    return [expr {$conversion * $area * $step}]
}

# conversion and compression voltage from the squarer's output area at a small and a large input peak; a large
# point at or above the square law gives no compression (0)
proc model::fit_squarer {small_peak small_area large_peak large_area fwhm} {
    foreach value [list $small_peak $small_area $large_peak $large_area $fwhm] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    if {$small_peak <= 0 || $large_peak <= $small_peak} {
        error "the squarer needs a small and a larger input peak, not $small_peak and $large_peak"
    }
    if {$small_area <= 0 || $large_area <= 0} {
        error "the squarer's output areas ($small_area and $large_area) must be positive"
    }
    set wanted [expr {($large_area / $small_area) * ($small_peak / $large_peak) ** 2}]
    if {$wanted >= 1.0} {
        set compression 0.0
    } else {
        # the ratio rises with vc towards 1, so bisect on log vc between a tenth of the small peak and 1000 V
        set low [expr {log($small_peak / 10.0)}]
        set high [expr {log(1000.0)}]
        set ideal [expr {[squarer_area 1.0 0 $large_peak $fwhm] / [squarer_area 1.0 0 $small_peak $fwhm]}]
        for {set pass 0} {$pass < 60} {incr pass} {
            set middle [expr {($low + $high) / 2.0}]
            set vc [expr {exp($middle)}]
            set ratio [expr {[squarer_area 1.0 $vc $large_peak $fwhm] / [squarer_area 1.0 $vc $small_peak $fwhm] / $ideal}]
            if {$ratio < $wanted} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set compression [expr {exp(($low + $high) / 2.0)}]
    }
    set conversion [expr {$small_area / [squarer_area 1.0 $compression $small_peak $fwhm]}]
    return [dict create conversion_v_per_v2 $conversion compression_v $compression]
}

# Gm*T/C and the leak outside the window from two frames, each a dict of delta_vint (vint above the zero frame's),
# inside (the held gates' change integrated over the window) and outside (integrated from reset release to the
# read, less the window): delta_vint = gm_over_c * (inside + leak * outside), and gm_t_over_c = gm_over_c * window
proc model::fit_integrator {in_gate outside_gate window} {
    foreach frame [list $in_gate $outside_gate] {
        foreach key {delta_vint inside outside} {
            if {![dict exists $frame $key] || ![string is double -strict [dict get $frame $key]]} {
                error "a frame lacks a number for $key"
            }
        }
    }
    set a1 [dict get $in_gate inside]
    set b1 [dict get $in_gate outside]
    set y1 [dict get $in_gate delta_vint]
    set a2 [dict get $outside_gate inside]
    set b2 [dict get $outside_gate outside]
    set y2 [dict get $outside_gate delta_vint]
    set determinant [expr {$a1 * $b2 - $a2 * $b1}]
    if {abs($determinant) <= 1e-6 * abs($a1 * $b2) || $determinant == 0} {
        error "the two frames do not separate the window from the leak"
    }
    # unknowns: g = Gm/C and h = Gm/C * leak
    set g [expr {($y1 * $b2 - $y2 * $b1) / $determinant}]
    set h [expr {($a1 * $y2 - $a2 * $y1) / $determinant}]
    if {$g <= 0} {
        error "Gm/C comes out at $g, not positive"
    }
    return [dict create gm_t_over_c [expr {$g * $window}] leak_ratio [expr {$h / $g}]]
}

# Gm*T/C at small output and the integrator's compression voltage vs from a small and a larger in-gate frame (dicts
# as above), with the leak already known: the output gains (1 - v / vs) of the linear step, so that a frame whose
# linear output is x ends at vs * (1 - exp(-x / vs)); a larger frame at or above proportion gives vs = 0 (none)
# and Gm*T/C from the larger frame
proc model::fit_compressed_integrator {small larger window leak} {
    foreach frame [list $small $larger] {
        foreach key {delta_vint inside outside} {
            if {![dict exists $frame $key] || ![string is double -strict [dict get $frame $key]]} {
                error "a frame lacks a number for $key"
            }
        }
    }
    set input_small [expr {[dict get $small inside] + $leak * [dict get $small outside]}]
    set input_larger [expr {[dict get $larger inside] + $leak * [dict get $larger outside]}]
    set output_small [dict get $small delta_vint]
    set output_larger [dict get $larger delta_vint]
    if {$input_small <= 0 || $input_larger <= $input_small || $output_small <= 0 || $output_larger <= 0} {
        error "the integrator needs a small and a larger frame with positive inputs and outputs"
    }
    if {$output_larger / $output_small >= $input_larger / $input_small} {
        set vs 0.0
        set g [expr {$output_larger / $input_larger}]
    } else {
        # vs above the larger output: the small frame's predicted output falls from the larger output towards
        # proportion as vs grows, so bisect on log(vs - output_larger)
        set low [expr {log($output_larger * 1e-6)}]
        set high [expr {log(1000.0)}]
        for {set pass 0} {$pass < 80} {incr pass} {
            set middle [expr {($low + $high) / 2.0}]
            set vs [expr {$output_larger + exp($middle)}]
            set g [expr {-$vs / $input_larger * log(1.0 - $output_larger / $vs)}]
            set predicted [expr {$vs * (1.0 - exp(-$g * $input_small / $vs))}]
            if {$predicted > $output_small} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set vs [expr {$output_larger + exp(($low + $high) / 2.0)}]
        set g [expr {-$vs / $input_larger * log(1.0 - $output_larger / $vs)}]
    }
    return [dict create gm_t_over_c [expr {$g * $window}] compression_v $vs]
}

# the balance point of a swept difference: where it crosses zero, in the sweep's unit
proc model::balance {sweep values} {
    set rise [crossings $sweep $values 0.0 rise]
    set fall [crossings $sweep $values 0.0 fall]
    set found [concat $rise $fall]
    if {[llength $found] != 1} {
        error "the swept difference crosses zero [llength $found] times, not once"
    }
    return [lindex $found 0]
}

# amplitudes 2 dB apart, ending at top and going down the given number of steps, in ascending order
proc model::ladder {top steps} {
    set amplitudes {}
    for {set step $steps} {$step >= 0} {incr step -1} {
        lappend amplitudes [expr {$top * pow(10, -$step / 10.0)}]
    }
    return $amplitudes
}

# vint - vrst in mV of each frame from the model testbench's output, in frame order
proc model::read_frames {text count} {
    set outputs {}
    foreach line [split $text "\n"] {
        if {[regexp {^frame (\d+) amplitude_mv (\S+) vint_mv (\S+) hit ([01])$} $line -> frame amplitude vint hit]} {
            if {$frame != [llength $outputs] || ![string is double -strict $vint]} {
                error "garbled model output: $line"
            }
            lappend outputs $vint
        }
    }
    if {[llength $outputs] != $count} {
        error "the model reported [llength $outputs] frames, not $count"
    }
    if {![regexp -line {^model_failures = (\d+)$} $text -> failures]} {
        error "the model gave no count of failures"
    }
    if {$failures != 0} {
        error "the model's testbench found $failures failures"
    }
    return $outputs
}

# agreement in dB of two outputs above their zero frames, as a magnitude
proc model::agreement_db {model_output transistor_output} {
    if {$model_output <= 0 || $transistor_output <= 0} {
        error "agreement needs two positive outputs, not $model_output and $transistor_output"
    }
    return [expr {abs(20.0 * log10(double($model_output) / $transistor_output))}]
}

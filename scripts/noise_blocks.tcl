# Noise by block from the raw files of benches/datasheet/noise_blocks.sp: tclsh scripts/noise_blocks.tcl
# Each source's density is weighted as the noise bench weights the total, so the blocks add up to its two parts.

namespace eval noise {
    variable window_s 4.4e-9
    variable corner_hz [expr {1 / (2 * acos(-1) * 16e-9)}]
}

# names and values of a real raw file that ngspice wrote in binary
proc noise::read_raw {path} {
    if {![file readable $path]} {
        error "no raw file at $path"
    }
    set stream [open $path rb]
    set data [read $stream]
    close $stream
    set at [string first "Binary:\n" $data]
    if {$at < 0} {
        error "$path is not a binary raw file"
    }
    set header [string range $data 0 $at-1]
    if {![regexp {No\. Variables: (\d+)} $header -> count] || ![regexp {No\. Points: (\d+)} $header -> points]} {
        error "$path has no variable or point count"
    }
    if {![regexp {Flags: real} $header]} {
        error "$path does not hold real data"
    }
    set names {}
    foreach line [split $header "\n"] {
        if {[regexp {^\s+(\d+)\s+(\S+)\s+\S+} $line -> index name]} {
            lappend names $name
        }
    }
    if {[llength $names] != $count} {
        error "$path names [llength $names] variables of $count"
    }
    binary scan [string range $data [expr {$at + 8}] end] q* values
    if {[llength $values] != $count * $points} {
        error "$path holds [llength $values] values for $count variables at $points points"
    }
    return [list $names $points $values]
}

# the block of a noise source: the core's leaf, the bias block, or the bench
proc noise::block {name} {
    set path [split [regsub {^onoise_[a-z]\.} $name ""] .]
    switch -glob -- [lindex $path 0]/[lindex $path 1] {
        xcore/xsquarer {return squarer}
        xcore/xintegrator {return integrator}
        xcore/xcomparator {return comparator}
        xcore/* {return core}
        xbias/* {return bias}
        default {return bench}
    }
}

# integrated weighted variance of each block's sources; a device's parts are left out where its total is given,
# and the blocks must add up to the total spectrum
proc noise::by_block {raw weight} {
    lassign $raw names points values
    set count [llength $names]
    set known [dict create]
    foreach name $names {
        dict set known $name 1
    }
    set sources {}
    set total_index -1
    foreach name $names index [lsearch -all $names *] {
        if {$name eq "onoise_spectrum"} {
            set total_index $index
        }
        if {![string match onoise_?.* $name]} {
            continue
        }
        if {[regexp {^(.*)_[a-z0-9]+$} $name -> owner] && [dict exists $known $owner]} {
            continue
        }
        lappend sources $index [block $name]
    }
    if {$total_index < 0 || ![llength $sources]} {
        error "no total or no sources in the raw file"
    }

    set frequency_index [lsearch -exact $names frequency]
    set first [lindex $values $frequency_index]
    set last [lindex $values [expr {($points - 1) * $count + $frequency_index}]]
    set step [expr {($last - $first) / $points}]
    set blocks [dict create]
    foreach {index block} $sources {
        dict set blocks $block 0.0
    }
    set total 0.0
    for {set point 0} {$point < $points} {incr point} {
        set base [expr {$point * $count}]
        set w [{*}$weight [lindex $values [expr {$base + $frequency_index}]]]
        foreach {index block} $sources {
            set density [lindex $values [expr {$base + $index}]]
            dict set blocks $block [expr {[dict get $blocks $block] + $density * $density * $w * $step}]
        }
        set density [lindex $values [expr {$base + $total_index}]]
        set total [expr {$total + $density * $density * $w * $step}]
    }
    set sum [tcl::mathop::+ {*}[dict values $blocks]]
    if {abs($sum - $total) > 0.01 * $total} {
        error "the blocks add up to $sum of a total $total"
    }
    return [list $blocks $total]
}

proc noise::window_weight {frequency} {
    variable window_s
    return [expr {4 * sin(acos(-1) * $frequency * $window_s) ** 2}]
}

proc noise::highpass_weight {frequency} {
    variable corner_hz
    set ratio [expr {($frequency / $corner_hz) ** 2}]
    return [expr {$ratio / (1 + $ratio)}]
}

proc noise::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    set log [file join $folder run.log]
    if {![file readable $log] || ![regexp -line {^az_gain = ([-+0-9.eE]+)$} [read [set stream [open $log r]]] -> gain]} {
        error "no az_gain in $log"
    }
    close $stream

    lassign [noise::by_block [noise::read_raw [file join $folder noise_window.raw]] noise::window_weight] blocks total
    dict for {block variance} $blocks {
        noise::figure window_${block}_uv [expr {1e6 * sqrt($variance)}]
    }
    noise::figure window_uv [expr {1e6 * sqrt($total)}]

    lassign [noise::by_block [noise::read_raw [file join $folder noise_frozen.raw]] noise::highpass_weight] blocks total
    dict for {block variance} $blocks {
        noise::figure frozen_${block}_uv [expr {1e6 * $gain * sqrt($variance)}]
    }
    noise::figure frozen_uv [expr {1e6 * $gain * sqrt($total)}]
}

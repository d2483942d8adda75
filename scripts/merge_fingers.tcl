# Parallel fingers of the extracted core as one device each: tclsh scripts/merge_fingers.tcl [-fingers] IN OUT
# Magic extracts every finger of a generated MOS as its own transistor, which made the chain benches several
# times slower. Fingers with the same gate, bulk, length and model whose source and drain are the same pair of
# nets are summed into one device (w, ad, as, pd, ps and ng added); a dummy whose drain, gate and source are
# one net is dropped, as LVS drops it. Every other line, capacitors and resistors among them, is kept as it is.

proc value {text} {
    if {![regexp {^([-+0-9.eE]+)([a-zA-Z]*)$} $text -> number suffix]} {
        error "not a number: $text"
    }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3]
    set suffix [string tolower $suffix]
    if {![dict exists $scale $suffix]} {
        error "unknown suffix in $text"
    }
    return [expr {$number * [dict get $scale $suffix]}]
}

# continuation lines joined to the line they continue
proc join_continued {lines} {
    set joined {}
    foreach line $lines {
        if {[string match +* $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

# a MOS line as a dict (name, drain, gate, source, bulk, model, params), or an empty dict for any other line
proc device {line} {
    set fields [regexp -inline -all {\S+} $line]
    if {![regexp {^[Xx]} $line] || ![regexp {^sg13_(lv|hv)_(n|p)mos$} [lindex $fields 5]]} {
        return {}
    }
    set params [dict create]
    foreach pair [lrange $fields 6 end] {
        if {![regexp {^([a-z_]+)=(.+)$} $pair -> key text]} {
            error "unparsed parameter '$pair' in: $line"
        }
        dict set params $key $text
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $params $key]} {
            error "no $key in: $line"
        }
    }
    lassign $fields name drain gate source bulk model
    return [dict create name $name drain $drain gate $gate source $source bulk $bulk model $model params $params]
}

proc shorted {device} {
    expr {[dict get $device drain] eq [dict get $device source] && [dict get $device drain] eq [dict get $device gate]}
}

# the fingers of one device share this key: source and drain as an ordered pair, so that a finger drawn the
# other way round joins its device
proc device_key {device} {
    dict with device {
        set ends [lsort [list $drain $source]]
        return [list {*}$ends $gate $bulk $model [dict get $params l]]
    }
}

proc finger_count {device} {
    set params [dict get $device params]
    if {[dict exists $params m] && [dict get $params m] != 1} {
        error "a multiplier other than 1 in: [dict get $device name]"
    }
    expr {[dict exists $params ng] ? [dict get $params ng] : 1}
}

# Magic writes the whole Metal1 of a net as the source junction of a device whose drain and source are that net
# (several um2 where a finger's end diffusion has a fraction of one). Such a finger gets the end diffusion that
# the kit's model gives a single finger, w times z1 = 0.34 um deep, which is also what Magic reads for its drain.
proc tie_sources {lines} {
    set depth 0.34e-6
    set narrowest 0.15e-6
    set result {}
    foreach line [join_continued $lines] {
        set device [device $line]
        if {![dict size $device] || [shorted $device] || [dict get $device drain] ne [dict get $device source]} {
            lappend result $line
            continue
        }
        if {[finger_count $device] != 1} {
            error "a tied device of more than one finger: [dict get $device name]"
        }
        set width [expr {max([value [dict get $device params w]], $narrowest)}]
        set line [regsub { as=\S+} $line [format " as=%.6gp" [expr {$width * $depth * 1e12}]]]
        set line [regsub { ps=\S+} $line [format " ps=%.6gu" [expr {2 * ($width + $depth) * 1e6}]]]
        lappend result $line
    }
    return $result
}

# w, ad, as, pd, ps and ng of a finger, the areas and perimeters with source and drain in key order
proc finger_sums {device} {
    set params [dict get $device params]
    set swapped [expr {[string compare [dict get $device drain] [dict get $device source]] > 0}]
    set area [list [dict get $params ad] [dict get $params as]]
    set perimeter [list [dict get $params pd] [dict get $params ps]]
    if {$swapped} {
        set area [lreverse $area]
        set perimeter [lreverse $perimeter]
    }
    list [value [dict get $params w]] [value [lindex $area 0]] [value [lindex $area 1]] \
        [value [lindex $perimeter 0]] [value [lindex $perimeter 1]] [finger_count $device]
}

proc device_line {name drain gate source bulk model length sums rest {multiplier {}}} {
    lassign $sums w ad as pd ps fingers
    set line [format "%s %s %s %s %s %s w=%.6gu l=%s ng=%d" $name $drain $gate $source $bulk $model \
        [expr {$w * 1e6}] $length $fingers]
    if {$multiplier ne {}} {
        append line [format " m=%.10g" $multiplier]
    }
    append line [format " ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu" \
        [expr {$ad * 1e12}] [expr {$as * 1e12}] [expr {$pd * 1e6}] [expr {$ps * 1e6}]]
    dict for {key text} $rest {
        append line " $key=$text"
    }
    return $line
}

proc merge {lines} {
    set kept {}
    set devices [dict create]
    set order {}
    foreach line [join_continued $lines] {
        set device [device $line]
        if {![dict size $device]} {
            lappend kept $line
            continue
        }
        if {[shorted $device]} {
            continue
        }
        set key [device_key $device]
        set sums [finger_sums $device]
        if {[dict exists $devices $key]} {
            set sums [lmap a [dict get $devices $key sums] b $sums {expr {$a + $b}}]
            dict set devices $key sums $sums
        } else {
            set rest [dict remove [dict get $device params] w l ad as pd ps ng m]
            dict set devices $key [dict create name [dict get $device name] sums $sums rest $rest]
            lappend order $key
        }
    }

    # the merged devices go in before .ends
    set merged {}
    foreach key $order {
        lassign $key drain source gate bulk model length
        dict with devices $key {
            lappend merged [device_line $name $drain $gate $source $bulk $model $length $sums $rest]
        }
    }
    set at [lsearch -regexp $kept {^\.ends}]
    if {$at < 0} {
        error "no .ends in the netlist"
    }
    return [linsert $kept $at {*}$merged]
}

# One line a finger for the extraction check (-fingers). The kit's model divides a device's outer gate fringe
# (cfrw) by ng, so a finger written as a device of its own would carry a whole device's fringe. Each finger is
# therefore written as its share of the device that its key gathers (w and ng of the device, m = 1/ng, areas and
# perimeters times ng), which the model evaluates as that device split ng ways. Shorted dummies stay as they are.
proc shares {lines} {
    set lines [join_continued $lines]
    set counts [dict create]
    foreach line $lines {
        set device [device $line]
        if {[dict size $device] && ![shorted $device]} {
            dict incr counts [device_key $device] [finger_count $device]
        }
    }
    if {[lsearch -regexp $lines {^\.ends}] < 0} {
        error "no .ends in the netlist"
    }

    set result {}
    foreach line $lines {
        set device [device $line]
        if {![dict size $device] || [shorted $device]} {
            lappend result $line
            continue
        }
        set fingers [dict get $counts [device_key $device]]
        set own [finger_count $device]
        set params [dict get $device params]
        set sums {}
        foreach key {w ad as pd ps} {
            lappend sums [expr {[value [dict get $params $key]] * $fingers / $own}]
        }
        lappend sums $fingers
        dict with device {
            lappend result [device_line $name $drain $gate $source $bulk $model [dict get $params l] $sums \
                [dict remove $params w l ad as pd ps ng m] [expr {double($own) / $fingers}]]
        }
    }
    return $result
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set mode merge
    if {[lindex $argv 0] eq "-fingers"} {
        set mode shares
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/merge_fingers.tcl \[-fingers\] IN OUT"
        exit 2
    }
    lassign $argv input output
    set stream [open $input r]
    set lines [split [string trimright [read $stream] "\n"] "\n"]
    close $stream
    set result [$mode [tie_sources $lines]]
    set stream [open $output w]
    puts $stream "* Generated by scripts/merge_fingers.tcl from $input; do not edit"
    puts $stream [join $result "\n"]
    close $stream
}

# vint - vrst of the core bench on both extracted netlists, side by side: tclsh scripts/extract_table.tcl DIR CORNER...
# DIR holds fingers_CORNER.log and merged_CORNER.log, each what signoff sim printed for the core bench. The table
# goes to stdout; the exit status is 1 where the two differ by more than the bound at any amplitude.

set bound_db 0.2
set points 11

# the figures of one run, from signoff's line "core CORNER: name=value, ..."
proc figures {text corner} {
    set found [regexp -all -inline -line "^core $corner: (.*)\$" $text]
    if {[llength $found] != 2} {
        error "no single line of figures for core at $corner"
    }
    set result [dict create]
    foreach pair [split [lindex $found 1] ,] {
        if {![regexp {^\s*([a-z0-9_]+)=([-+0-9.eE]+)\s*$} $pair -> name value] || ![string is double -strict $value]} {
            error "unparsed figure '[string trim $pair]' at $corner"
        }
        dict set result $name $value
    }
    return $result
}

proc figure {run name corner side} {
    if {![dict exists $run $name]} {
        error "no $name for the $side netlist at $corner"
    }
    return [dict get $run $name]
}

# rows of corner, amplitude, per-finger and merged vint - vrst in mV, and their difference in dB
proc rows {fingers merged corner} {
    set rows {}
    for {set point 1} {$point <= $::points} {incr point} {
        set name [format vint_%02d_mv $point]
        set finger [figure $fingers $name $corner per-finger]
        set whole [figure $merged $name $corner merged]
        if {$finger <= 0 || $whole <= 0} {
            error "$name is not above vrst at $corner ($finger and $whole mV)"
        }
        set amplitude [expr {3.0 * 10 ** (($point - 1) / 10.0)}]
        lappend rows [list $corner $amplitude $finger $whole [expr {20 * log10($whole / $finger)}]]
    }
    return $rows
}

proc worst {rows} {
    set worst [lindex $rows 0]
    foreach row $rows {
        if {abs([lindex $row end]) > abs([lindex $worst end])} {
            set worst $row
        }
    }
    return $worst
}

proc table {rows summaries} {
    set lines [list "vint - vrst (mV) of the core bench at each echo amplitude (mV), and merged against per-finger (dB)" ""]
    lappend lines [format "%-8s %9s %11s %11s %10s" corner amplitude per-finger merged difference]
    foreach row $rows {
        lappend lines [format "%-8s %9.2f %11.2f %11.2f %10.3f" {*}$row]
    }
    lappend lines ""
    lappend lines [format "%-8s %-10s %11s %11s" corner figure per-finger merged]
    foreach summary $summaries {
        lappend lines [format "%-8s %-10s %11.3f %11.3f" {*}$summary]
    }
    join $lines "\n"
}

proc read_run {directory side corner} {
    set path [file join $directory ${side}_$corner.log]
    if {![file readable $path]} {
        error "no run log $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    figures $text $corner
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh scripts/extract_table.tcl DIR CORNER..."
        exit 2
    }
    set directory [lindex $argv 0]
    set rows {}
    set summaries {}
    foreach corner [lrange $argv 1 end] {
        set fingers [read_run $directory fingers $corner]
        set merged [read_run $directory merged $corner]
        lappend rows {*}[rows $fingers $merged $corner]
        foreach name {vint30_mv zero_mv error_db} {
            lappend summaries [list $corner $name [figure $fingers $name $corner per-finger] \
                [figure $merged $name $corner merged]]
        }
    }
    puts [table $rows $summaries]
    lassign [worst $rows] corner amplitude - - difference
    puts [format "\nlargest difference %.3f dB at %.2f mV, %s" $difference $amplitude $corner]
    if {abs($difference) > $bound_db} {
        puts "the merged netlist is more than $bound_db dB from the per-finger one"
        exit 1
    }
}

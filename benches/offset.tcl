# Comparator offset, kickback, decision time and power at the integrator's own reset level. Two decks share the
# corner and the mismatch sample: benches/offset_vrst.sp takes the operating point of the integrator in reset, and
# benches/offset.sp runs the comparator's ramps with vrst held at that level. The integrator only sets a DC level
# here, and simulating it through the ramps took about a third of the run.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts loop_break.tcl]

foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        error "$name is not set"
    }
}

# a deck from a template: its title, the corner's header and netlist, the given parameters, then the rest
proc compose {template name params} {
    global root env
    set stream [open [file join $root benches $template] r]
    set lines [split [read $stream] "\n"]
    close $stream
    set deck [file join $env(SIGNOFF_DIR) $name]
    set stream [open $deck w]
    puts $stream [lindex $lines 0]
    puts $stream ".include $env(SIGNOFF_HEADER)"
    puts $stream ".include $env(SIGNOFF_NETLIST)"
    dict for {key value} $params {
        puts $stream ".param $key=$value"
    }
    puts $stream [join [lrange $lines 1 end] "\n"]
    close $stream
    return $deck
}

set level [dict get [loop_break::run [compose offset_vrst.sp offset_vrst.sp {}] {vrst_level}] vrst_level]
set figures {vcm_mv offset_mv kick_mv decision_ps power_uw}
set values [loop_break::run [compose offset.sp offset_run.sp [dict create vrst_level $level]] $figures]
foreach name $figures {
    puts "$name = [dict get $values $name]"
}

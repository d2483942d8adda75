# Loop gain of a feedback loop: the loop is opened inside a subcircuit, where one device's terminal leaves its net
# for a new port and the net that drove it becomes a port too, and closed again through Tian's probes
# (benches/tian.spice).

namespace eval loop_break {}

# text of .subckt NAME ... .ends NAME from a netlist, with continuation lines joined
proc loop_break::subcircuit {netlist name} {
    set text [string map {"\n+" " "} $netlist]
    set found {}
    set inside 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            set inside 1
        }
        if {$inside} {
            lappend found $line
            if {$first eq ".ends"} {
                return [join $found "\n"]
            }
        }
    }
    error "the netlist has no .subckt $name"
}

# the subcircuit renamed NAME_open, with terminal 'index' (0 = drain) of DEVICE moved from NET to a new net
# loop_load, and NET and loop_load added as ports
proc loop_break::open_terminal {netlist name device index net} {
    set lines [split [subcircuit $netlist $name] "\n"]
    set header [lindex $lines 0]
    set body {}
    set moved 0
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] $device]} {
            set position [expr {$index + 1}]
            if {![string equal -nocase [lindex $words $position] $net]} {
                error "$device terminal $index is on [lindex $words $position], not $net"
            }
            set words [lreplace $words $position $position loop_load]
            set line [join $words " "]
            incr moved
        }
        lappend body $line
    }
    if {$moved != 1} {
        error "$name has $moved devices named $device"
    }
    set words [regexp -all -inline {\S+} $header]
    set header [join [concat [list .subckt ${name}_open] [lrange $words 2 end] [list $net loop_load]] " "]
    set body [lreplace $body end end ".ends ${name}_open"]
    return [join [concat [list $header] $body] "\n"]
}

# runs a deck and returns the values of the named measures, failing on any ngspice error
proc loop_break::run {deck names} {
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $deck: $message"
    }
    set stream [open $log r]
    set text [read $stream]
    close $stream
    if {[regexp -line {^(Error|ERROR).*$} $text line]} {
        error "ngspice on $deck: $line"
    }
    set values {}
    foreach name $names {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "$log has no value for $name"
        }
        dict set values $name $value
    }
    return $values
}

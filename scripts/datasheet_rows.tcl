# The datasheet's table of rows from a finished signoff run: tclsh scripts/datasheet_rows.tcl > doc/datasheet_rows.rst
# Run from the root of the clone that ran `make check`; it reads signoff/*.toml and build/signoff/NAME/.

package require json
package require csv

namespace eval rows {
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}
}

# the [[spec]] tables of a TOML file, each a dict of its one-line keys
proc rows::specs {path} {
    if {![file readable $path]} {
        error "no configuration at $path"
    }
    set stream [open $path r]
    set lines [split [read $stream] "\n"]
    close $stream
    set specs {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend specs $current
            }
            set inside [expr {$line eq {[[spec]]}}]
            set current [dict create]
            continue
        }
        if {$inside && [regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            if {[regexp {^"(.*)"$} $value -> text]} {
                set value $text
            }
            dict set current $key $value
        }
    }
    if {$inside} {
        lappend specs $current
    }
    return $specs
}

# values.csv of a run: row -> list of {where value unit}
proc rows::values {path} {
    if {![file readable $path]} {
        error "no values at $path"
    }
    set stream [open $path r]
    set lines [split [string trim [read $stream]] "\n"]
    close $stream
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "$path: unparsed line '$line'"
        }
        lassign $fields row where value unit
        dict lappend values $row [list $where $value $unit]
    }
    return $values
}

# status and text of each row item in report.json's spec check
proc rows::verdicts {path} {
    if {![file readable $path]} {
        error "no report at $path"
    }
    set stream [open $path r]
    set report [json::json2dict [read $stream]]
    close $stream
    if {![dict exists $report checks spec items]} {
        error "$path has no spec check"
    }
    set verdicts [dict create]
    foreach item [dict get $report checks spec items] {
        dict set verdicts [dict get $item name] [list [dict get $item status] [dict get $item text]]
    }
    return $verdicts
}

# least, typical (tt) and largest over the corners, and the statistic of a mismatch row
proc rows::spread {entries} {
    variable corners
    set at_corners {}
    set typical {}
    set other {}
    foreach entry $entries {
        lassign $entry where value
        if {$where in $corners} {
            lappend at_corners $value
            if {$where eq "tt"} {
                set typical $value
            }
        } else {
            lappend other $value
        }
    }
    if {[llength $at_corners]} {
        return [list [tcl::mathfunc::min {*}$at_corners] $typical [tcl::mathfunc::max {*}$at_corners]]
    }
    if {[llength $other] == 1} {
        return [list {} [lindex $other 0] {}]
    }
    return [list [tcl::mathfunc::min {*}$other] {} [tcl::mathfunc::max {*}$other]]
}

# where each bench's figures come from
proc rows::netlist {figure} {
    set bench [lindex [split $figure .] 0]
    switch -- $bench {
        frontend {return "LNA schematic into the extracted core"}
        startup - bias {return "bias schematic"}
        noise - offset - loops {return "extracted core, bias schematic"}
        core {return "extracted core"}
        model {return "model, and the chain on the extracted core"}
        sequencer {return "RTL"}
        flow {return "routed sequencer"}
        default {return "LNA and bias schematics, extracted core"}
    }
}

proc rows::number {value} {
    if {$value eq {}} {
        return ""
    }
    return [format %.4g $value]
}

proc rows::limit {spec} {
    set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
    set parts {}
    if {[dict exists $spec min]} {
        lappend parts "at least [dict get $spec min]$unit"
    }
    if {[dict exists $spec max]} {
        lappend parts "at most [dict get $spec max]$unit"
    }
    if {![llength $parts]} {
        return "quoted"
    }
    return [join $parts ", "]
}

# a stretch row gates nothing and is no item of the spec check, so its figures are held to its bounds here
proc rows::status {spec verdicts pending config spread} {
    set name [dict get $spec name]
    if {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"} {
        lassign $spread least typical largest
        if {$least eq {} && $largest eq {}} {
            set least $typical
            set largest $typical
        }
        if {$least eq {}} {
            return "stretch, not run"
        }
        if {![dict exists $spec min] && ![dict exists $spec max]} {
            return "quoted"
        }
        if {([dict exists $spec min] && $least < [dict get $spec min]) || ([dict exists $spec max] && $largest > [dict get $spec max])} {
            return "stretch, missed"
        }
        return "stretch, met"
    }
    if {![dict exists $verdicts $name]} {
        return "not run"
    }
    lassign [dict get $verdicts $name] status
    if {$status eq "pass"} {
        return "met"
    }
    if {[lsearch -glob $pending "$config:spec:$name *"] >= 0} {
        return "unmet (pending)"
    }
    return "unmet"
}

proc rows::table {configs pending} {
    set lines {}
    lappend lines ".. list-table::" "   :header-rows: 1" "   :widths: 18 28 14 8 8 8 10 16" ""
    lappend lines "   * - Row" "     - What" "     - Limit" "     - Least" "     - Typical" "     - Largest" \
        "     - Status" "     - Netlist"
    foreach {config files} $configs {
        set values [values [file join build signoff $config spec values.csv]]
        set verdicts [verdicts [file join build signoff $config report.json]]
        foreach file $files {
            foreach spec [specs $file] {
                set name [dict get $spec name]
                set figures [expr {[dict exists $values $name] ? [spread [dict get $values $name]] : {{} {} {}}}]
                lassign $figures least typical largest
                set about [expr {[dict exists $spec about] ? [dict get $spec about] : ""}]
                lappend lines "   * - $name" "     - $about" "     - [limit $spec]" "     - [number $least]" \
                    "     - [number $typical]" "     - [number $largest]" \
                    "     - [status $spec $verdicts $pending $config $figures]" "     - [netlist [dict get $spec figure]]"
            }
        }
    }
    return [join $lines "\n"]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set stream [open signoff/pending r]
    set pending [split [read $stream] "\n"]
    close $stream
    set commit [exec git rev-parse --short HEAD]
    puts "..  Generated by scripts/datasheet_rows.tcl from the signoff run of make check at $commit; do not edit."
    puts ""
    puts [rows::table [list \
        radar_rx {signoff/radar_rx.limits.toml signoff/radar_rx.toml} \
        rx_core {signoff/rx_core.limits.toml}] $pending]
}

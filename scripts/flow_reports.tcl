# Figures of the stock flow's logs: detailed-route and antenna violations after the last pass

namespace eval flow_reports {}

proc flow_reports::read_log {path} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

# violations left by detailed routing: the last 'Number of violations = N' of the router
proc flow_reports::route_violations {text} {
    set counts [regexp -all -inline {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} $text]
    if {![llength $counts]} {
        error "the route log reports no violation count"
    }
    return [lindex $counts end]
}

# antenna violations of the last check: nets and pins
proc flow_reports::antenna_violations {text} {
    set nets [regexp -all -inline {\[INFO ANT-0002\] Found (\d+) net violations\.} $text]
    set pins [regexp -all -inline {\[INFO ANT-0001\] Found (\d+) pin violations\.} $text]
    if {![llength $nets] || ![llength $pins]} {
        error "the route log reports no antenna check"
    }
    return [expr {[lindex $nets end] + [lindex $pins end]}]
}

# Cost of a signoff run by bench, from each run's start and end: tclsh scripts/ci_cost.tcl FOLDER... (each a build/signoff/NAME of a whole run)

namespace eval cost {}

# every simulation, script or command under a run folder: its group and its seconds, from the command file
# (NAME.log.cmd) that signoff writes when it starts and the log (NAME.log) that it closes when it ends
proc cost::runs {folder} {
    if {![file isdirectory $folder]} {
        error "no run folder at $folder"
    }
    set runs {}
    foreach command [cost::find $folder *.log.cmd] {
        set log [file rootname $command]
        if {![file exists $log]} {
            error "no [file tail $log] beside $command"
        }
        set seconds [expr {[file mtime $log] - [file mtime $command]}]
        if {$seconds < 0} {
            error "$log is older than its command file"
        }
        lappend runs [list [cost::group $folder $command] $seconds [file dirname $command]]
    }
    if {![llength $runs]} {
        error "no runs under $folder"
    }
    return $runs
}

proc cost::find {folder name} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend found {*}[cost::find $path $name]
        } elseif {[string match $name [file tail $path]]} {
            lappend found $path
        }
    }
    return [lsort $found]
}

# spec/BENCH/... is a bench; a planted fault's copy is counted under the fault; anything else under its first folder
proc cost::group {folder command} {
    set parts [file split [string range $command [string length $folder] end]]
    set parts [lrange $parts 1 end]
    set fault [lsearch -glob $parts fault*]
    if {$fault >= 0} {
        return "[lindex $parts $fault]/[lindex $parts $fault+1]"
    }
    set spec [lsearch -exact $parts spec]
    if {$spec >= 0 && $spec + 1 < [llength $parts] - 1} {
        return [lindex $parts $spec+1]
    }
    return [lindex $parts 0]
}

# per group: runs (folders), the longest run in minutes and the minutes of all its runs; the logs of one folder
# (a deck and its post script, a command's own decks) make one run
proc cost::table {runs} {
    set folders [dict create]
    foreach run $runs {
        lassign $run group seconds folder
        dict set folders $group $folder [expr {[dict exists $folders $group $folder] ? [dict get $folders $group $folder] + $seconds : $seconds}]
    }
    set rows {}
    dict for {group times} $folders {
        set seconds [dict values $times]
        lappend rows [list $group [llength $seconds] [expr {[tcl::mathfunc::max {*}$seconds] / 60.0}] \
            [expr {[tcl::mathop::+ {*}$seconds] / 60.0}]]
    }
    return [lsort -real -decreasing -index 3 $rows]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {![llength $argv]} {
        puts stderr "usage: tclsh scripts/ci_cost.tcl FOLDER..."
        exit 2
    }
    set runs {}
    foreach folder $argv {
        lappend runs {*}[cost::runs $folder]
    }
    puts "| Bench | Runs | Longest run (min) | Minutes, all runs |"
    puts "|---|---|---|---|"
    set sum 0.0
    foreach row [cost::table $runs] {
        lassign $row group count longest total
        puts [format "| %s | %d | %.1f | %.1f |" $group $count $longest $total]
        set sum [expr {$sum + $total}]
    }
    puts [format "| total | | | %.1f |" $sum]
}

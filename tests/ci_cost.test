package require tcltest
namespace import tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts ci_cost.tcl]

# a run tree with the start and end of each run set by hand
proc make_run {root path start seconds} {
    set folder [file join $root {*}$path]
    file mkdir $folder
    close [open [file join $folder run.log.cmd] w]
    close [open [file join $folder run.log] w]
    file mtime [file join $folder run.log.cmd] $start
    file mtime [file join $folder run.log] [expr {$start + $seconds}]
}

# every tree of this file goes in one scratch folder, removed at the end
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ci_cost_[pid]]

proc fresh_tree {} {
    set root [file join $::scratch [clock microseconds]]
    file mkdir $root
    return $root
}

test cost-known {two detect runs and one squarelaw run add up by bench} -body {
    set root [fresh_tree]
    make_run $root {spec detect tt} 1000000 360
    make_run $root {spec detect sample_1} 1000000 120
    make_run $root {spec squarelaw tt} 1000000 300
    cost::table [cost::runs $root]
} -result {{detect 2 6.0 8.0} {squarelaw 1 5.0 5.0}}

test cost-longest-either-order {the longest run is found whichever comes first} -body {
    set first [fresh_tree]
    make_run $first {spec offset a} 1000000 30
    make_run $first {spec offset b} 1000000 90
    set second [fresh_tree]
    make_run $second {spec offset a} 1000000 90
    make_run $second {spec offset b} 1000000 30
    list [lindex [cost::table [cost::runs $first]] 0 2] [lindex [cost::table [cost::runs $second]] 0 2]
} -result {1.5 1.5}

test cost-fault-group {a planted fault's reruns count under the fault} -body {
    set root [fresh_tree]
    make_run $root {faults fault_1 spec startup tt} 1000000 60
    lindex [cost::table [cost::runs $root]] 0 0
} -result {faults/fault_1}

test cost-command-bench {a command bench's log counts as a run of its bench} -body {
    set root [fresh_tree]
    make_run $root {spec model tt} 1000000 180
    set folder [file join $root spec model tt]
    file rename [file join $folder run.log.cmd] [file join $folder command.log.cmd]
    file rename [file join $folder run.log] [file join $folder command.log]
    cost::table [cost::runs $root]
} -result {{model 1 3.0 3.0}}

test cost-no-log {a run that never closed its log fails} -body {
    set root [fresh_tree]
    file mkdir [file join $root spec detect tt]
    close [open [file join $root spec detect tt run.log.cmd] w]
    cost::runs $root
} -returnCodes error -match glob -result {no run.log beside *}

test cost-no-folder {a missing run folder fails} -body {
    cost::runs [file join $scratch nothing_here]
} -returnCodes error -match glob -result {no run folder at *}

test cost-empty {a folder with no runs fails} -body {
    cost::runs [fresh_tree]
} -returnCodes error -result {no runs under *} -match glob

file delete -force $scratch
cleanupTests

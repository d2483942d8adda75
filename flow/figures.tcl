# Sign-off figures of the routed sequencer, run in openroad after the flow:
# worst setup and hold slack over the slow and fast corners with the SDC's derate, and the violations left.

source [file join $::env(RADAR_ROOT) scripts flow_reports.tcl]

set results [file join $::env(WORK_HOME) results ihp-sg13g2 rx_sequencer base]
set logs [file join $::env(WORK_HOME) logs ihp-sg13g2 rx_sequencer base]
set libraries [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lib]

read_db [file join $results 6_final.odb]
define_corners slow fast
read_liberty -corner slow [file join $libraries sg13g2_stdcell_slow_1p08V_125C.lib]
read_liberty -corner fast [file join $libraries sg13g2_stdcell_fast_1p32V_m40C.lib]
read_sdc [file join $::env(RADAR_ROOT) flow constraint.sdc]
set_propagated_clock [all_clocks]
read_spef [file join $results 6_final.spef]

set setup {}
set hold {}
foreach corner {slow fast} {
    lappend setup [sta::worst_slack -max -corner $corner]
    lappend hold [sta::worst_slack -min -corner $corner]
    puts [format "setup_%s_ns = %.4f" $corner [lindex $setup end]]
    puts [format "hold_%s_ns = %.4f" $corner [lindex $hold end]]
}
puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]

set route [flow_reports::read_log [file join $logs 5_2_route.log]]
set routing [flow_reports::route_violations $route]
set antenna [flow_reports::antenna_violations $route]
puts "route_violations = $routing"
puts "antenna_violations = $antenna"
puts "violations = [expr {$routing + $antenna}]"

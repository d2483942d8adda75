# Loop gain of the bias's two beta multipliers: each loop is opened at the gate of its K device (xmn2 on ng, xmn6 on
# nf), closed again through Tian's voltage and current probes, and the larger of the two maxima is loop_gain.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts loop_break.tcl]

foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        error "$name is not set"
    }
}
set stream [open $env(SIGNOFF_NETLIST) r]
set netlist [read $stream]
close $stream

set gains {}
foreach {device net} {xmn2 ng xmn6 nf} {
    set deck [file join $env(SIGNOFF_DIR) bias_loop_$net.sp]
    set stream [open $deck w]
    puts $stream "radar_rx bias loop gain, opened at $device"
    puts $stream ".include $env(SIGNOFF_HEADER)"
    puts $stream [loop_break::open_terminal $netlist bias $device 1 $net]
    puts $stream [subst -nobackslashes {
vsupply vdd 0 {vdd}
xbias ib_lna ib_sq ib_int ib_cmp vdd 0 drive load bias_open

* the blocks' input mirrors
xlna_mirror ib_lna ib_lna vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 m=1
xsquarer_mirror ib_sq ib_sq vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=1
xintegrator_mirror ib_int ib_int vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 m=1
xcomparator_mirror ib_cmp ib_cmp vdd vdd sg13_lv_pmos w=8u l=1u ng=4 m=1

* Tian's probes at the break: a series voltage and a shunt current, each driven in turn
vprobe drive load dc 0 ac 0
iprobe 0 drive dc 0 ac 0

.control
set tian_drive = drive
set tian_from = 1k
set tian_to = 20g
.endc

.include [file join $root benches tian.spice]

.control
meas ac loop_gain max loop_magnitude
meas ac loop_gain_dc find loop_magnitude at=1k
.endc
.end}]
    close $stream

    set values [loop_break::run $deck {loop_gain loop_gain_dc}]
    dict for {name value} $values {
        puts "${name}_$net = $value"
    }
    lappend gains [dict get $values loop_gain]
}
puts "loop_gain = [tcl::mathfunc::max {*}$gains]"

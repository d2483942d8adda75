# The model bench: block runs on the netlists as signed off, the real-number model with their parameters, and a
# short chain at 20 mV on the same netlists, all at the corner that signoff sets

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts chain_measure.tcl]
source [file join $root scripts model_measure.tcl]

foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        error "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

proc figure {name value} {
    if {![string is double -strict $value]} {
        error "figure $name is '$value', not a number"
    }
    puts [format "%s = %.6g" $name $value]
}

proc read_text {path} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

proc write_text {path text} {
    set stream [open $path w]
    puts $stream $text
    close $stream
}

# a project file with its project includes written in place and $ROOT filled in, so that a deck in the run's own
# folder needs nothing from outside it but the header and the netlist
proc flatten {path} {
    global root
    set lines {}
    foreach line [split [read_text [file join $root $path]] "\n"] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> included] && [file pathtype $included] eq "relative"} {
            lappend lines "* $included" [flatten $included]
        } else {
            lappend lines [string map [list {$ROOT} $root] $line]
        }
    }
    return [join $lines "\n"]
}

# runs a deck in the run's folder; any ngspice error fails the bench
proc simulate {name text} {
    global folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    write_text $deck $text
    cd $folder
    if {[catch {exec ngspice -b $deck > $log 2>@1} message options]} {
        error "ngspice failed on $deck ([string trim $message]), see $log"
    }
    set output [read_text $log]
    foreach pattern {{^\s*(Error|ERROR)\b.*$} {.*[Tt]imestep too small.*} {.*simulation\(s\) aborted.*} {.*failed.*}} {
        if {[regexp -line $pattern $output line]} {
            error "ngspice on $deck: [string trim $line]"
        }
    }
    return $output
}

# a number that a deck echoed as "name = value"
proc echoed {log name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $log -> value] || ![string is double -strict $value]} {
        error "the deck printed no number for $name"
    }
    return $value
}

# the cells, and the kit's logic cells where the netlist does not carry them
set netlist [read_text $env(SIGNOFF_NETLIST)]
set includes [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
if {![regexp -nocase -line {^\.subckt\s+sg13g2_buf_2\s} $netlist]} {
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set cells [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file readable $cells]} {
        error "no logic cells in the netlist, and none at $cells"
    }
    lappend includes ".include $cells"
}
set includes [join $includes "\n"]

# inner nets of the core, under their extracted names (one level) or their schematic names (two levels)
if {[regexp {xintegrator_gl\M} $netlist]} {
    set inner [dict create gl xcore.xintegrator_gl gr xcore.xintegrator_gr \
        pre_p xcore.xcomparator_pre_p pre_n xcore.xcomparator_pre_n]
} else {
    set inner [dict create gl xcore.xintegrator.gl gr xcore.xintegrator.gr \
        pre_p xcore.xcomparator.pre_p pre_n xcore.xcomparator.pre_n]
}
dict with inner {}

# ---------------------------------------------------------------------------------------------------------------
# LNA loaded by the core, and the comparator's preamplifier balance

set log [simulate blocks [subst {radar_rx model bench: LNA loaded by the core in auto-zero, gain and band, comparator balance
$includes

vsupply vdd 0 {vdd}
vsource source 0 dc 0 ac 1
rsource source rf_in 50
xlna rf_in outp outn ib_lna vdd 0 lna
xcore outp outn outp outn vdd 0 vdd 0 0 vdd 0 vth vint vrst dout dout_b ib_sq ib_int ib_cmp vdd 0 rx_core
vthreshold vth vrst dc 0
xbias ib_lna ib_sq ib_int ib_cmp vdd 0 bias

.control
set wr_singlescale
set wr_vecnames
op
let outp_v = v(outp)
let outn_v = v(outn)
echo "outp_dc = \$&outp_v"
echo "outn_dc = \$&outn_v"

ac dec 40 1meg 30g
let gain_db = db((v(outp) - v(outn)) / v(rf_in))
wrdata lna_gain.txt gain_db

ac lin 1 3.7g 3.7g
let p_gain = v(outp) / v(rf_in)
let n_gain = v(outn) / v(rf_in)
let p_real = real(p_gain)
let p_imag = imag(p_gain)
let n_real = real(n_gain)
let n_imag = imag(n_gain)
echo "outp_real = \$&p_real"
echo "outp_imag = \$&p_imag"
echo "outn_real = \$&n_real"
echo "outn_imag = \$&n_imag"

dc vthreshold -40m 40m 0.2m
let balance = v($pre_p) - v($pre_n)
wrdata comparator_balance.txt balance
.endc
.end}]]

set gain_table [chain::read_table [file join $folder lna_gain.txt] {frequency gain_db}]
set lna [model::lna_band [dict get $gain_table frequency] [dict get $gain_table gain_db] 3.7e9]
set lna_gain [expr {pow(10, [dict get $lna gain_db] / 20.0)}]
set outp_dc [echoed $log outp_dc]
set outn_dc [echoed $log outn_dc]
# each output's phasor per volt of the differential output, at 3.7 GHz
set outputs {}
foreach name {outp_real outp_imag outn_real outn_imag} {
    lappend outputs [echoed $log $name]
}
lassign $outputs p_real p_imag n_real n_imag
set differential [expr {hypot($p_real - $n_real, $p_imag - $n_imag)}]
lassign [lmap value $outputs {expr {$value / $differential}}] p_real p_imag n_real n_imag

# vth - vint at the preamplifiers' DC balance; the comparator trips at vint - vth above the negative of it. The
# extraction holds capacitance only, so this is the offset of the preamplifiers' devices as drawn, and leaves out
# the latch's own and the wiring's dynamic offset, which the offset bench measures.
set balance_table [chain::read_table [file join $folder comparator_balance.txt] {v-sweep balance}]
set comparator_offset_mv [expr {-1e3 * [model::balance [dict get $balance_table v-sweep] [dict get $balance_table balance]]}]

# ---------------------------------------------------------------------------------------------------------------
# The core at its ports: a settling frame, a zero frame, an echo of 30 mV at the LNA input 5 ns after tx (outside
# the window), then echoes in the window at 6, 20 and 30 mV, each scaled by the LNA's gain at 3.7 GHz to the
# squarer's input. A frame remembers a little of the one before (about 1 mV after 30 mV), so the outside echo, which
# sets the leak, comes straight after the zero frame, and the 6 mV echo serves the squarer alone.

set first_tx 18.76e-9
set frame_length 48e-9
set core_frames {
    {0 0}
    {0 0}
    {30e-3 5e-9}
    {6e-3 10e-9}
    {20e-3 10e-9}
    {30e-3 10e-9}
}
set pulses_p {}
set pulses_n {}
set windows {}
foreach entry $core_frames index [lsearch -all $core_frames *] {
    lassign $entry amplitude delay
    if {$amplitude > 0} {
        set peak [expr {$amplitude * $lna_gain}]
        lappend pulses_p "burst($index,$delay,$peak,v(phase_p))"
        lappend pulses_n "burst($index,$delay,$peak,v(phase_n))"
        lappend windows "window($index,$delay)"
    }
}
set stop [expr {$first_tx + ([llength $core_frames] - 1) * $frame_length + 23.24e-9}]

# the LNA's output seen from the core: each side's shunt-peaked load and wire from the LNA's sheet, at the LNA's own
# DC levels, with each side's sources set so that the ports carry the LNA's own phasors at this corner (the two
# sides' loads turn the phase differently, about 20 degrees apart at tt)
set core_deck [subst {radar_rx model bench: the core at its ports, with the bias block
$includes

.param ripple_pp=0 ripple_hz=10meg
.param delay_code=4 width_code=1
.csparam stop=$stop
.param carrier_hz=3.7g pilot_hz=7.4g
.func burst(k,delay,peak,phase) {peak*exp(-2.7726*((time-first_tx-k*frame-delay)/1.5n)**2)*cos(2*pi*carrier_hz*(time-first_tx-k*frame-delay)+phase)}
bwindow echo_window 0 v = [join $windows +]

[flatten circuits/rx_channel.spice]
[flatten benches/sequencing.spice]

* each side's source: magnitude and phase set below, an AC source for each side's response
vmagnitude_p magnitude_p 0 dc 0
vmagnitude_n magnitude_n 0 dc 0
vphase_p phase_p 0 dc 0
vphase_n phase_n 0 dc 0
vac_p ac_p 0 dc 0 ac 1
vac_n ac_n 0 dc 0 ac 0
bout_p lna_p 0 v = $outp_dc + v(ac_p) + v(magnitude_p)*([join $pulses_p +])
bout_n lna_n 0 v = $outn_dc + v(ac_n) + v(magnitude_n)*([join $pulses_n +])
rload_p lna_p peak_p 194
lload_p peak_p rx_p 4.5n
rload_n lna_n peak_n 102
lload_n peak_n rx_n 1.2n
cwire_p rx_p 0 30f
cwire_n rx_n 0 30f

* the bias block, with the LNA's input mirror on its sink
xbias ib_lna ib_sq ib_int ib_cmp vdd 0 bias
xlna_mirror ib_lna ib_lna vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 m=1

xdrivers clk clk_buf az rst gate strobe dout az_sw az_sw_b rst_sw rst_sw_b gate_sw gate_sw_b strobe_sw dout_sw vdd 0
+ rx_drivers
xcore rx_p rx_n rx_p rx_n az_sw az_sw_b rst_sw rst_sw_b gate_sw gate_sw_b strobe_sw vth vint vrst dout_sw dout_sw_b
+ ib_sq ib_int ib_cmp vdd 0 rx_core

.control
save v(strobe) v(hit_valid) v(hit) v(vint) v(vth) v(vrst) v(tx) v(gate_sw) v(rst_sw) v(xcore.sqp) v(xcore.sqn) v(rx_p) v(rx_n)
+ v($gl) v($gr)

* the sources that put the LNA's own output phasors on the ports at 3.7 GHz, per volt of differential: each
* side's response to each source (the first in plot ac1), then the two sources solved for
ac lin 1 3.7g 3.7g
let from_p_at_p = v(rx_p)
let from_p_at_n = v(rx_n)
alter @vac_p\[acmag\] = 0
alter @vac_n\[acmag\] = 1
ac lin 1 3.7g 3.7g
let from_n_at_p = v(rx_p)
let from_n_at_n = v(rx_n)
let wanted_p = $p_real + j($p_imag)
let wanted_n = $n_real + j($n_imag)
let determinant = ac1.from_p_at_p*from_n_at_n - from_n_at_p*ac1.from_p_at_n
let source_p = (wanted_p*from_n_at_n - from_n_at_p*wanted_n)/determinant
let source_n = (ac1.from_p_at_p*wanted_n - ac1.from_p_at_n*wanted_p)/determinant
let magnitude_p = mag(source_p)
let magnitude_n = mag(source_n)
let phase_p = cph(source_p)
let phase_n = cph(source_n)
alter vmagnitude_p dc = \$&magnitude_p
alter vmagnitude_n dc = \$&magnitude_n
alter vphase_p dc = \$&phase_p
alter vphase_n dc = \$&phase_n
alter @vac_n\[acmag\] = 0

set xtrtol=7
tran 0.1n \$&stop 0 100p

let strobe = v(strobe)
let hit_valid = v(hit_valid)
let hit = v(hit)
let vint = v(vint)
let vth = v(vth)
let vrst = v(vrst)
let tx = v(tx)
let gate_sw = v(gate_sw)
let rst_sw = v(rst_sw)
let sq = v(xcore.sqp) - v(xcore.sqn)
let vg = v($gr) - v($gl)
set wr_singlescale
set wr_vecnames
wrdata core.txt strobe hit_valid hit vint vth vrst tx gate_sw rst_sw sq vg
.endc
.end}]
simulate core $core_deck

set core [chain::read_table [file join $folder core.txt] {time strobe hit_valid hit vint vth vrst tx gate_sw rst_sw sq vg}]
set times [dict get $core time]
set frames [chain::frames $core $vdd [llength $core_frames]]
set zero_vint [dict get [lindex $frames 1] over_reset]
set pedestal_mv [expr {1e3 * $zero_vint}]
set half [expr {$vdd / 2}]
set gate_opens [model::crossings $times [dict get $core gate_sw] $half rise]
set gate_closes [model::crossings $times [dict get $core gate_sw] $half fall]
set releases [model::crossings $times [dict get $core rst_sw] $half fall]
set strobes [model::crossings $times [dict get $core strobe] $half rise]
foreach {name list} [list gate_opens $gate_opens gate_closes $gate_closes releases $releases strobes $strobes] {
    if {[llength $list] != [llength $core_frames]} {
        error "the core run has [llength $list] $name for [llength $core_frames] frames"
    }
}

# each echo frame less the zero frame, time for time, so that what every frame repeats (switch charge, the held
# offset) drops out
set measured {}
foreach entry $core_frames index [lsearch -all $core_frames *] {
    lassign $entry amplitude delay
    if {$amplitude == 0} {
        continue
    }
    set shift [expr {($index - 1) * $frame_length}]
    set squarer [model::shifted_difference $times [dict get $core sq] $shift]
    set gates [model::shifted_difference $times [dict get $core vg] $shift]
    set centre [expr {$first_tx + $index * $frame_length + $delay}]
    set from [expr {$centre - 4.5e-9}]
    set to [expr {$centre + 6e-9}]
    set open [lindex $gate_opens $index]
    set close [lindex $gate_closes $index]
    set release [lindex $releases $index]
    set read [expr {[lindex $strobes $index] - 0.5e-9}]
    set inside [model::integral $times $gates $open $close]
    set outside [expr {[model::integral $times $gates $release $open] + [model::integral $times $gates $close $read]}]
    lappend measured [dict create index $index amplitude $amplitude delay $delay \
        peak [expr {$amplitude * $lna_gain}] \
        squarer_area [model::integral $times $squarer $from $to] \
        squarer_centroid [expr {[model::centroid $times $squarer $from $to] - $centre}] \
        gate_area [model::integral $times $gates $from $to] \
        inside $inside outside $outside \
        delta_vint [expr {[dict get [lindex $frames $index] over_reset] - $zero_vint}] \
        open_lag [expr {$open - ($centre - 2e-9)}] close_lag [expr {$close - ($centre + 2e-9)}]]
}
lassign $measured early small middle large

# squarer: conversion and compression from the 6 and 30 mV echoes, the pole from the 20 mV echo's delay (a single
# pole delays the centre of a pulse by its time constant)
set squarer [model::fit_squarer [dict get $small peak] [dict get $small squarer_area] \
    [dict get $large peak] [dict get $large squarer_area] 1.5e-9]
set output_pole [dict get $middle squarer_centroid]
if {$output_pole <= 0} {
    error "the squarer's output comes [format %.3g [expr {-1e12 * $output_pole}]] ps before its input"
}

# coupling onto the held gates; the leak from the 20 mV echo in the window and the one outside it, then Gm*T/C and
# the output's compression from the 20 and 30 mV echoes
set coupling_gain [expr {[dict get $middle gate_area] / [dict get $middle squarer_area]}]
set leak [dict get [model::fit_integrator $middle $early 4e-9] leak_ratio]
set integrator [model::fit_compressed_integrator $middle $large 4e-9 $leak]
set switch_delay [expr {([dict get $middle open_lag] + [dict get $middle close_lag]) / 2}]

# ---------------------------------------------------------------------------------------------------------------
# The model: a settling frame, a zero frame, 0.75 to 30 mV in 2 dB steps, then 20 mV

set ladder [model::ladder 30.0 16]
set stimulus [file join $folder model_amplitudes.txt]
write_text $stimulus [join [concat 0 0 $ladder 20.0] "\n"]

set parameters [dict create \
    lna_gain_db [dict get $lna gain_db] \
    lna_band_high_ghz [expr {1e-9 * [dict get $lna band_high_hz]}] \
    squarer_conversion_v_per_v2 [dict get $squarer conversion_v_per_v2] \
    squarer_compression_v [dict get $squarer compression_v] \
    output_pole_ns [expr {1e9 * $output_pole}] \
    coupling_gain $coupling_gain \
    gm_t_over_c [dict get $integrator gm_t_over_c] \
    integrator_compression_v [dict get $integrator compression_v] \
    leak_ratio $leak \
    pedestal_mv $pedestal_mv \
    threshold_mv 15.0 \
    comparator_offset_mv $comparator_offset_mv \
    switch_delay_ps [expr {1e12 * $switch_delay}]]

set sources [lmap file {rx_channel_model_tb.sv rx_channel_model.sv lna_model.sv squarer_model.sv integrator_model.sv
    comparator_model.sv} {file join $root model $file}]
lappend sources [file join $root rtl rx_sequencer.sv]
set overrides [lmap {name value} $parameters {format "-Prx_channel_model_tb.%s=%.9g" $name $value}]
set binary [file join $folder rx_channel_model.vvp]
if {[catch {exec iverilog -g2012 -o $binary {*}$overrides {*}$sources 2>@1} message]} {
    error "the model did not compile: $message"
}
if {[catch {exec vvp -n $binary +stimulus=$stimulus 2>@1} model_output]} {
    error "the model failed: $model_output"
}
write_text [file join $folder model.log] $model_output
set outputs [model::read_frames $model_output [expr {[llength $ladder] + 3}]]
set model_zero [lindex $outputs 1]
set model_ladder [lrange $outputs 2 end-1]
set model_20 [lindex $outputs end]

# ---------------------------------------------------------------------------------------------------------------
# The short chain at 20 mV: a settling frame, a zero frame and the echo, as the square-law bench drives it

set chain_deck [subst {radar_rx model bench: the chain, a settling frame, a zero frame and a 20 mV echo
$includes

.param ripple_pp=0 ripple_hz=10meg
.param delay_code=4 width_code=1
.csparam stop=[expr {$first_tx + 2 * $frame_length + 23.24e-9}]
.param carrier_hz=3.7g pilot_hz=7.4g
brf rf_emf 0 v = v(scale)*20m*echo(2, 10n)
bwindow echo_window 0 v = window(2, 10n)

[flatten benches/chain.spice]
[flatten benches/chain_table.spice]
.end}]
simulate chain $chain_deck
set chain_frames [chain::frames [chain::read_table [file join $folder chain.txt] {time strobe hit_valid hit vint vth vrst tx}] $vdd 3]
set chain_zero [dict get [lindex $chain_frames 1] over_reset]
set chain_20 [dict get [lindex $chain_frames 2] over_reset]

# ---------------------------------------------------------------------------------------------------------------
# figures

figure agreement_db [model::agreement_db [expr {$model_20 - $model_zero}] [expr {1e3 * ($chain_20 - $chain_zero)}]]
set narrow [lrange $ladder 3 end]
figure squarelaw_db [chain::square_law $narrow [lrange $model_ladder 3 end] $model_zero]
figure wide_error_db [chain::square_law $ladder $model_ladder $model_zero]

figure model_vint20_mv $model_20
figure model_zero_mv $model_zero
figure chain_vint20_mv [expr {1e3 * $chain_20}]
figure chain_zero_mv [expr {1e3 * $chain_zero}]
set deviations [chain::square_law_deviations $ladder $model_ladder $model_zero]
foreach amplitude $ladder output $model_ladder deviation $deviations point [lsearch -all $ladder *] {
    set label [format %02d [expr {$point + 1}]]
    figure model_amp_${label}_mv $amplitude
    figure model_vint_${label}_mv $output
    figure model_deviation_${label}_db $deviation
}

figure lna_gain_db [dict get $parameters lna_gain_db]
if {[dict get $lna band_low_hz] ne {}} {
    figure lna_band_low_ghz [expr {1e-9 * [dict get $lna band_low_hz]}]
}
figure lna_band_high_ghz [dict get $parameters lna_band_high_ghz]
figure squarer_conversion_v_per_v2 [dict get $parameters squarer_conversion_v_per_v2]
figure squarer_compression_mv [expr {1e3 * [dict get $parameters squarer_compression_v]}]
figure output_pole_ps [expr {1e12 * $output_pole}]
figure coupling_gain $coupling_gain
figure gm_t_over_c [dict get $parameters gm_t_over_c]
figure integrator_compression_mv [expr {1e3 * [dict get $parameters integrator_compression_v]}]
figure leak_pct [expr {100 * $leak}]
figure pedestal_mv $pedestal_mv
figure comparator_dc_offset_mv $comparator_offset_mv
figure switch_delay_ps [dict get $parameters switch_delay_ps]

# Gm*T/C as each in-gate echo alone gives it with the fitted leak, where these part the integrator is not linear (the
# 6 mV echo comes after the outside one, and carries its memory)
foreach frame [list $small $middle $large] label {06 20 30} {
    figure gm_t_over_c_${label}_mv [expr {4e-9 * [dict get $frame delta_vint] / \
        ([dict get $frame inside] + $leak * [dict get $frame outside])}]
    figure squarer_area_${label}_mv_vps [expr {1e9 * [dict get $frame squarer_area]}]
}

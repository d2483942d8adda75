radar_rx phase margin of the transconductor's auto-zero loop

* The auto-zero loop runs from the transconductor's output (xcore.xintegrator.o) through the
* auto-zero switch to its inverting gate (xcore.xintegrator.gl). We open that switch and close the
* loop again outside the cell through a resistor equal to its on resistance, measured first
* at this corner, and give the reference switch on the other gate the same stand-in.
* Tian's two injections at the output end of that path (benches/tian.spice) keep the loading on both sides.
* While reset is asserted (it is released only after the auto-zero switches open), o carries its 1 pF holding
* capacitor and is cut from the dump node, so the reset state below is the loop's own state.
* vrst comes from a source follower, vaz from vrst through a resistor, the switch drivers' non-overlap pairs are
* positive feedback that settles within a gate delay, and the squarer has no loop, so this is the only
* negative-feedback loop.

vsupply vdd 0 {vdd}

* LNA outputs at their level through 200 ohm
vlna lna 0 0.85
rlna_p lna rx_p 200
rlna_n lna rx_n 200

* auto-zero state: reset and auto-zero asserted, the gate closed
vrst rst_in 0 {vdd}
vrst_b rst_b_in 0 0
vgate gate_in 0 0
vgate_b gate_b_in 0 {vdd}
vstrobe strobe_in 0 0
vaz az_in 0 {vdd}
vaz_b az_b_in 0 0
rrst rst_in rst 100
rrst_b rst_b_in rst_b 100
rgate gate_in gate 100
rgate_b gate_b_in gate_b 100
rstrobe strobe_in strobe 100
raz az_in az 100
raz_b az_b_in az_b 100

xcore rx_p rx_n rx_p rx_n az az_b rst rst_b gate gate_b strobe vth vint vrst dout dout_b ib_sq ib_int ib_cmp vdd 0 rx_core
vthreshold vth_source vrst 15m
rthreshold vth_source vth 1k

xbias ib_lna ib_sq ib_int ib_cmp vdd 0 bias
xlna_mirror ib_lna ib_lna vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=1

* outside path of the loop: probe sources, then the stand-in for the switch
vprobe xcore.xintegrator.o outside dc 0 ac 0
iprobe 0 xcore.xintegrator.o dc 0 ac 0
rswitch outside xcore.xintegrator.gl 1e12
rswitch_ref xcore.xintegrator.vaz xcore.xintegrator.gr 1e12
itest 0 xcore.xintegrator.gl dc 0

.control
* on resistance of the auto-zero switch at this corner, from 1 uA through it
alter itest dc = 1u
op
let ron = (v(xcore.xintegrator.gl) - v(xcore.xintegrator.o)) / 1u
set ron_value = "$&ron"
echo "az_switch_ohm = $ron_value"
alter itest dc = 0
alter rswitch = $ron_value
alter rswitch_ref = $ron_value
alter vaz dc = 0

set tian_drive = xcore.xintegrator.o
set tian_from = 1meg
set tian_to = 20g
.endc

.include benches/tian.spice

.control
let loop_phase = 180 / pi * cph(loop)
meas ac loop_low find loop_magnitude at=1meg
meas ac crossover when loop_magnitude=1 fall=1
meas ac crossover_phase find loop_phase at=crossover
let az_margin_deg = 180 + crossover_phase
let phase_margin_deg = az_margin_deg
let crossover_mhz = crossover / 1e6
echo "az_crossover_mhz = $&crossover_mhz"
echo "az_margin_deg = $&az_margin_deg"
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end

radar_rx skew: detect at ss_cold with one switch phase moved by added wire resistance (make skew-sweep, outside CI)

* D = 1, W = 2: the gate spans 2 to 6 ns after tx, and an echo 3.3 ns after tx is a chest at 0.5 m
.param ripple_pp=0 ripple_hz=10meg
.param delay_code=1 width_code=1
.csparam stop=758n

.param amplitude=10m echo_delay=3.3n carrier_hz=3.7g pilot_hz=7.4g
brf rf_emf 0 v = v(scale)*amplitude*(echo(0, echo_delay)+echo(1, echo_delay)+echo(2, echo_delay)+echo(3, echo_delay)
+ +echo(4, echo_delay)+echo(5, echo_delay)+echo(6, echo_delay)+echo(7, echo_delay))
bwindow echo_window 0 v = window(0, echo_delay)+window(1, echo_delay)+window(2, echo_delay)+window(3, echo_delay)
+ +window(4, echo_delay)+window(5, echo_delay)+window(6, echo_delay)+window(7, echo_delay)

.include build/skew/skew_chain.spice

.control
* peak at rf_in from the first echo's energy above the pin's DC level, since the time steps miss the carrier's crest
let rf_squared = (v(rf_in) - v(rf_in)[0])*(v(rf_in) - v(rf_in)[0])
meas tran rf_energy integ rf_squared from=19.06n to=25.06n
let rfin_peak_mv = 1e3*sqrt(2*rf_energy/1.129e-9)
echo "rfin_peak_mv = $&rfin_peak_mv"

* delay of each phase from its driver to its switches, at the end of the first auto-zero and the first gate
let half = v(vdd)[0]/2
meas tran az_delay trig v(xchannel.az_sw) val=$&half fall=1 targ v(xchannel.az_c) val=$&half fall=1
meas tran az_b_delay trig v(xchannel.az_sw_b) val=$&half rise=1 targ v(xchannel.az_c_b) val=$&half rise=1
meas tran rst_delay trig v(xchannel.rst_sw) val=$&half fall=1 targ v(xchannel.rst_c) val=$&half fall=1
meas tran rst_b_delay trig v(xchannel.rst_sw_b) val=$&half rise=1 targ v(xchannel.rst_c_b) val=$&half rise=1
meas tran gate_delay trig v(xchannel.gate_sw) val=$&half rise=1 targ v(xchannel.gate_c) val=$&half rise=1
meas tran gate_b_delay trig v(xchannel.gate_sw_b) val=$&half fall=1 targ v(xchannel.gate_c_b) val=$&half fall=1
let az_ps = 1e12*az_delay
let az_b_ps = 1e12*az_b_delay
let rst_ps = 1e12*rst_delay
let rst_b_ps = 1e12*rst_b_delay
let gate_ps = 1e12*gate_delay
let gate_b_ps = 1e12*gate_b_delay
echo "az_ps = $&az_ps"
echo "az_b_ps = $&az_b_ps"
echo "rst_ps = $&rst_ps"
echo "rst_b_ps = $&rst_b_ps"
echo "gate_ps = $&gate_ps"
echo "gate_b_ps = $&gate_b_ps"
.endc

.include benches/chain_table.spice
.end

radar_rx detect: eight frames with a 10 mV echo 3.3 ns after tx, then eight silent frames

* D = 1, W = 2: the gate spans 2 to 6 ns after tx, and an echo 3.3 ns after tx is a chest at 0.5 m
.param ripple_pp=0 ripple_hz=10meg
.param delay_code=1 width_code=1
.csparam stop=758n

.param amplitude=10m echo_delay=3.3n carrier_hz=3.7g pilot_hz=7.4g
brf rf_emf 0 v = v(scale)*amplitude*(echo(0, echo_delay)+echo(1, echo_delay)+echo(2, echo_delay)+echo(3, echo_delay)
+ +echo(4, echo_delay)+echo(5, echo_delay)+echo(6, echo_delay)+echo(7, echo_delay))
bwindow echo_window 0 v = window(0, echo_delay)+window(1, echo_delay)+window(2, echo_delay)+window(3, echo_delay)
+ +window(4, echo_delay)+window(5, echo_delay)+window(6, echo_delay)+window(7, echo_delay)

.include benches/chain.spice

.control
* peak at rf_in from the first echo's energy above the pin's DC level, since the time steps miss the carrier's crest
let rf_squared = (v(rf_in) - v(rf_in)[0])*(v(rf_in) - v(rf_in)[0])
meas tran rf_energy integ rf_squared from=19.06n to=25.06n
let rfin_peak_mv = 1e3*sqrt(2*rf_energy/1.129e-9)
echo "rfin_peak_mv = $&rfin_peak_mv"
.endc

.include benches/chain_table.spice
.end

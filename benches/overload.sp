radar_rx overload: a 100 mV echo, then a 10 mV echo that must fire and a silent frame that must not

* D = 1, W = 2 as in detect: the gate spans 2 to 6 ns after tx and the echoes come 3.3 ns after tx
.param ripple_pp=0 ripple_hz=10meg
.param delay_code=1 width_code=1
.csparam stop=134n

.param echo_delay=3.3n carrier_hz=3.7g pilot_hz=7.4g
brf rf_emf 0 v = v(scale)*(100m*echo(0, echo_delay) + 10m*echo(1, echo_delay))
bwindow echo_window 0 v = window(0, echo_delay)+window(1, echo_delay)

.include benches/chain.spice
.include benches/chain_table.spice
.end

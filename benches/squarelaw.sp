radar_rx squarelaw: a settling frame, a zero frame, then eleven echoes 2 dB apart from 3.00 to 30.0 mV, one a frame

* D = 4, W = 2: the gate spans 8 to 12 ns after tx, and each echo is centred in it
.param ripple_pp=0 ripple_hz=10meg
.param delay_code=4 width_code=1
.csparam stop=618n

.param echo_delay=10n carrier_hz=3.7g pilot_hz=7.4g
.func step(k) {3m*pwr(10, (k-2)/10)*echo(k, echo_delay)}
brf rf_emf 0 v = v(scale)*(step(2)+step(3)+step(4)+step(5)+step(6)+step(7)+step(8)+step(9)+step(10)+step(11)+step(12))
bwindow echo_window 0 v = window(2, echo_delay)+window(3, echo_delay)+window(4, echo_delay)+window(5, echo_delay)
+ +window(6, echo_delay)+window(7, echo_delay)+window(8, echo_delay)+window(9, echo_delay)
+ +window(10, echo_delay)+window(11, echo_delay)+window(12, echo_delay)

.include benches/chain.spice
.include benches/chain_table.spice
.end

radar_rx squarelaw: a settling frame, a zero frame, then eleven echoes 2 dB apart from 3.00 to 30.0 mV, one a frame

* D = 4, W = 2: the gate spans 8 to 12 ns after tx, and each echo is centred in it
.param ripple_pp=0 ripple_hz=10meg
.param delay_code=4 width_code=1
.csparam stop=618n

* tx of frame k reaches the channel 18.76 ns + k * 48 ns into the run
.param first_tx=18.76n frame=48n echo_delay=10n
.func echo(k) {exp(-2.7726*((time-first_tx-k*frame-echo_delay)/1.5n)**2)*cos(2.3248e10*(time-first_tx-k*frame-echo_delay))}
.func step(k) {3m*pwr(10, (k-2)/10)*echo(k)}
brf rf_emf 0 v = v(scale)*(step(2)+step(3)+step(4)+step(5)+step(6)+step(7)+step(8)+step(9)+step(10)+step(11)+step(12))
.func window(k) {exp(-((time-first_tx-k*frame-echo_delay)/2.0n)**8)}
bwindow echo_window 0 v = window(2)+window(3)+window(4)+window(5)+window(6)+window(7)+window(8)+window(9)
+ +window(10)+window(11)+window(12)

.include benches/chain.spice
.include benches/chain_table.spice
.end

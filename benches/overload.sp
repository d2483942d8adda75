radar_rx overload: a quiet frame, a 100 mV echo, then a 10 mV echo that must fire and a silent frame that must not

* D = 1, W = 2 as in detect: the gate spans 2 to 6 ns after tx and the echoes come 3.3 ns after tx
.param ripple_pp=0 ripple_hz=10meg
.param delay_code=1 width_code=1
.csparam stop=182n

* tx of frame k reaches the channel 18.76 ns + k * 48 ns into the run
.param first_tx=18.76n frame=48n echo_delay=3.3n
.func echo(k) {exp(-2.7726*((time-first_tx-k*frame-echo_delay)/1.5n)**2)*cos(2.3248e10*(time-first_tx-k*frame-echo_delay))}
brf rf_emf 0 v = v(scale)*(100m*echo(1) + 10m*echo(2))
.func window(k) {exp(-((time-first_tx-k*frame-echo_delay)/2.0n)**8)}
bwindow echo_window 0 v = window(1)+window(2)

.include benches/chain.spice
.include benches/chain_table.spice
.end

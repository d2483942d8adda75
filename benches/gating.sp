radar_rx gating: 30 mV echoes 3 ns before the gate opens, 3 ns after it closes and centred in it, each after a zero frame

* D = 4, W = 2: the gate spans 8 to 12 ns after tx
.param ripple_pp=0 ripple_hz=10meg
.param delay_code=4 width_code=1
.csparam stop=378n

* frames: settling, zero, early, zero, late, zero, in gate, zero
* tx of frame k reaches the channel 18.76 ns + k * 48 ns into the run
.param amplitude=30m first_tx=18.76n frame=48n
.func echo(k, delay) {exp(-2.7726*((time-first_tx-k*frame-delay)/1.5n)**2)*cos(2.3248e10*(time-first_tx-k*frame-delay))}
brf rf_emf 0 v = v(scale)*amplitude*(echo(2, 5n)+echo(4, 15n)+echo(6, 10n))
.func window(k, delay) {exp(-((time-first_tx-k*frame-delay)/2.0n)**8)}
bwindow echo_window 0 v = window(2, 5n)+window(4, 15n)+window(6, 10n)

.include benches/chain.spice
.include benches/chain_table.spice
.end

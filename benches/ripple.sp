radar_rx ripple: five frames with a 10 mV echo, then five silent ones, with 20 mV peak to peak of supply ripple

* D = 1, W = 2: the gate spans 2 to 6 ns after tx, and an echo 3.3 ns after tx is a chest at 0.5 m
* ripple at the frequency where detection is weakest in make ripple-sweep at ss_cold (100 MHz, doc/design_notes.rst)
.param ripple_pp=20m ripple_hz=100meg
.param delay_code=1 width_code=1
.csparam stop=470n

* at 100 MHz a frame is 4.8 periods of the ripple, so five frames meet it at five phases 0.2 period apart, and
* each kind of frame is run at all five

* tx of frame k reaches the channel 18.76 ns + k * 48 ns into the run
.param amplitude=10m first_tx=18.76n frame=48n echo_delay=3.3n
.func echo(k) {exp(-2.7726*((time-first_tx-k*frame-echo_delay)/1.5n)**2)*cos(2.3248e10*(time-first_tx-k*frame-echo_delay))}
brf rf_emf 0 v = v(scale)*amplitude*(echo(0)+echo(1)+echo(2)+echo(3)+echo(4))
.func window(k) {exp(-((time-first_tx-k*frame-echo_delay)/2.0n)**8)}
bwindow echo_window 0 v = window(0)+window(1)+window(2)+window(3)+window(4)

.include benches/chain.spice

.include benches/chain_table.spice
.end

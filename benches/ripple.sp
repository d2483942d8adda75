radar_rx ripple: detect with 20 mV peak to peak of ripple on the supply

* D = 1, W = 2: the gate spans 2 to 6 ns after tx, and an echo 3.3 ns after tx is a chest at 0.5 m
* ripple at the frequency where detection is weakest in make ripple-sweep at ss_cold (100 MHz, doc/design_notes.rst)
.param ripple_pp=20m ripple_hz=100meg
.param delay_code=1 width_code=1
.csparam stop=758n

* tx of frame k reaches the channel 18.76 ns + k * 48 ns into the run
.param amplitude=10m first_tx=18.76n frame=48n echo_delay=3.3n
.func echo(k) {exp(-2.7726*((time-first_tx-k*frame-echo_delay)/1.5n)**2)*cos(2.3248e10*(time-first_tx-k*frame-echo_delay))}
brf rf_emf 0 v = v(scale)*amplitude*(echo(0)+echo(1)+echo(2)+echo(3)+echo(4)+echo(5)+echo(6)+echo(7))

.include benches/chain.spice

.include benches/chain_table.spice
.end

radar_rx ripple: five frames with a 10 mV echo, then five silent ones, with 20 mV peak to peak of supply ripple

* D = 1, W = 2: the gate spans 2 to 6 ns after tx, and an echo 3.3 ns after tx is a chest at 0.5 m
* ripple at the frequency where detection is weakest in make ripple-sweep at ss_cold (100 MHz, doc/design_notes.rst)
.param ripple_pp=20m ripple_hz=100meg
.param delay_code=1 width_code=1
.csparam stop=470n

* at 100 MHz a frame is 4.8 periods of the ripple, so five frames meet it at five phases 0.2 period apart, and
* each kind of frame is run at all five

.param amplitude=10m echo_delay=3.3n carrier_hz=3.7g pilot_hz=7.4g
brf rf_emf 0 v = v(scale)*amplitude*(echo(0, echo_delay)+echo(1, echo_delay)+echo(2, echo_delay)
+ +echo(3, echo_delay)+echo(4, echo_delay))
bwindow echo_window 0 v = window(0, echo_delay)+window(1, echo_delay)+window(2, echo_delay)
+ +window(3, echo_delay)+window(4, echo_delay)

.include benches/chain.spice

.include benches/chain_table.spice
.end

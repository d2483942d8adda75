radar_rx detect: eight frames with a 10 mV echo 3.3 ns after tx, then eight silent frames

* D = 1, W = 2: the gate spans 2 to 6 ns after tx, and an echo 3.3 ns after tx is a chest at 0.5 m
.param ripple_pp=0 ripple_hz=10meg
.param delay_code=1 width_code=1
.csparam stop=758n

* tx of frame k reaches the channel 18.76 ns + k * 48 ns into the run
.param amplitude=10m first_tx=18.76n frame=48n echo_delay=3.3n
.func echo(k) {exp(-2.7726*((time-first_tx-k*frame-echo_delay)/1.5n)**2)*cos(2.3248e10*(time-first_tx-k*frame-echo_delay))}
brf rf_emf 0 v = v(scale)*amplitude*(echo(0)+echo(1)+echo(2)+echo(3)+echo(4)+echo(5)+echo(6)+echo(7))
.func window(k) {exp(-((time-first_tx-k*frame-echo_delay)/2.0n)**8)}
bwindow echo_window 0 v = window(0)+window(1)+window(2)+window(3)+window(4)+window(5)+window(6)+window(7)

.include benches/chain.spice

.control
* peak at rf_in from the first echo's energy above the pin's DC level, since the time steps miss the carrier's crest
let rf_squared = (v(rf_in) - v(rf_in)[0])*(v(rf_in) - v(rf_in)[0])
meas tran rf_energy integ rf_squared from=19.06n to=25.06n
let rfin_peak_mv = 1e3*sqrt(2*rf_energy/1.129e-9)
echo "rfin_peak_mv = $&rfin_peak_mv"

* decision time of the first silent frame, strobe at the comparator to the buffered decision
let half = v(vdd)[0]/2
meas tran decision trig v(xchannel.strobe_sw) val=$&half rise=9 targ v(dout) val=$&half fall=1
let strobe_to_dout_ps = 1e12*decision
echo "strobe_to_dout_ps = $&strobe_to_dout_ps"
.endc

.include benches/chain_table.spice
.end

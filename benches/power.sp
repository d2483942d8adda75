radar_rx power: average supply power of the whole chain while the gate is open, with a 30 mV echo in it

* D = 4, W = 2: the gate of frame 1 is open from 8 to 12 ns after its tx at 66.76 ns
.param ripple_pp=0 ripple_hz=10meg
.param delay_code=4 width_code=1
.csparam stop=102n

.param amplitude=30m echo_centre=76.76n
brf rf_emf 0 v = v(scale)*amplitude*exp(-2.7726*((time-echo_centre)/1.5n)**2)*cos(2.3248e10*(time-echo_centre))
bwindow echo_window 0 v = exp(-((time-echo_centre)/2.0n)**8)

.include benches/chain.spice

.control
meas tran supply_current avg i(vsupply) from=74.8n to=78.8n
meas tran frame_current avg i(vsupply) from=60.8n to=100.8n
let total_mw = -1e3*v(vdd)[0]*supply_current
let frame_mw = -1e3*v(vdd)[0]*frame_current
echo "total_mw = $&total_mw"
echo "frame_mw = $&frame_mw"
.endc
.end

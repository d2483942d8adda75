radar_rx power: average supply power of the whole chain while the gate is open, with a 30 mV echo in it

* D = 4, W = 2: the gate of frame 0 is open from 8 to 12 ns after its tx at 18.76 ns
.param ripple_pp=0 ripple_hz=10meg
.param delay_code=4 width_code=1
.csparam stop=54n

.param amplitude=30m carrier_hz=3.7g pilot_hz=7.4g
brf rf_emf 0 v = v(scale)*amplitude*echo(0, 10n)
bwindow echo_window 0 v = window(0, 10n)

.include benches/chain.spice

.control
meas tran supply_current avg i(vsupply) from=26.8n to=30.8n
meas tran frame_current avg i(vsupply) from=12.8n to=52.8n
let total_mw = -1e3*v(vdd)[0]*supply_current
let frame_mw = -1e3*v(vdd)[0]*frame_current
echo "total_mw = $&total_mw"
echo "frame_mw = $&frame_mw"
.endc
.end

radar_rx positions: 10 mV echoes across the gate, each group followed by a silent frame

* D = 1: with W = 2 the gate spans 2 to 6 ns after tx, with W = 1 it spans 2 to 4 ns
* frames: W = 2 with echoes centred 2.75, 4.0, 5.0 and 5.25 ns after tx, silent, then W = 1 with an echo at the
* gate's centre (3.0 ns), silent; each echo's half-amplitude span (centre +- 0.75 ns) lies inside its gate
.param ripple_pp=0 ripple_hz=10meg
.param delay_code=1 width_code=1
.csparam stop=326n

.param amplitude=10m carrier_hz=3.7g pilot_hz=7.4g
brf rf_emf 0 v = v(scale)*amplitude*(echo(0, 2.75n)+echo(1, 4.0n)+echo(2, 5.0n)+echo(3, 5.25n)+echo(5, 3.0n))
bwindow echo_window 0 v = window(0, 2.75n)+window(1, 4.0n)+window(2, 5.0n)+window(3, 5.25n)+window(5, 3.0n)

.include benches/chain.spice

* W = 1 from frame 5, latched at the end of frame 4: the change lands mid-frame 4, 24 ns before frame 5's tx
.param later_width_code=0 later_width_at=234.76n

.include benches/chain_table.spice
.end

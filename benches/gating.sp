radar_rx gating: 30 mV echoes 3 ns before the gate opens, 3 ns after it closes and centred in it, each after a zero frame

* D = 4, W = 2: the gate spans 8 to 12 ns after tx
.param ripple_pp=0 ripple_hz=10meg
.param delay_code=4 width_code=1
.csparam stop=378n

* frames: settling, zero, early, zero, late, zero, in gate, zero
.param amplitude=30m carrier_hz=3.7g pilot_hz=7.4g
brf rf_emf 0 v = v(scale)*amplitude*(echo(2, 5n)+echo(4, 15n)+echo(6, 10n))
bwindow echo_window 0 v = window(2, 5n)+window(4, 15n)+window(6, 10n)

.include benches/chain.spice
.include benches/chain_table.spice
.end

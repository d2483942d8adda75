radar_rx noise by contributor: the noise bench's two parts with each noise source kept

* The two parts are those of the noise bench, on fewer frequency points, and each source's spectrum is written
* out for scripts/noise_blocks.tcl, which weights and groups them by block.

.include benches/noise_fixture.spice

.control
* window part, every source kept
noise v(vint) vlna lin 1000 1meg 20g 1
setplot noise1
write noise_window.raw

* gate-to-vint gain over the window, as the noise bench takes it
alter cgate_step = 10p
alter vgate_step pwl = [ 0 0 1n 0 1.02n 1m ]
tran 5p 9n
meas tran gate_before avg v(gates) from=0.5n to=0.9n
meas tran gate_after avg v(gates) from=4n to=8.4n
meas tran vint_before find v(vint) at=4n
meas tran vint_after find v(vint) at=8.4n
let az_gain = abs((vint_after - vint_before) / (gate_after - gate_before))
echo "az_gain = $&az_gain"
let vdd_value = v(vdd)[0]
set supply = "$&vdd_value"
alter cgate_step = 1e-18
alter vgate_step pwl = [ 0 0 1 0 ]

* frozen part, every source kept
alter vaz dc = $supply
alter vaz_b dc = 0
alter vrst dc = $supply
alter vrst_b dc = 0
alter vgate dc = 0
alter vgate_b dc = $supply
alter rhold_gl = 1e12
alter rhold_gr = 1e12
noise v(held_right,held_left) vlna lin 1000 1meg 20g 1
setplot noise3
write noise_frozen.raw
.endc

.end

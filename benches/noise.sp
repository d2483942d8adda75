radar_rx integrated-output noise of the squarer and integrator: the window and the sample frozen at the end of auto-zero

* This is an estimate. ngspice has no periodic noise analysis and its devices are silent in
* transient, so we estimate two parts from .noise and add them as uncorrelated.
* window: .noise at vint with the integrator in its integrating state, weighted by the window.
* The window is the time the steering switches join o to vint for W = 2, 4.4 ns at tt (the gate's
* 4 ns and the delay cell that holds it open; 4.3 to 4.7 ns over the corners, the least at ff_cold).
* frozen: .noise across the two coupling capacitors in the auto-zero state, which is what the gates
* hold when auto-zero ends, times the gate-to-vint gain over the window from a transient.
* Noise well below 1 / (2 pi 16 ns), the time from the end of auto-zero to the centre of a D = 4
* window, is common to the sample and the window and is removed by a first-order high-pass weight.
* Noise that the signal mixes down in the squarer is not in either part.

.include benches/noise_fixture.spice

.control
* window part
noise v(vint) vlna lin 5000 1meg 20g
setplot noise1

* The change of vint over the window T has the spectrum of vint times 4 sin^2(pi f T).
let weight = 4 * sin(pi * frequency * 4.4e-9)^2
let density = onoise_spectrum^2 * weight
let variance = mean(density) * (frequency[length(frequency)-1] - frequency[0])
let window_uv = sqrt(variance) * 1e6
echo "window_uv = $&window_uv"

* Gain from the gates to vint over the window. A 1 mV step is coupled onto gr at 1 ns, and
* the window starts at 4 ns, once the squarer's output has recovered from the kick through the
* coupling capacitor.
alter cgate_step = 10p
alter vgate_step pwl = [ 0 0 1n 0 1.02n 1m ]
tran 5p 9n
meas tran gate_before avg v(gates) from=0.5n to=0.9n
meas tran gate_after avg v(gates) from=4n to=8.4n
meas tran vint_before find v(vint) at=4n
meas tran vint_after find v(vint) at=8.4n
let az_gain = abs((vint_after - vint_before) / (gate_after - gate_before))
echo "az_gain = $&az_gain"
set gain = "$&az_gain"
let vdd_value = v(vdd)[0]
set supply = "$&vdd_value"
alter cgate_step = 1e-18
alter vgate_step pwl = [ 0 0 1 0 ]

* frozen part: auto-zero and reset asserted, gate closed, as at the end of every auto-zero
alter vaz dc = $supply
alter vaz_b dc = 0
alter vrst dc = $supply
alter vrst_b dc = 0
alter vgate dc = 0
alter vgate_b dc = $supply
alter rhold_gl = 1e12
alter rhold_gr = 1e12
noise v(held_right,held_left) vlna lin 5000 1meg 20g
setplot noise3
let corner_hz = 1 / (2 * pi * 16e-9)
let highpass = (frequency / corner_hz)^2 / (1 + (frequency / corner_hz)^2)
let held = onoise_spectrum^2 * highpass
let held_variance = mean(held) * (frequency[length(frequency)-1] - frequency[0])
let held_uv = sqrt(held_variance) * 1e6
let frozen_uv = held_uv * $gain
echo "held_uv = $&held_uv"
echo "frozen_uv = $&frozen_uv"

let vint_uv = sqrt(noise1.window_uv^2 + frozen_uv^2)
echo "vint_uv = $&vint_uv"
.endc

.end

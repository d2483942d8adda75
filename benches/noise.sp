radar_rx integrated-output noise of the squarer and integrator: the window and the sample frozen at the end of auto-zero

* This is an estimate. ngspice has no periodic noise analysis and its devices are silent in
* transient, so we estimate two parts from .noise and add them as uncorrelated.
* window: .noise at vint with the integrator in its integrating state, weighted by the 4 ns window.
* frozen: .noise across the two coupling capacitors in the auto-zero state, which is what the gates
* hold when auto-zero ends, times the gate-to-vint gain over the window from a transient.
* Noise well below 1 / (2 pi 16 ns), the time from the end of auto-zero to the centre of a D = 4
* window, is common to the sample and the window and is removed by a first-order high-pass weight.
* Noise that the signal mixes down in the squarer is not in either part.

vsupply vdd 0 {vdd}

* LNA outputs: a quiet 200 ohm source at its output level, because the LNA's own noise is the front end's
vlna lna 0 dc 0.85 ac 1
rlna_p lna rx_p 200 noisy=0
rlna_n lna rx_n 200 noisy=0

* integrating state: reset released, gate open, strobe low
vrst rst_in 0 0
vrst_b rst_b_in 0 {vdd}
vgate gate_in 0 {vdd}
vgate_b gate_b_in 0 0
vstrobe strobe_in 0 0
rrst rst_in rst 100
rrst_b rst_b_in rst_b 100
rgate gate_in gate 100
rgate_b gate_b_in gate_b 100
rstrobe strobe_in strobe 100

* auto-zero released
vaz az_in 0 0
vaz_b az_b_in 0 {vdd}
raz az_in az 100
raz_b az_b_in az_b 100

* threshold as in the chain benches
vthreshold vth_source vrst 15m
rthreshold vth_source vth 1k

xcore rx_p rx_n rx_p rx_n az az_b rst rst_b gate gate_b strobe vth vint vrst dout dout_b ib_sq ib_int ib_cmp vdd 0 rx_core
xbias ib_lna ib_sq ib_int ib_cmp vdd 0 bias

* the LNA's input mirror
xlna_mirror ib_lna ib_lna vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=1

* The transconductor's gates float while it integrates. Quiet 1 Mohm paths stand in for the
* auto-zero switches so that the operating point is the auto-zeroed one, and they leave the
* gates free above 1 MHz.
rhold_gl xcore.xintegrator.o xcore.xintegrator.gl 1meg noisy=0
rhold_gr xcore.xintegrator.vaz xcore.xintegrator.gr 1meg noisy=0

* gate step for the gain over the window: the coupling is negligible until the transient sets it
vgate_step step 0 dc 0
cgate_step step xcore.xintegrator.gr 1e-18

* probes across the coupling capacitors, gate side minus squarer side
eheld_right held_right 0 xcore.xintegrator.gr xcore.sqp 1
eheld_left held_left 0 xcore.xintegrator.gl xcore.sqn 1
egates gates 0 xcore.xintegrator.gr xcore.xintegrator.gl 1

* With the gates held only through 1 Mohm the operating point fails at ss_cold and ngspice falls
* back to a transient one. A 1 Tohm shunt on every node lets it converge and changes no figure.
.option rshunt=1e12

.control
* window part
noise v(vint) vlna lin 5000 1meg 20g
setplot noise1

* The change of vint over the window T has the spectrum of vint times 4 sin^2(pi f T).
let weight = 4 * sin(pi * frequency * 4e-9)^2
let density = onoise_spectrum^2 * weight
let variance = mean(density) * (frequency[length(frequency)-1] - frequency[0])
let window_uv = sqrt(variance) * 1e6
echo "window_uv = $&window_uv"

* Gain from the gates to vint over the 4 ns window. A 1 mV step is coupled onto gr at 1 ns, and
* the window starts at 4 ns, once the squarer's output has recovered from the kick through the
* coupling capacitor.
alter cgate_step = 10p
alter vgate_step pwl = [ 0 0 1n 0 1.02n 1m ]
tran 5p 9n
meas tran gate_before avg v(gates) from=0.5n to=0.9n
meas tran gate_after avg v(gates) from=4n to=8n
meas tran vint_before find v(vint) at=4n
meas tran vint_after find v(vint) at=8n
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

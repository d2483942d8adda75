radar_rx integrated-output noise of the squarer and integrator over the 4 ns window

* This is an estimate. ngspice has no periodic noise analysis and its devices are silent in
* transient, so we take .noise at vint with the integrator held in its integrating state and
* weight it by the window. Noise sampled at the end of the auto-zero and noise that the signal
* mixes down in the squarer are not in it.

.include circuits/rx_core.spice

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

* With the gates held only through 1 Mohm the operating point fails at ss_cold and ngspice falls
* back to a transient one. A 1 Tohm shunt on every node lets it converge and changes no figure.
.option rshunt=1e12

.control
noise v(vint) vlna lin 5000 1meg 20g
setplot noise1

* The change of vint over the window T has the spectrum of vint times 4 sin^2(pi f T).
let weight = 4 * sin(pi * frequency * 4e-9)^2
let density = onoise_spectrum^2 * weight
let variance = mean(density) * (frequency[length(frequency)-1] - frequency[0])
let vint_uv = sqrt(variance) * 1e6
echo "vint_uv = $&vint_uv"
.endc

.end

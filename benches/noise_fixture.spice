* Noise bench fixture: the core and the bias block between frames, with the switches at the levels of the integrating state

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

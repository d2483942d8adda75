* Frame fixture of the chain and core benches: supply, clock, sequencer, gate codes, threshold, the echo and the
* time-step pilot. The deck defines delay_code, width_code, ripple_pp, ripple_hz, the echoes' carrier_hz and the
* pilot's pilot_hz, and on node echo_window the sum of window() over its echoes; the block under test drives vrst
* and reads az, rst, gate and strobe, and its decision goes to dout.

.include rtl/rx_sequencer_cosim.spice

* supply, with ripple where the deck asks for it
vsupply vdd 0 dc {vdd} sin({vdd} {ripple_pp/2} {ripple_hz})

* 500 MHz clock through 50 ohm, first rising edge at 0.5 ns
vclock clock_source 0 pulse(0 {vdd} 0.475n 50p 50p 0.95n 2n)
rclock clock_source clk 50

* sequencer held in reset for the first 9 ns, which is the first auto-zero
vreset rst_n 0 pwl(0 0 9n 0 9.05n {vdd})
venable en 0 {vdd}

* gate delay and width codes
vdelay3 delay3 0 {vdd*floor(delay_code/8)}
vdelay2 delay2 0 {vdd*(floor(delay_code/4) - 2*floor(delay_code/8))}
vdelay1 delay1 0 {vdd*(floor(delay_code/2) - 2*floor(delay_code/4))}
vdelay0 delay0 0 {vdd*(delay_code - 2*floor(delay_code/2))}

* a deck may change the width code once: later_width_code holds from later_width_at on; such a deck sets both
* after including this file, because the last .param of a name holds throughout the deck
.param later_width_code=width_code later_width_at=1
.func code_bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}
vwidth2 width2 0 pwl(0 {vdd*code_bit(width_code, 4)} {later_width_at} {vdd*code_bit(width_code, 4)}
+ {later_width_at + 50p} {vdd*code_bit(later_width_code, 4)})
vwidth1 width1 0 pwl(0 {vdd*code_bit(width_code, 2)} {later_width_at} {vdd*code_bit(width_code, 2)}
+ {later_width_at + 50p} {vdd*code_bit(later_width_code, 2)})
vwidth0 width0 0 pwl(0 {vdd*code_bit(width_code, 1)} {later_width_at} {vdd*code_bit(width_code, 1)}
+ {later_width_at + 50p} {vdd*code_bit(later_width_code, 1)})

* tx of frame k reaches the channel 18.76 ns + k * 48 ns into the run; an echo is a 1.5 ns (FWHM) burst centred
* delay after tx, and its window is 1 within about 1.3 ns of the centre and 0 beyond 1.9 ns
.param first_tx=18.76n frame=48n
.func echo(k, delay) {exp(-2.7726*((time-first_tx-k*frame-delay)/1.5n)**2)*cos(2*pi*carrier_hz*(time-first_tx-k*frame-delay))}
.func window(k, delay) {exp(-((time-first_tx-k*frame-delay)/1.6n)**8)}

* time-step pilot: a tone at pilot_hz, switched on by echo_window, across 1 pF that nothing else sees; its
* truncation error holds the time step near 5 ps through each echo, where the gear method would otherwise damp
* the burst, and lets the step grow between echoes
bpilot pilot 0 v = v(echo_window)*cos(2*pi*pilot_hz*time)
rpilot pilot pilot_load 1
cpilot pilot_load 0 1p

* a pilot below twice the carrier would let the gear method damp the echo (1% low for a 4.8 GHz echo under a
* 7.4 GHz pilot), so this line's value turns into nan and stops the run where pilot_hz < 2 * carrier_hz
rpilot_check pilot_check 0 {1 + 0*sqrt(pilot_hz - 2*carrier_hz)}

* threshold one fixed offset above the reset level
vthreshold vth_source vrst 15m
rthreshold vth_source vth 1k

xsequencer clk_buf rst_n en delay3 delay2 delay1 delay0 width2 width1 width0 dout
+ tx az rst gate strobe hit hit_valid clamped rx_sequencer_cosim

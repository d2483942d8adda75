* Chain bench fixture: supply, clock, threshold, sequencer and channel
* The deck defines delay_code, width_code, ripple_pp, ripple_hz and stop (a .csparam), the echo voltage on node
* rf_emf, and on node echo_window a level that is 1 within about 1.7 ns of each echo's centre and 0 beyond 2.4 ns.

.include circuits/rx_channel.spice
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
vwidth2 width2 0 {vdd*floor(width_code/4)}
vwidth1 width1 0 {vdd*(floor(width_code/2) - 2*floor(width_code/4))}
vwidth0 width0 0 {vdd*(width_code - 2*floor(width_code/2))}

* echo through 50 ohm; scale is set from the input impedance before the transient
vscale scale 0 dc 1
vac rf_source rf_emf dc 0 ac 1
rsource rf_source rf_in 50

* time-step pilot: a 7.4 GHz tone, twice the carrier, switched on by echo_window, across 1 pF that nothing else
* sees; its truncation error holds the time step near 5 ps through each echo, where the gear method would
* otherwise damp the 3.7 GHz burst, and lets the step grow between echoes
bpilot pilot 0 v = v(echo_window)*cos(4.6496e10*time)
rpilot pilot pilot_load 1
cpilot pilot_load 0 1p

* threshold one fixed offset above the reset level
vthreshold vth_source vrst 15m
rthreshold vth_source vth 1k

xchannel rf_in vth vrst clk clk_buf az rst gate strobe dout vdd 0 rx_channel
xsequencer clk_buf rst_n en delay3 delay2 delay1 delay0 width2 width1 width0 dout
+ tx az rst gate strobe hit hit_valid clamped rx_sequencer_cosim

.control
save v(rf_in) v(vdd) v(strobe) v(hit_valid) v(hit) v(xchannel.vint) v(vth) v(vrst) v(tx) v(dout) v(xchannel.strobe_sw) i(vsupply)

* amplitudes are peaks at the LNA input, so the source makes up for the match at 3.7 GHz
ac lin 1 3.7g 3.7g
let scale_value = 1/mag(v(rf_in))
alter vscale dc = $&scale_value

* the sequencer's XSPICE bridges would make ngspice cut trtol from 7 to 1 for the whole circuit; the pilot
* holds the accuracy where the echo needs it, so the circuit keeps ngspice's default
set xtrtol=7
tran 0.1n $&stop 0 100p
.endc

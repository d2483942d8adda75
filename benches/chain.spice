* Chain bench fixture: the frame fixture and the channel, driven from 50 ohm
* The deck defines what benches/sequencing.spice asks for, stop (a .csparam) and the echo voltage on node rf_emf.

.include circuits/rx_channel.spice
.include benches/sequencing.spice

* echo through 50 ohm; scale is set from the input impedance before the transient
vscale scale 0 dc 1
vac rf_source rf_emf dc 0 ac 1
rsource rf_source rf_in 50

.csparam carrier_hz={carrier_hz}

xchannel rf_in vth vrst clk clk_buf az rst gate strobe dout vdd 0 rx_channel

.control
save v(rf_in) v(vdd) v(strobe) v(hit_valid) v(hit) v(xchannel.vint) v(vth) v(vrst) v(tx) v(dout) v(xchannel.strobe_sw) i(vsupply)
set vint_node = xchannel.vint
set strobe_node = xchannel.strobe_sw

* amplitudes are peaks at the LNA input, so the source makes up for the match at the carrier
ac lin 1 $&carrier_hz $&carrier_hz
let scale_value = 1/mag(v(rf_in))
alter vscale dc = $&scale_value

* the sequencer's XSPICE bridges would make ngspice cut trtol from 7 to 1 for the whole circuit; the pilot
* holds the accuracy where the echo needs it, so the circuit keeps ngspice's default
set xtrtol=7
tran 0.1n $&stop 0 1n
.endc

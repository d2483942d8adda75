radar_rx core: the drawn core alone, a settling frame, a zero frame, then eleven echoes 2 dB apart

* The core's ports see what the LNA gives them: each output's shunt-peaked load (194 ohm and 4.5 nH on the common
* gate side, 102 ohm and 1.2 nH on the common source side) and its 30 fF wire, from the LNA's DC output levels, with
* the echo split between the sides as the LNA splits it at tt (3.25 and 2.66 times the input, in antiphase). The
* scale step below sets the differential level at the squarer's ports to 5.89 times the amplitude, the LNA's gain
* at 3.7 GHz at tt (15.4 dB), so that the amplitudes 3.00 to 30.0 mV are those at the LNA input.

* D = 4, W = 2: the gate spans 8 to 12 ns after tx, and each echo is centred in it
.param ripple_pp=0 ripple_hz=10meg
.param delay_code=4 width_code=1
.csparam stop=618n

.param echo_delay=10n carrier_hz=3.7g pilot_hz=7.4g
.func step(k) {3m*pwr(10, (k-2)/10)*echo(k, echo_delay)}
bdrive drive 0 v = v(scale)*(step(2)+step(3)+step(4)+step(5)+step(6)+step(7)+step(8)+step(9)+step(10)+step(11)+step(12))
bwindow echo_window 0 v = window(2, echo_delay)+window(3, echo_delay)+window(4, echo_delay)+window(5, echo_delay)
+ +window(6, echo_delay)+window(7, echo_delay)+window(8, echo_delay)+window(9, echo_delay)
+ +window(10, echo_delay)+window(11, echo_delay)+window(12, echo_delay)

.include circuits/rx_channel.spice
.include benches/sequencing.spice

* the LNA's outputs
vscale scale 0 dc 1
vac drive_ac drive dc 0 ac 1
bout_p lna_p 0 v = {vdd} - 0.36 + 3.25*v(drive_ac)
bout_n lna_n 0 v = {vdd} - 0.40 - 2.66*v(drive_ac)
rload_p lna_p peak_p 194
lload_p peak_p rx_p 4.5n
rload_n lna_n peak_n 102
lload_n peak_n rx_n 1.2n
cwire_p rx_p 0 30f
cwire_n rx_n 0 30f

* the bias block's 10 uA sinks
isq ib_sq 0 10u
iint ib_int 0 10u
icmp ib_cmp 0 10u

xdrivers clk clk_buf az rst gate strobe dout az_sw az_sw_b rst_sw rst_sw_b gate_sw gate_sw_b strobe_sw dout_sw vdd 0
+ rx_drivers
xcore rx_p rx_n rx_p rx_n az_sw az_sw_b rst_sw rst_sw_b gate_sw gate_sw_b strobe_sw vth vint vrst dout_sw dout_sw_b
+ ib_sq ib_int ib_cmp vdd 0 rx_core

.control
save v(rx_p) v(rx_n) v(strobe) v(hit_valid) v(hit) v(vint) v(vth) v(vrst) v(tx) v(dout) v(strobe_sw) i(vsupply)
set vint_node = vint
set strobe_node = strobe_sw

* 5.89 times the amplitude across the squarer's ports at 3.7 GHz
ac lin 1 3.7g 3.7g
let scale_value = 5.89/mag(v(rx_p) - v(rx_n))
alter vscale dc = $&scale_value

* as in the chain benches: ngspice's default trtol, the pilot holding the step through each echo
set xtrtol=7
tran 0.1n $&stop 0 1n
.endc

.include benches/chain_table.spice
.end

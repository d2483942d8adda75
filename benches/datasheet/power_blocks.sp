radar_rx power by block: the chain of the power bench with each block on a supply of its own

* D = 4, W = 2: the gate of frame 0 is open from 8 to 12 ns after its tx at 18.76 ns
.param ripple_pp=0 ripple_hz=10meg
.param delay_code=4 width_code=1
.csparam stop=54n

.param amplitude=30m carrier_hz=3.7g pilot_hz=7.4g
brf rf_emf 0 v = v(scale)*amplitude*echo(0, 10n)
bwindow echo_window 0 v = window(0, 10n)

.include circuits/rx_channel.spice
.include benches/sequencing.spice

vscale scale 0 dc 1
vac rf_source rf_emf dc 0 ac 1
rsource rf_source rf_in 50
.csparam carrier_hz={carrier_hz}

* rx_channel's four blocks, each through its own ammeter from vdd
vsense_lna vdd vdd_lna 0
vsense_core vdd vdd_core 0
vsense_bias vdd vdd_bias 0
vsense_drivers vdd vdd_drivers 0
xlna rf_in rx_p rx_n ib_lna vdd_lna 0 lna
xcore rx_p rx_n rx_p rx_n az_sw az_sw_b rst_sw rst_sw_b gate_sw gate_sw_b strobe_sw vth vint vrst dout_sw dout_sw_b
+ ib_sq ib_int ib_cmp vdd_core 0 rx_core
xbias ib_lna ib_sq ib_int ib_cmp vdd_bias 0 bias
xdrivers clk clk_buf az rst gate strobe dout az_sw az_sw_b rst_sw rst_sw_b gate_sw gate_sw_b strobe_sw dout_sw
+ vdd_drivers 0 rx_drivers

.control
save v(rf_in) v(vdd) i(vsupply) i(vsense_lna) i(vsense_core) i(vsense_bias) i(vsense_drivers)
ac lin 1 $&carrier_hz $&carrier_hz
let scale_value = 1/mag(v(rf_in))
alter vscale dc = $&scale_value
set xtrtol=7
tran 0.1n $&stop 0 1n

* average over the open gate, as the power bench takes it
let vdd_value = v(vdd)[0]
meas tran total_current avg i(vsupply) from=26.8n to=30.8n
meas tran lna_current avg i(vsense_lna) from=26.8n to=30.8n
meas tran core_current avg i(vsense_core) from=26.8n to=30.8n
meas tran bias_current avg i(vsense_bias) from=26.8n to=30.8n
meas tran drivers_current avg i(vsense_drivers) from=26.8n to=30.8n
let total_mw = -1e3 * vdd_value * total_current
let lna_mw = 1e3 * vdd_value * lna_current
let core_mw = 1e3 * vdd_value * core_current
let bias_mw = 1e3 * vdd_value * bias_current
let drivers_mw = 1e3 * vdd_value * drivers_current
echo "total_mw = $&total_mw"
echo "lna_mw = $&lna_mw"
echo "core_mw = $&core_mw"
echo "bias_mw = $&bias_mw"
echo "drivers_mw = $&drivers_mw"
.endc
.end

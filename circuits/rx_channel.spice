* rx_channel: one range-gated energy-detection receiver channel, the IP's top level

.include rx_core.spice

.subckt rx_channel rf_in vth vrst clk clk_buf az rst gate strobe dout vdd vss

xlna rf_in rx_p rx_n ib_lna vdd vss lna
xcore rx_p rx_n rx_p rx_n az_sw az_sw_b rst_sw rst_sw_b gate_sw gate_sw_b strobe_sw vth vint vrst dout_sw dout_sw_b ib_sq ib_int ib_cmp vdd vss rx_core
xbias ib_lna ib_sq ib_int ib_cmp vdd vss bias

* clock to the sequencer
xclk_buf clk_buf clk vdd vss sg13g2_buf_2

* switch drivers, each complement one inverter ahead of its true phase
xaz_b az_sw_b az vdd vss sg13g2_inv_2
xaz az_sw az_sw_b vdd vss sg13g2_inv_2
xrst_b rst_sw_b rst vdd vss sg13g2_inv_2
xrst rst_sw rst_sw_b vdd vss sg13g2_inv_2
xgate_b gate_sw_b gate vdd vss sg13g2_inv_2
xgate gate_sw gate_sw_b vdd vss sg13g2_inv_2
xstrobe strobe_sw strobe vdd vss sg13g2_buf_4

* decision to the sequencer
xdout dout dout_sw vdd vss sg13g2_buf_1

* long nets from the logic to the core
xwire_az az_sw vss cparasitic C=10f
xwire_rst rst_sw vss cparasitic C=10f
xwire_gate gate_sw vss cparasitic C=10f
xwire_strobe strobe_sw vss cparasitic C=10f

.ends rx_channel

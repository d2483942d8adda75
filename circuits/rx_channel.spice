* rx_channel: one range-gated energy-detection receiver channel, the IP's top level

.subckt rx_channel rf_in vth vrst clk clk_buf az rst gate strobe dout vdd vss

xlna rf_in rx_p rx_n ib_lna vdd vss lna
xcore rx_p rx_n rx_p rx_n az_sw az_sw_b rst_sw rst_sw_b gate_sw gate_sw_b strobe_sw vth vint vrst dout_sw dout_sw_b ib_sq ib_int ib_cmp vdd vss rx_core
xbias ib_lna ib_sq ib_int ib_cmp vdd vss bias
xdrivers clk clk_buf az rst gate strobe dout az_sw az_sw_b rst_sw rst_sw_b gate_sw gate_sw_b strobe_sw dout_sw vdd vss rx_drivers

.ends rx_channel

* the kit cells between the sequencer and the core

.subckt rx_drivers clk clk_buf az rst gate strobe dout az_sw az_sw_b rst_sw rst_sw_b gate_sw gate_sw_b strobe_sw dout_sw vdd vss

* clock to the sequencer
xclk_buf clk_buf clk vdd vss sg13g2_buf_2

* switch drivers: each switch's two phases come from a cross-coupled NOR pair, so that one phase rises only after
* the other has fallen at the switches (feedback from the far ends), through equal buffers into equal loads
xaz_n az_n az vdd vss sg13g2_inv_1
xaz_p az_p az_n az_sw_b vdd vss sg13g2_nor2_1
xaz_q az_q az az_sw vdd vss sg13g2_nor2_1
xaz_pd az_sw az_p vdd vss sg13g2_buf_2
xaz_qd az_sw_b az_q vdd vss sg13g2_buf_2
* reset is released only after the auto-zero switches are off
xrst_or rst_in rst az_sw vdd vss sg13g2_or2_1
xrst_dummy rst_dummy az_sw_b vss vdd vss sg13g2_or2_1
xrst_n rst_n rst_in vdd vss sg13g2_inv_1
xrst_p rst_p rst_n rst_sw_b vdd vss sg13g2_nor2_1
xrst_q rst_q rst_in rst_sw vdd vss sg13g2_nor2_1
xrst_pd rst_sw rst_p vdd vss sg13g2_buf_2
xrst_qd rst_sw_b rst_q vdd vss sg13g2_buf_2
* the gate opens with the sequencer's gate and closes one delay cell after it (about 0.4 ns at tt, 0.6 ns at
* ss_hot), because the transconductor's output lags its gates and a late echo's charge must reach vint before the
* steering switches turn it to the dump node
xgate_delay gate_delayed gate vdd vss sg13g2_dlygate4sd3_1
xgate_hold gate_late gate gate_delayed vdd vss sg13g2_or2_1
xgate_n gate_n gate_late vdd vss sg13g2_inv_1
xgate_p gate_p gate_n gate_sw_b vdd vss sg13g2_nor2_1
xgate_q gate_q gate_late gate_sw vdd vss sg13g2_nor2_1
xgate_pd gate_sw gate_p vdd vss sg13g2_buf_2
xgate_qd gate_sw_b gate_q vdd vss sg13g2_buf_2
xstrobe strobe_sw strobe vdd vss sg13g2_buf_4

* decision to the sequencer
xdout dout dout_sw vdd vss sg13g2_buf_1

* long nets from the logic to the core, both phases alike
xwire_az az_sw vss cparasitic C=10f
xwire_az_b az_sw_b vss cparasitic C=10f
xwire_rst rst_sw vss cparasitic C=10f
xwire_rst_b rst_sw_b vss cparasitic C=10f
xwire_gate gate_sw vss cparasitic C=10f
xwire_gate_b gate_sw_b vss cparasitic C=10f
xwire_strobe strobe_sw vss cparasitic C=10f

* hints for the operating point, which every chain bench takes with auto-zero and reset asserted and the gate
* closed; without them gmin and source stepping can fail at ss_cold on the cross-coupled pairs
.nodeset v(az_p)={vdd} v(az_q)=0 v(az_sw)={vdd} v(az_sw_b)=0 v(rst_p)={vdd} v(rst_q)=0 v(rst_sw)={vdd} v(rst_sw_b)=0
.nodeset v(gate_p)=0 v(gate_q)={vdd} v(gate_sw)=0 v(gate_sw_b)={vdd}

.ends rx_drivers

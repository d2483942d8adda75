* rx_sequencer_cosim: the sequencer in ngspice through d_cosim and Verilator, with its bridges

.subckt rx_sequencer_cosim clk rst_n en delay3 delay2 delay1 delay0 width2 width1 width0 cmp
+ tx az int_rst gate strobe hit hit_valid clamped

aadc [clk rst_n en delay3 delay2 delay1 delay0 width2 width1 width0 cmp]
+ [d_clk d_rst_n d_en d_delay3 d_delay2 d_delay1 d_delay0 d_width2 d_width1 d_width0 d_cmp] to_logic
aseq [d_clk d_rst_n d_en d_delay3 d_delay2 d_delay1 d_delay0 d_width2 d_width1 d_width0 d_cmp]
+ [d_tx d_az_n d_int_rst_n d_gate d_strobe d_hit d_hit_valid d_clamped] sequencer
aaz d_az_n d_az restore
arst d_int_rst_n d_int_rst restore
adac [d_tx d_az d_int_rst d_gate d_strobe d_hit d_hit_valid d_clamped]
+ [tx az int_rst gate strobe hit hit_valid clamped] to_analog

* bridge and logic delays set explicitly, because XSPICE defaults to 1 ns
.model to_logic adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=100p fall_delay=100p)
.model sequencer d_cosim(simulation="$ROOT/build/cosim/rx_sequencer.so" delay=100p)
.model restore d_inverter(rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p input_load=1f)

.ends rx_sequencer_cosim

# rx_sequencer: 500 MHz, with 5% on-chip variation at each corner

current_design rx_sequencer

set period 2.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# codes come from registers of this clock, the decision from the comparator's latch before capture,
# and the outputs drive kit buffers next to the block
set_input_delay [expr {0.2 * $period}] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

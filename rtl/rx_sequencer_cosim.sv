// d_cosim wrapper with one input and one output vector, because vlnggen reorders ports.
// d_cosim lists a vector's bits from the most significant, so the instance reads
// [clk rst_n en delay3..0 width2..0 cmp] [tx az_n int_rst_n gate strobe hit hit_valid clamped].
// d_cosim reports no output to the DC operating point, where every output reads 0, so az and int_rst leave
// inverted and are inverted back in ngspice: the operating point then sees them asserted, as in reset.

module rx_sequencer_cosim (
    input  logic [10:0] inputs,
    output logic [7:0]  outputs
);

  logic       clk, rst_n, en, cmp;
  logic [3:0] delay;
  logic [2:0] width;
  logic       tx, az, int_rst, gate, strobe, hit, hit_valid, clamped;

  assign {clk, rst_n, en, delay, width, cmp} = inputs;
  assign outputs = {tx, !az, !int_rst, gate, strobe, hit, hit_valid, clamped};

  rx_sequencer sequencer (.*);

endmodule

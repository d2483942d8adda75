// Latched comparator against the bench's threshold, which sits a fixed step above vrst.

module comparator_model #(
    parameter real threshold_mv = 15.0,
    parameter real comparator_offset_mv = 0.0   // vint - vth at which it trips
) (
    input  logic strobe,
    input  real  vint_over_vrst_v,
    output logic dout
);

  initial dout = 1'b0;

  always_ff @(posedge strobe) dout <= vint_over_vrst_v * 1.0e3 > threshold_mv + comparator_offset_mv;

endmodule

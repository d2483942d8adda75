// Self-correlating Gilbert cell at envelope level, with its compression and output pole.
// Instantaneously the cell gives k * v^2 / (1 + (v / vc)^2). Averaged over the carrier (v = V cos wt) that is
// k * vc^2 * (1 - 1 / sqrt(1 + (V / vc)^2)), which is k * V^2 / 2 for V << vc; the 2f term is left to the pole.

module squarer_model #(
    parameter real sample_ps = 10.0,
    parameter real squarer_conversion_v_per_v2 = 1.0,
    parameter real squarer_compression_v = 1.0,    // vc; 0 means no compression
    parameter real output_pole_ns = 0.3
) (
    input  logic sample,
    input  real  squarer_in_v,
    output real  squarer_out_v                     // sqp - sqn above its resting level
);

  localparam real step = 1.0 - $exp(-sample_ps * 1.0e-3 / output_pole_ns);

  real carrier_average_v;

  always @* begin
    if (squarer_compression_v > 0.0)
      carrier_average_v = squarer_conversion_v_per_v2 * squarer_compression_v ** 2
                          * (1.0 - 1.0 / $sqrt(1.0 + (squarer_in_v / squarer_compression_v) ** 2));
    else
      carrier_average_v = squarer_conversion_v_per_v2 * squarer_in_v ** 2 / 2.0;
  end

  initial squarer_out_v = 0.0;

  always @(posedge sample) squarer_out_v <= squarer_out_v + step * (carrier_average_v - squarer_out_v);

endmodule

// LNA at envelope level: the gain at the carrier, and the band's upper edge as a low-pass on the envelope.
// The echo's spectrum (about 0.3 GHz wide around 3.7 GHz) sits well inside the band, and its voltage gain from rf_in
// has no lower edge near the carrier, so the envelope sees one pole at the distance from the carrier to the upper edge.

module lna_model #(
    parameter real sample_ps = 10.0,
    parameter real lna_gain_db = 14.5,         // rf_in to the squarer's input, differential, at 3.7 GHz
    parameter real lna_band_high_ghz = 6.0,    // 3 dB below the peak
    parameter real carrier_ghz = 3.7
) (
    input  logic sample,
    input  real  rf_envelope_v,                // peak at the LNA input
    output real  squarer_in_v                  // differential envelope at the squarer's input
);

  localparam real PI = 3.14159265358979;
  localparam real envelope_pole_ns = 1.0 / (2.0 * PI * (lna_band_high_ghz - carrier_ghz));
  localparam real gain = 10.0 ** (lna_gain_db / 20.0);
  localparam real step = 1.0 - $exp(-sample_ps * 1.0e-3 / envelope_pole_ns);

  initial squarer_in_v = 0.0;

  always @(posedge sample) squarer_in_v <= squarer_in_v + step * (gain * rf_envelope_v - squarer_in_v);

endmodule

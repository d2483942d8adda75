// Real-number model of one radar_rx channel: LNA, squarer, coupling and integrator, comparator, and the sequencer
// itself for the frame timing. Every analog block runs on the sample clock at envelope level. The switch drivers'
// delay is applied to az, reset, gate and strobe as they leave the sequencer.

module rx_channel_model #(
    parameter real sample_ps = 10.0,
    parameter real lna_gain_db = 14.5,
    parameter real lna_band_high_ghz = 6.0,
    parameter real squarer_conversion_v_per_v2 = 1.0,
    parameter real squarer_compression_v = 1.0,
    parameter real output_pole_ns = 0.3,
    parameter real coupling_tau_us = 1.0,
    parameter real coupling_gain = 1.0,
    parameter real gm_t_over_c = 30.0,
    parameter real integrator_compression_v = 0.0,
    parameter real window_ns = 4.0,
    parameter real leak_ratio = 0.0,
    parameter real pedestal_mv = 0.0,
    parameter real threshold_mv = 15.0,
    parameter real comparator_offset_mv = 0.0,
    parameter int  switch_delay_samples = 10
) (
    input  logic       sample,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [3:0] delay,
    input  logic [2:0] width,
    input  real        rf_envelope_v,
    output logic       tx,
    output logic       hit,
    output logic       hit_valid,
    output logic       clamped,
    output logic       strobe_at_core,
    output real        vint_over_vrst_v
);

  logic az, int_rst, gate, strobe, dout;
  real squarer_in_v, squarer_out_v, gate_v;

  rx_sequencer sequencer (
      .clk, .rst_n, .en, .delay, .width, .cmp(dout),
      .tx, .az, .int_rst, .gate, .strobe, .hit, .hit_valid, .clamped
  );

  // switch drivers
  logic [switch_delay_samples:0] az_line, rst_line, gate_line, strobe_line;
  logic az_at_core, rst_at_core, gate_at_core;

  always_ff @(posedge sample) begin
    az_line     <= {az_line[switch_delay_samples-1:0], az};
    rst_line    <= {rst_line[switch_delay_samples-1:0], int_rst};
    gate_line   <= {gate_line[switch_delay_samples-1:0], gate};
    strobe_line <= {strobe_line[switch_delay_samples-1:0], strobe};
  end

  assign az_at_core     = az_line[switch_delay_samples-1];
  assign rst_at_core    = rst_line[switch_delay_samples-1];
  assign gate_at_core   = gate_line[switch_delay_samples-1];
  assign strobe_at_core = strobe_line[switch_delay_samples-1];

  lna_model #(
      .sample_ps(sample_ps), .lna_gain_db(lna_gain_db),
      .lna_band_high_ghz(lna_band_high_ghz)
  ) lna (
      .sample, .rf_envelope_v, .squarer_in_v
  );

  squarer_model #(
      .sample_ps(sample_ps), .squarer_conversion_v_per_v2(squarer_conversion_v_per_v2),
      .squarer_compression_v(squarer_compression_v), .output_pole_ns(output_pole_ns)
  ) squarer (
      .sample, .squarer_in_v, .squarer_out_v
  );

  integrator_model #(
      .sample_ps(sample_ps), .coupling_tau_us(coupling_tau_us), .coupling_gain(coupling_gain),
      .gm_t_over_c(gm_t_over_c), .integrator_compression_v(integrator_compression_v), .window_ns(window_ns), .leak_ratio(leak_ratio), .pedestal_mv(pedestal_mv)
  ) integrator (
      .sample, .az(az_at_core), .int_rst(rst_at_core), .gate(gate_at_core), .squarer_out_v, .gate_v,
      .vint_over_vrst_v
  );

  comparator_model #(
      .threshold_mv(threshold_mv), .comparator_offset_mv(comparator_offset_mv)
  ) comparator (
      .strobe(strobe_at_core), .vint_over_vrst_v, .dout
  );

endmodule

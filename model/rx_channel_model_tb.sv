// Frames of the channel model at the amplitudes listed in a file (mV at the LNA input, one a frame, in order),
// printing vint - vrst at the strobe of each frame and checking every decision against it.

`timescale 1ps / 1fs

module rx_channel_model_tb;

  parameter real sample_ps = 10.0;
  parameter real lna_gain_db = 14.5;
  parameter real lna_band_high_ghz = 6.0;
  parameter real squarer_conversion_v_per_v2 = 1.0;
  parameter real squarer_compression_v = 1.0;
  parameter real output_pole_ns = 0.3;
  parameter real coupling_tau_us = 1.0;
  parameter real coupling_gain = 1.0;
  parameter real gm_t_over_c = 30.0;
  parameter real integrator_compression_v = 0.0;
  parameter real leak_ratio = 0.0;
  parameter real pedestal_mv = 0.0;
  parameter real threshold_mv = 15.0;
  parameter real comparator_offset_mv = 0.0;
  parameter real switch_delay_ps = 100.0;

  // the bench's echo: 3.7 GHz under a Gaussian envelope of 1.5 ns FWHM, centred 10 ns after tx (D = 4, W = 2)
  parameter real echo_fwhm_ns = 1.5;
  parameter real echo_delay_ns = 10.0;
  parameter int  delay_code = 4;
  parameter int  width_code = 1;

  localparam int switch_delay_samples = (switch_delay_ps / sample_ps) < 1.0 ? 1 : int'(switch_delay_ps / sample_ps);

  logic sample = 1'b0;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic tx, hit, hit_valid, clamped, strobe_at_core;
  real rf_envelope_v = 0.0;
  real vint_over_vrst_v;

  rx_channel_model #(
      .sample_ps(sample_ps), .lna_gain_db(lna_gain_db),
      .lna_band_high_ghz(lna_band_high_ghz), .squarer_conversion_v_per_v2(squarer_conversion_v_per_v2),
      .squarer_compression_v(squarer_compression_v), .output_pole_ns(output_pole_ns),
      .coupling_tau_us(coupling_tau_us), .coupling_gain(coupling_gain), .gm_t_over_c(gm_t_over_c),
      .integrator_compression_v(integrator_compression_v),
      .window_ns(2.0 * (width_code + 1)), .leak_ratio(leak_ratio), .pedestal_mv(pedestal_mv),
      .threshold_mv(threshold_mv), .comparator_offset_mv(comparator_offset_mv),
      .switch_delay_samples(switch_delay_samples)
  ) channel (
      .sample, .clk, .rst_n, .en(1'b1), .delay(4'(delay_code)), .width(3'(width_code)), .rf_envelope_v,
      .tx, .hit, .hit_valid, .clamped, .strobe_at_core, .vint_over_vrst_v
  );

  // 500 MHz clock with its first rising edge at 0.5 ns, and the sequencer out of reset at 9.05 ns, as in the benches
  always #(sample_ps / 2.0) sample = !sample;
  initial #500 forever begin
    clk = 1'b1;
    #1000 clk = 1'b0;
    #1000;
  end
  initial #9050 rst_n = 1'b1;

  // amplitudes, one a frame
  real amplitudes_mv[$];
  string stimulus;
  int file, count;
  real value;

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "no +stimulus=FILE");
    file = $fopen(stimulus, "r");
    if (file == 0) $fatal(1, "cannot read %s", stimulus);
    while ($fscanf(file, "%f", value) == 1) amplitudes_mv.push_back(value);
    $fclose(file);
    if (amplitudes_mv.size() == 0) $fatal(1, "%s lists no amplitudes", stimulus);
  end

  // echo of the current frame
  int frame = -1;
  real echo_centre_ps = -1.0e9;
  real amplitude_v = 0.0;

  always @(posedge tx) begin
    frame += 1;
    echo_centre_ps = $realtime + echo_delay_ns * 1.0e3;
    amplitude_v = frame < amplitudes_mv.size() ? amplitudes_mv[frame] * 1.0e-3 : 0.0;
  end

  always @(posedge sample)
    rf_envelope_v <= amplitude_v * $exp(-2.7726 * (($realtime - echo_centre_ps) / (echo_fwhm_ns * 1.0e3)) ** 2);

  // vint at the strobe, the decision at capture
  real read_mv;
  int failures = 0;
  int reported = 0;

  always @(posedge strobe_at_core) read_mv = vint_over_vrst_v * 1.0e3;

  always @(posedge hit_valid) begin
    #1;
    if (hit !== (read_mv > threshold_mv + comparator_offset_mv)) begin
      failures += 1;
      $display("frame %0d: hit %b with vint - vrst at %.4f mV", frame, hit, read_mv);
    end
    $display("frame %0d amplitude_mv %.6g vint_mv %.6g hit %b", reported, amplitudes_mv[reported], read_mv, hit);
    reported += 1;
    if (reported == amplitudes_mv.size()) begin
      if (clamped !== 1'b0) failures += 1;
      $display("model_failures = %0d", failures);
      $finish;
    end
  end

  initial begin
    #100us;
    $fatal(1, "only %0d of %0d frames ended", reported, amplitudes_mv.size());
  end

endmodule

// AC coupling with auto-zero, and the gated transconductance integrator onto its capacitor.
// While az is asserted the coupling capacitors take up the squarer's output, so the transconductor's gates see only
// what changes after auto-zero ends. vint integrates Gm/C times that over the window, and leak_ratio of it outside
// the window, and the pedestal (the steering switches' charge) lands when the gate closes. Each step of vint is
// scaled by (1 - vint / integrator_compression_v), the output's compression. Reset holds vint at vrst.

module integrator_model #(
    parameter real sample_ps = 10.0,
    parameter real coupling_tau_us = 1.0,
    parameter real coupling_gain = 1.0,       // held gates over the squarer's output
    parameter real gm_t_over_c = 30.0,        // vint - vrst per volt held on the gates over window_ns, small output
    parameter real integrator_compression_v = 0.0,   // 0 means none
    parameter real window_ns = 4.0,
    parameter real leak_ratio = 0.0,          // share of the transconductor's current that reaches vint outside the window
    parameter real pedestal_mv = 0.0
) (
    input  logic sample,
    input  logic az,
    input  logic int_rst,
    input  logic gate,
    input  real  squarer_out_v,
    output real  gate_v,                      // differential, held gates
    output real  vint_over_vrst_v
);

  localparam real droop = sample_ps * 1.0e-6 / coupling_tau_us;
  localparam real gm_over_c_per_sample = gm_t_over_c / window_ns * sample_ps * 1.0e-3;

  real held_v;
  logic gate_before;

  function automatic real compression(real vint);
    return integrator_compression_v > 0.0 ? 1.0 - vint / integrator_compression_v : 1.0;
  endfunction

  assign gate_v = coupling_gain * (squarer_out_v - held_v);

  initial begin
    held_v = 0.0;
    vint_over_vrst_v = 0.0;
    gate_before = 1'b0;
  end

  always @(posedge sample) begin
    // coupling capacitors
    if (az) held_v <= squarer_out_v;
    else held_v <= held_v + droop * (squarer_out_v - held_v);

    // integrating capacitor
    gate_before <= gate;
    if (int_rst) vint_over_vrst_v <= 0.0;
    else if (gate) vint_over_vrst_v <= vint_over_vrst_v + compression(vint_over_vrst_v) * gm_over_c_per_sample * gate_v;
    else if (gate_before) vint_over_vrst_v <= vint_over_vrst_v + pedestal_mv * 1.0e-3;
    else vint_over_vrst_v <= vint_over_vrst_v + compression(vint_over_vrst_v) * leak_ratio * gm_over_c_per_sample * gate_v;
  end

endmodule

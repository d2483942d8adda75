// Range-gate sequencer of the radar_rx channel, clocked at 500 MHz.
// Each frame is 24 cycles. Auto-zero and integrator reset are released at cycle 0, tx fires at cycle 3,
// and the gate opens D cycles after tx for W cycles. The comparator is strobed three cycles after the gate
// closes and its decision is captured two cycles later, where reset and auto-zero are asserted again.
// D and W are latched at the start of each frame; codes that do not fit are clamped and flagged.
// Every register resets to 0, and the all-zero state is the reset state (auto-zero and reset asserted).

module rx_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [3:0] delay,
    input  logic [2:0] width,
    input  logic       cmp,
    output logic       tx,
    output logic       az,
    output logic       int_rst,
    output logic       gate,
    output logic       strobe,
    output logic       hit,
    output logic       hit_valid,
    output logic       clamped
);

  localparam int FRAME = 24;
  localparam int TX_CYCLE = 3;
  localparam int DELAY_MAX = 10;
  localparam int WIDTH_MAX = 2;

  logic [4:0] cycle;
  logic       running;
  logic       integrating;
  logic [3:0] delay_held;
  logic [1:0] width_held;

  // frame position of the cycle that the coming edge starts
  logic [4:0] next_cycle;
  assign next_cycle = (running && cycle != 5'(FRAME - 1)) ? cycle + 5'd1 : 5'd0;

  // codes latched now or held from the frame start
  logic [3:0] delay_code;
  logic [1:0] width_code;
  logic       delay_over, width_over;
  assign delay_over = delay > 4'(DELAY_MAX);
  assign width_over = width >= 3'(WIDTH_MAX);
  assign delay_code = next_cycle == 5'd0 ? (delay_over ? 4'(DELAY_MAX) : delay) : delay_held;
  assign width_code = next_cycle == 5'd0 ? (width_over ? 2'(WIDTH_MAX) : 2'(width) + 2'd1) : width_held;

  // event cycles
  logic [4:0] gate_open, gate_close, strobe_cycle, capture_cycle;
  assign gate_open     = 5'(TX_CYCLE) + 5'(delay_code);
  assign gate_close    = gate_open + 5'(width_code);
  assign strobe_cycle  = gate_close + 5'd3;
  assign capture_cycle = gate_close + 5'd5;

  // auto-zero and integrator reset are released together, for the whole of the frame up to capture
  assign az      = !integrating;
  assign int_rst = !integrating;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle       <= 5'd0;
      running     <= 1'b0;
      delay_held  <= 4'd0;
      width_held  <= 2'd0;
      clamped     <= 1'b0;
      tx          <= 1'b0;
      integrating <= 1'b0;
      gate        <= 1'b0;
      strobe      <= 1'b0;
      hit         <= 1'b0;
      hit_valid   <= 1'b0;
    end else if (!en) begin
      cycle       <= 5'd0;
      running     <= 1'b0;
      tx          <= 1'b0;
      integrating <= 1'b0;
      gate        <= 1'b0;
      strobe      <= 1'b0;
      hit_valid   <= 1'b0;
    end else begin
      cycle   <= next_cycle;
      running <= 1'b1;

      if (next_cycle == 5'd0) begin
        delay_held <= delay_code;
        width_held <= width_code;
        clamped    <= delay_over || width_over;
      end

      tx        <= next_cycle == 5'(TX_CYCLE);
      gate      <= next_cycle >= gate_open && next_cycle < gate_close;
      strobe    <= next_cycle >= strobe_cycle && next_cycle < capture_cycle;
      integrating <= next_cycle < capture_cycle;
      hit_valid <= next_cycle == capture_cycle;
      if (next_cycle == capture_cycle) hit <= cmp;
    end
  end

endmodule

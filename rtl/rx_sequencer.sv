// Range-gate sequencer of the radar_rx channel, clocked at 500 MHz.
// Each frame is 24 cycles. Auto-zero and integrator reset are released at cycle 0, tx fires at cycle 3,
// and the gate opens D cycles after tx for W cycles. The comparator is strobed three cycles after the gate
// closes and its decision is captured two cycles later, where reset and auto-zero are asserted again.
// D and W are latched one cycle before each frame, so that every event decodes from registers; the first frame
// starts one cycle after en rises. Codes that do not fit are clamped and flagged.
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

  // ahead is the frame cycle that the coming edge starts, so every output decodes from registers
  logic [4:0] ahead;
  logic       running;
  logic       integrating;
  logic [4:0] gate_open, gate_close, strobe_cycle, capture_cycle;

  // codes as they are latched for the next frame
  logic       delay_over, width_over;
  logic [3:0] delay_next;
  logic [1:0] width_next;
  assign delay_over = delay > 4'(DELAY_MAX);
  assign width_over = width >= 3'(WIDTH_MAX);
  assign delay_next = delay_over ? 4'(DELAY_MAX) : delay;
  assign width_next = width_over ? 2'(WIDTH_MAX) : 2'(width) + 2'd1;

  // event cycles of the next frame, latched with its codes
  logic [4:0] open_next, close_next;
  assign open_next  = 5'(TX_CYCLE) + 5'(delay_next);
  assign close_next = open_next + 5'(width_next);

  // auto-zero and integrator reset are released together, for the whole of the frame up to capture
  assign az      = !integrating;
  assign int_rst = !integrating;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ahead         <= 5'd0;
      running       <= 1'b0;
      gate_open     <= 5'd0;
      gate_close    <= 5'd0;
      strobe_cycle  <= 5'd0;
      capture_cycle <= 5'd0;
      clamped       <= 1'b0;
      tx            <= 1'b0;
      integrating   <= 1'b0;
      gate          <= 1'b0;
      strobe        <= 1'b0;
      hit           <= 1'b0;
      hit_valid     <= 1'b0;
    end else begin
      // codes for the next frame, in the idle cycle after en rises or in a frame's last cycle
      if (en && (!running || ahead == 5'(FRAME - 1))) begin
        gate_open     <= open_next;
        gate_close    <= close_next;
        strobe_cycle  <= close_next + 5'd3;
        capture_cycle <= close_next + 5'd5;
        clamped       <= delay_over || width_over;
      end

      if (!en || !running) begin
        ahead       <= 5'd0;
        running     <= en;
        tx          <= 1'b0;
        integrating <= 1'b0;
        gate        <= 1'b0;
        strobe      <= 1'b0;
        hit_valid   <= 1'b0;
      end else begin
        ahead       <= ahead == 5'(FRAME - 1) ? 5'd0 : ahead + 5'd1;
        tx          <= ahead == 5'(TX_CYCLE);
        gate        <= ahead >= gate_open && ahead < gate_close;
        strobe      <= ahead >= strobe_cycle && ahead < capture_cycle;
        integrating <= ahead < capture_cycle;
        hit_valid   <= ahead == capture_cycle;
        if (ahead == capture_cycle) hit <= cmp;
      end
    end
  end

endmodule

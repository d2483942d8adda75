// Self-checking bench of rx_sequencer: every delay and width code, written at every cycle offset of a frame,
// against a reference of the frame. A frame uses the codes present at the edge that starts the cycle before it,
// and the first frame starts one cycle after en rises.
`timescale 1ns/1ps

module sequencer_tb;

  localparam int FRAME = 24;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic [3:0] delay = 4'd0;
  logic [2:0] width = 3'd0;
  logic       cmp = 1'b0;
  logic       tx, az, int_rst, gate, strobe, hit, hit_valid, clamped;

  rx_sequencer dut (.*);

  always #1 clk = ~clk;

  int failures = 0;
  int checked_frames = 0;

  task automatic fail(string what);
    if (failures < 20) $display("FAIL at %0t: %s", $time, what);
    failures++;
  endtask

  // reference outputs of cycle k of a frame with codes d and w
  function automatic logic [6:0] expected(int k, int d, int w);
    int delay_used = d > 10 ? 10 : d;
    int width_used = w >= 2 ? 2 : w + 1;
    int open = 3 + delay_used;
    int close = open + width_used;
    int capture = close + 5;
    logic e_tx = k == 3;
    logic e_gate = k >= open && k < close;
    logic e_strobe = k >= close + 3 && k < capture;
    logic e_reset = k >= capture;
    logic e_valid = k == capture;
    logic e_clamped = d > 10 || w >= 2;
    return {e_tx, e_gate, e_strobe, e_reset, e_reset, e_valid, e_clamped};
  endfunction

  // the cycle after en rises: still auto-zero and reset, nothing else
  task automatic idle_cycle(string when);
    @(posedge clk);
    #0.5;
    if (!(az && int_rst && !gate && !strobe && !hit_valid && !tx)) fail($sformatf("outputs in the idle cycle %s", when));
  endtask

  // one frame from its cycle 0, with new codes written at cycle offset 'offset' of it
  task automatic run_frame(int d, int w, int next_d, int next_w, int offset, logic decision);
    logic [6:0] want, got;
    int order_tx = -1, order_open = -1, order_close = -1, order_strobe = -1, order_capture = -1;
    for (int k = 0; k < FRAME; k++) begin
      if (k == offset) begin
        delay = 4'(next_d);
        width = 3'(next_w);
      end
      cmp = decision;
      @(posedge clk);
      #0.5;
      want = expected(k, d, w);
      // clamped follows the codes latched at the edge that starts the last cycle, for the next frame
      if (k == FRAME - 1) want[0] = next_d > 10 || next_w >= 2;
      got = {tx, gate, strobe, az, int_rst, hit_valid, clamped};
      if (got !== want)
        fail($sformatf("d=%0d w=%0d cycle %0d: tx gate strobe az rst valid clamped = %b, want %b", d, w, k, got, want));
      if (hit_valid && hit !== decision) fail($sformatf("d=%0d w=%0d: hit %b, decision %b", d, w, hit, decision));
      if (tx && order_tx < 0) order_tx = k;
      if (gate && order_open < 0) order_open = k;
      if (!gate && order_open >= 0 && order_close < 0) order_close = k;
      if (strobe && order_strobe < 0) order_strobe = k;
      if (hit_valid) order_capture = k;
    end
    if (!(order_tx > 0 && order_tx <= order_open && order_open < order_close && order_close < order_strobe
          && order_strobe < order_capture && order_capture < FRAME))
      fail($sformatf("d=%0d w=%0d: events out of order (tx %0d, gate %0d to %0d, strobe %0d, capture %0d)",
                     d, w, order_tx, order_open, order_close, order_strobe, order_capture));
    checked_frames++;
  endtask

  initial begin
    int d, w;
    repeat (3) @(posedge clk);
    #0.5;
    if (!(az && int_rst && !gate && !strobe && !hit_valid && !tx)) fail("outputs in reset");
    rst_n = 1'b1;
    en = 1'b1;
    idle_cycle("after reset");

    d = 0;
    w = 0;
    for (int code = 0; code < 128; code++) begin
      for (int offset = 1; offset < FRAME; offset++) begin
        run_frame(d, w, code % 16, code / 16, offset, 1'((code + offset) % 2));
        d = code % 16;
        w = code / 16;
      end
    end

    // leaving and entering the enabled state mid-frame; the first edge with en high starts cycle 0
    for (int stop = 1; stop < FRAME; stop += 3) begin
      repeat (stop) @(posedge clk);
      #0.5;
      en = 1'b0;
      @(posedge clk);
      #0.5;
      if (!(az && int_rst && !gate && !strobe && !hit_valid && !tx)) fail($sformatf("outputs after en fell at cycle %0d", stop));
      en = 1'b1;
      idle_cycle($sformatf("after en rose at cycle %0d", stop));
      run_frame(d, w, d, w, 1, 1'b1);
    end

    $display("checked_frames = %0d", checked_frames);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

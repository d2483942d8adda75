// Reset test of rx_sequencer in Icarus: with unknown inputs in reset, every output must be known and at its
// reset value; then with en low after reset, and for two frames after en rises. Prints reset_unknowns and reset_wrong.
`timescale 1ns/1ps

module reset_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en;
  logic [3:0] delay;
  logic [2:0] width;
  logic       cmp;
  logic       tx, az, int_rst, gate, strobe, hit, hit_valid, clamped;

  rx_sequencer dut (.*);

  always #1 clk = ~clk;

  integer unknowns = 0;
  integer wrong = 0;

  task check_reset_state(input string phase);
    logic [7:0] outputs;
    outputs = {tx, az, int_rst, gate, strobe, hit, hit_valid, clamped};
    if ($isunknown(outputs)) begin
      unknowns = unknowns + 1;
      $display("unknown output in %s at %0t: %b", phase, $time, outputs);
    end else if (!(az && int_rst && !tx && !gate && !strobe && !hit_valid)) begin
      wrong = wrong + 1;
      $display("wrong output in %s at %0t: tx az rst gate strobe hit valid clamped = %b", phase, $time, outputs);
    end
  endtask

  initial begin
    rst_n = 1'b0;
    en = 1'bx;
    delay = 4'bx;
    width = 3'bx;
    cmp = 1'bx;
    #0.5;
    repeat (6) begin
      check_reset_state("reset");
      @(posedge clk);
      #0.5;
    end

    rst_n = 1'b1;
    en = 1'b0;
    delay = 4'd4;
    width = 3'd1;
    cmp = 1'b0;
    repeat (6) begin
      @(posedge clk);
      #0.5;
      check_reset_state("disabled");
    end

    en = 1'b1;
    repeat (48) begin
      @(posedge clk);
      #0.5;
      if ($isunknown({tx, az, int_rst, gate, strobe, hit, hit_valid, clamped})) begin
        unknowns = unknowns + 1;
        $display("unknown output while running at %0t", $time);
      end
    end

    rst_n = 1'b0;
    #0.2;
    check_reset_state("reset while running");

    $display("reset_unknowns = %0d", unknowns);
    $display("reset_wrong = %0d", wrong);
    $finish;
  end

endmodule

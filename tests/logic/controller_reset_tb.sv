`timescale 1ns / 1ps

module controller_reset_tb;

  localparam real Period = 156.25;
  localparam int FrameClocks = 320;
  localparam int ReportLimit = 20;

  // CLOCK AND DEVICE
  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic mode = 1'bx;
  logic comp = 1'bx;
  logic trk, rst, step, ramp, settle, valid;
  logic [7:0] data;

  always #(Period / 2) clk = !clk;

  controller dut (.*);

  // UNKNOWN OUTPUTS
  bit watching = 1'b0;
  int known = 0;
  int unknown = 0;

  task automatic sample(input string moment);
    logic [13:0] outputs;
    if (!watching) return;
    outputs = {trk, rst, step, ramp, settle, valid, data};
    if (^outputs !== 1'bx) begin
      known++;
    end else begin
      unknown++;
      if (unknown <= ReportLimit)
        $display("FAIL %0t %s: trk rst step ramp settle valid data = %b", $realtime, moment, outputs);
    end
  endtask

  always @(posedge clk) begin
    #1 sample("after the edge");
    #(Period / 2 - 1) sample("mid-clock");
    #(Period / 2 - 1.25) sample("before the next edge");
  end

  // STIMULUS
  // COMP may be unknown during reset and while it is not watched (clocks 4 to
  // 61). MODE may be unknown during reset but must be known at the last clock
  // edge before RST_N rises, because its synchroniser has no reset.
  task automatic frames(input int count);
    int trip;
    for (int f = 0; f < count; f++) begin
      trip = 64 + 37 * f;
      repeat (4) @(posedge clk);
      #(Period / 2) comp = 1'bx;
      repeat (58) @(posedge clk);
      #(Period / 2) comp = 1'b1;
      repeat (trip - 62) @(posedge clk);
      #(Period / 2) comp = 1'b0;
      repeat (FrameClocks - trip) @(posedge clk);
    end
  endtask

  task automatic release_reset(input logic mode_level);
    repeat (10) @(posedge clk);
    mode = mode_level;
    repeat (4) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (2) @(posedge clk);
  endtask

  initial begin
    #3 rst_n = 1'b0;
    #1 watching = 1'b1;
    sample("at reset");
    release_reset(1'b1);
    frames(3);

    repeat (150) @(posedge clk);
    #30 rst_n = 1'b0;
    comp = 1'bx;
    mode = 1'bx;
    #1 sample("at reset");
    release_reset(1'b0);
    frames(3);

    watching = 1'b0;
    $display("unknown_outputs = %0d", unknown);
    $display("%0d passed, %0d failed", known, unknown);
    if (unknown > 0) $fatal(1, "reset test failed");
    $finish(0);
  end

endmodule

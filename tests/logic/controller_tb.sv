`timescale 1ns / 1ps

module controller_tb;

  localparam real Period = 156.25;
  localparam int FrameClocks = 320;
  localparam int MaxFrames = 48;
  localparam int ReportLimit = 20;

  // CLOCK AND DEVICE
  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic mode = 1'b0;
  logic comp = 1'b1;
  logic trk, rst, step, ramp, settle, valid;
  logic [7:0] data;

  always #(Period / 2) clk = !clk;

  controller dut (.*);

  // EXPECTED BEHAVIOUR
  // Clocks are counted from the edge that starts frame 0, the second rising
  // edge after RST_N rises.
  typedef enum {
    Idle,
    InReset,
    Running
  } phase_t;

  phase_t     phase = Idle;
  realtime    frame_zero;
  int         ramp_end        [MaxFrames];  // first clock with RAMP low again
  int         code            [MaxFrames];
  bit         good            [MaxFrames];  // code appears with VALID
  bit         settle_expected [MaxFrames * FrameClocks];
  logic [7:0] data_expected;
  int         passed = 0;
  int         failed = 0;

  task automatic expect_outputs(input string moment);
    logic [13:0] want, got;
    int a, frame, clock;

    if (phase == Idle) return;

    if (phase == InReset) begin
      frame = -1;
      clock = -1;
      data_expected = 8'd0;
      want = {1'b1, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0, 8'd0};
    end else begin
      a = $rtoi(($realtime - frame_zero) / Period);
      frame = a / FrameClocks;
      clock = a % FrameClocks;
      if (clock == 2 && frame > 0 && good[frame-1]) data_expected = code[frame-1][7:0];
      want = {
        clock < 28,
        clock < 30,
        clock >= 30 && clock < 62,
        clock >= 64 && clock < ramp_end[frame],
        settle_expected[a],
        clock == 2 && frame > 0 && good[frame-1],
        data_expected
      };
    end

    got = {trk, rst, step, ramp, settle, valid, data};
    if (got === want) begin
      passed++;
    end else begin
      failed++;
      if (failed <= ReportLimit)
        $display("FAIL %0t frame %0d clock %0d %s: trk rst step ramp settle valid data = %b, expected %b",
                 $realtime, frame, clock, moment, got, want);
    end
  endtask

  // Outputs are sampled after the edge, in the middle and just before the
  // next edge, so a change away from a rising edge is caught.
  always @(posedge clk) begin
    #1 expect_outputs("after the edge");
    #(Period / 2 - 1) expect_outputs("mid-clock");
    #(Period / 2 - 1.25) expect_outputs("before the next edge");
  end

  // STIMULUS HELPERS
  task automatic wait_clock(input int a, input real offset);
    realtime target;
    target = frame_zero + a * Period + offset;
    if (target > $realtime) #(target - $realtime);
  endtask

  task automatic start_run(input logic mode_level);
    phase  = InReset;
    rst_n  = 1'b0;
    #1 expect_outputs("at reset");
    mode = mode_level;
    comp = 1'b1;
    repeat (6) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    repeat (2) @(posedge clk);
    frame_zero = $realtime;
    for (int f = 0; f < MaxFrames; f++) begin
      ramp_end[f] = FrameClocks;
      code[f]     = 255;
      good[f]     = f > 1;
    end
    for (int a = 0; a < MaxFrames * FrameClocks; a++) settle_expected[a] = a < FrameClocks;
    phase = Running;
  endtask

  // COMP rises with the reset of the ramp node at clock 10 of the next frame.
  task automatic trip(input int frame, input int count, input real offset);
    code[frame]     = count;
    ramp_end[frame] = count + 67 < FrameClocks ? count + 67 : FrameClocks;
    wait_clock(frame * FrameClocks + 64 + count, offset);
    comp = 1'b0;
    wait_clock((frame + 1) * FrameClocks + 10, 0.0);
    comp = 1'b1;
  endtask

  task automatic low_before_ramp(input int frame);
    code[frame]     = 0;
    ramp_end[frame] = 67;
    wait_clock(frame * FrameClocks + 40, Period / 2);
    comp = 1'b0;
    wait_clock((frame + 1) * FrameClocks + 10, 0.0);
    comp = 1'b1;
  endtask

  // SETTLE rises three clocks after MODE changes and stays high through the
  // frame after the one in which the change is seen. The frame that starts with
  // its fall gives no code either.
  task automatic toggle_mode(input int a, input real offset);
    int seen;
    seen = (a + 2) / FrameClocks;
    for (int b = a + 3; b < (seen + 2) * FrameClocks; b++) settle_expected[b] = 1'b1;
    good[seen]   = 1'b0;
    good[seen+1] = 1'b0;
    good[seen+2] = 1'b0;
    wait_clock(a, offset);
    mode = !mode;
  endtask

  task automatic reset_midway(input int a);
    wait_clock(a, 30.0);
    phase = InReset;
    rst_n = 1'b0;
    #1 expect_outputs("at reset");
  endtask

  // TESTS
  initial begin
    int  frame;
    int  counts [10];
    real offsets[ 3];
    counts  = '{0, 1, 127, 128, 250, 251, 252, 253, 254, 255};
    offsets = '{Period / 2, 0.5, Period - 0.5};

    // Power-up reset in AP mode, a trip in the SETTLE frame that must not
    // appear, then every edge count at three places within its clock.
    #3 start_run(1'b1);
    trip(0, 40, Period / 2);
    frame = 1;
    foreach (offsets[k]) begin
      foreach (counts[i]) begin
        trip(frame, counts[i], offsets[k]);
        frame++;
      end
    end
    frame++;
    low_before_ramp(frame);
    frame++;
    trip(frame, 200, Period / 2);

    // Reset in the middle of a ramp, in LFP mode, then mode changes in the
    // middle of a frame, at its last clocks and twice in a row.
    reset_midway((frame + 2) * FrameClocks + 100);
    mode = 1'b0;
    start_run(1'b0);
    fork
      for (int f = 0; f < 20; f++) trip(f, (37 * f + 11) % 256, Period / 2);
      begin
        toggle_mode(3 * FrameClocks + 150, Period / 2);
        toggle_mode(7 * FrameClocks + 317, Period / 2);
        toggle_mode(10 * FrameClocks + 318, Period / 2);
        toggle_mode(14 * FrameClocks + 100, Period / 2);
        toggle_mode(15 * FrameClocks + 50, Period / 2);
      end
    join
    wait_clock(21 * FrameClocks + 5, 0.0);

    phase = Idle;
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(1, "controller bench failed");
    $finish(0);
  end

endmodule

`timescale 1ns / 1ps

module channel_logic_tb;

  localparam real Period = 156.25;
  localparam int FrameClocks = 320;
  localparam int StepClocks = 32;
  localparam int MaxFrames = 600;
  localparam int ClockLimit = 2 * MaxFrames * FrameClocks;
  localparam int ReportLimit = 20;
  localparam real FullScale = 5e-3;

  // Clock of the frame at which COMP falls, or one of these
  localparam int Before = -1;  // already low at the ramp's first edge
  localparam int NoFall = 1000;  // no fall up to clock 1 of the next frame

  // CLOCK AND MODEL
  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic mode = 1'b0;
  real  vin = 0.0;
  logic trk, rst, step, ramp, settle, comp, valid;
  logic [7:0] data;
  real  lna_out, held;

  always #(Period / 2) clk = !clk;

  channel_model dut (.*);

  // PARAMETERS
  // Taken from the model once it has read its file, so the codes that the bench expects
  // follow the same values.
  real lsb_v, step_v, delay_clocks;

  task automatic read_parameters();
    wait (dut.loaded);

    // Noise or a high-pass corner near the run's length would move codes off their
    // centres, so such a file stops the run.
    if (dut.noise_v_per_rthz != 0.0 || dut.lfp_hp_hz > 1e-3 || dut.ap_hp_hz > 1e-3) begin
      $display("FAIL the parameters have noise or a high-pass corner above 1 mHz");
      $display("failures = 1");
      $display("checks = 0");
      $fatal(1, "logic bench cannot run on these parameters");
    end

    lsb_v = dut.ramp_slope_v_per_us * 1e-3 * Period;
    step_v = dut.step_slope_v_per_us * 1e-3 * Period * StepClocks;
    delay_clocks = dut.cmp_delay_ns / Period;
  endtask

  // CODES ASKED BY THE INPUT
  // COMP falls where HOLDP - HOLDN crosses the comparator's offset, one delay later.
  // The position is counted in ramp clocks from the ramp's first edge.
  function automatic real trip_position(input real v, input logic band);
    real gain;
    gain = band ? dut.ap_gain : dut.lfp_gain;
    return (dut.th_gain * (gain * v + dut.lna_offset_v) + dut.th_offset_v + step_v - dut.cmp_offset_v) / lsb_v
        + delay_clocks;
  endfunction

  function automatic int asked_fall(input real v, input logic band);
    real x;
    x = trip_position(v, band);
    if (x < delay_clocks) return Before;
    if (x >= 256.0) return NoFall;
    return 64 + $rtoi($floor(x));
  endfunction

  // The input whose fall lands in the middle of the part of ramp clock m that a trip
  // can reach. A fall needs a crossing after the ramp's first edge, so a delay of m + 1
  // clocks or more leaves code m out of reach. Such an input is put half a clock before
  // the ramp, where COMP is already low and the code is 0.
  function automatic real centre(input int m, input logic band);
    real low, x, gain;
    low = m < delay_clocks ? delay_clocks : m;
    x = m + 1.0 > delay_clocks ? (low + m + 1.0) / 2.0 : delay_clocks - 0.5;
    gain = band ? dut.ap_gain : dut.lfp_gain;
    return (((x - delay_clocks) * lsb_v - step_v + dut.cmp_offset_v - dut.th_offset_v) / dut.th_gain
        - dut.lna_offset_v) / gain;
  endfunction

  // The synchroniser's two clocks are subtracted, so a fall in ramp clock m gives code m,
  // and RAMP is low from the third clock after it.
  function automatic int code_for(input int fall);
    if (fall == Before) return 0;
    if (fall == NoFall || fall - 64 > 255) return 255;
    return fall - 64;
  endfunction

  function automatic int ramp_end_for(input int fall);
    if (fall == Before) return 67;
    if (fall == NoFall || fall + 3 > FrameClocks) return FrameClocks;
    return fall + 3;
  endfunction

  // EXPECTED BEHAVIOUR
  // Clocks are counted from the edge that starts frame 0, the second rising edge after
  // RST_N rises.
  typedef enum {
    Idle,
    InReset,
    Running
  } phase_t;

  phase_t     phase = Idle;
  realtime    frame_zero;
  int         fall            [MaxFrames];  // seen on COMP
  int         asked           [MaxFrames];  // asked by the input, for the checked frames
  bit         checked         [MaxFrames];
  bit         settle_expected [MaxFrames * FrameClocks];
  logic [7:0] data_expected;
  int         next_frame;  // the frame whose hold edge takes the next input
  int         planned = 0;
  int         code_checks = 0;
  int         passed = 0;
  int         failed = 0;

  function automatic bit settle_at(input int a);
    return a < 0 || settle_expected[a];
  endfunction

  // A code is good when SETTLE is low from the last clock before its frame through the
  // first clock after it. The frame that starts with SETTLE's fall gives no code.
  function automatic bit good(input int frame);
    return !settle_at(frame * FrameClocks - 1) && !settle_at(frame * FrameClocks + FrameClocks - 1)
        && !settle_at((frame + 1) * FrameClocks);
  endfunction

  task automatic report(input string message);
    failed++;
    if (failed <= ReportLimit) $display("FAIL %0t %s", $realtime, message);
  endtask

  task automatic check_code(input int frame);
    int want;
    want = code_for(asked[frame]);
    code_checks++;
    if (fall[frame] == asked[frame]) passed++;
    else report($sformatf("frame %0d: COMP fell at clock %0d, the input asks for %0d", frame,
                          fall[frame], asked[frame]));
    if (valid === 1'b1 && data === want[7:0]) passed++;
    else report($sformatf("frame %0d: valid data = %b %0d, the input asks for code %0d", frame,
                          valid, data, want));
  endtask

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
      if (frame >= MaxFrames) begin
        report($sformatf("frame %0d is beyond the bench's %0d frames", frame, MaxFrames));
        return;
      end
      if (clock == 2 && frame > 0 && good(frame - 1)) data_expected = code_for(fall[frame-1]);
      want = {
        clock < 28,
        clock < 30,
        clock >= 30 && clock < 62,
        clock >= 64 && clock < ramp_end_for(fall[frame]),
        settle_expected[a],
        clock == 2 && frame > 0 && good(frame - 1),
        data_expected
      };
    end

    got = {trk, rst, step, ramp, settle, valid, data};
    if (got === want) passed++;
    else
      report($sformatf("frame %0d clock %0d %s: trk rst step ramp settle valid data = %b, expected %b",
                       frame, clock, moment, got, want));
  endtask

  // COMP
  // A fall belongs to the frame whose ramp it ends, up to clock 1 of the next frame.
  always @(negedge comp) begin
    int a, r;
    if (phase == Running) begin
      a = $rtoi(($realtime - frame_zero) / Period);
      r = a - 64;
      if (r >= 0 && r % FrameClocks < 258 && r / FrameClocks < MaxFrames)
        if (fall[r/FrameClocks] == NoFall) fall[r/FrameClocks] = 64 + r % FrameClocks;
    end
  end

  // Outputs are sampled after the edge, in the middle and just before the next edge.
  always @(posedge clk) begin
    int a;
    #1;
    if (phase == Running) begin
      a = $rtoi(($realtime - frame_zero) / Period);
      if (a % FrameClocks == 64 && !comp) fall[a/FrameClocks] = Before;
      if (a % FrameClocks == 2 && a >= FrameClocks && checked[a/FrameClocks-1])
        check_code(a / FrameClocks - 1);
    end
    expect_outputs("after the edge");
    #(Period / 2 - 1) expect_outputs("mid-clock");
    #(Period / 2 - 1.25) expect_outputs("before the next edge");
  end

  // A run that stops short of its checks fails.
  int clocks = 0;

  always @(posedge clk) begin
    clocks++;
    if (clocks > ClockLimit) begin
      $display("FAIL the run passed %0d clocks", ClockLimit);
      $display("failures = %0d", failed + 1);
      $display("checks = %0d", passed + failed);
      $fatal(1, "logic bench did not finish");
    end
  end

  // STIMULUS HELPERS
  task automatic wait_clock(input int a, input real offset);
    realtime target;
    target = frame_zero + a * Period + offset;
    if (target > $realtime) #(target - $realtime);
  endtask

  task automatic start_run(input logic mode_level);
    phase = InReset;
    rst_n = 1'b0;
    #1 expect_outputs("at reset");
    mode = mode_level;
    vin  = 0.0;
    repeat (6) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    repeat (2) @(posedge clk);
    frame_zero = $realtime;
    for (int f = 0; f < MaxFrames; f++) begin
      fall[f]    = NoFall;
      asked[f]   = NoFall;
      checked[f] = 1'b0;
    end
    for (int a = 0; a < MaxFrames * FrameClocks; a++) settle_expected[a] = a < FrameClocks;
    next_frame = 2;
    phase = Running;
  endtask

  // The input changes after a hold edge and is held for the next dwell frames. The LNA
  // settles to about 7% of a change within a frame, so a jump of more than a code is given
  // four frames, and only the last one is held to the input.
  task automatic present(input real v, input int dwell);
    repeat (dwell) begin
      wait_clock((next_frame - 1) * FrameClocks + 30, Period / 2);
      vin = v;
      next_frame++;
    end
    asked[next_frame-1] = asked_fall(v, mode);
    checked[next_frame-1] = 1'b1;
    planned++;
  endtask

  task automatic present_code(input int m, input int dwell);
    present(centre(m, mode), dwell);
  endtask

  // SETTLE rises three clocks after MODE changes and stays high through the frame after
  // the one in which the change is seen. The input goes to zero with MODE, because the
  // model's high-pass state takes the input while SETTLE is high.
  task automatic toggle_mode(input int frame, input int clock);
    int a, seen;
    a = frame * FrameClocks + clock;
    seen = (a + 2) / FrameClocks;
    for (int b = a + 3; b < (seen + 2) * FrameClocks; b++) settle_expected[b] = 1'b1;
    wait_clock(a, Period / 2);
    mode = !mode;
    vin  = 0.0;
    if (next_frame < seen + 3) next_frame = seen + 3;
  endtask

  task automatic reset_midway(input int a);
    wait_clock(a, 30.0);
    phase = InReset;
    rst_n = 1'b0;
    #1 expect_outputs("at reset");
  endtask

  // TESTS
  initial begin
    int first;
    read_parameters();

    // Power-up reset in LFP mode, every code upwards, then inputs beyond both ends of
    // the full scale. The top one is followed by a positive input, because a negative
    // one would trip COMP while the next frame tracks.
    #3 start_run(1'b0);
    present_code(0, 4);
    for (int m = 1; m < 256; m++) present_code(m, 1);
    present(1.1 * FullScale, 2);
    present_code(200, 4);
    present(-1.1 * FullScale, 4);

    // To AP in the middle of a frame, every code downwards, and back to LFP at the
    // last clock that the frame sees.
    toggle_mode(next_frame, 150);
    present_code(255, 4);
    for (int m = 254; m >= 0; m--) present_code(m, 1);
    toggle_mode(next_frame, 317);
    present_code(127, 4);
    present_code(128, 1);
    present_code(129, 1);

    // Two changes in a row, the second while SETTLE is still high.
    first = next_frame;
    toggle_mode(first, 100);
    toggle_mode(first + 1, 50);
    present_code(64, 4);
    present_code(192, 4);

    // Reset in the middle of a ramp, and a run in AP mode.
    reset_midway(next_frame * FrameClocks + 100);
    start_run(1'b1);
    present_code(200, 4);
    present_code(201, 1);
    present_code(0, 4);
    present_code(255, 4);
    wait_clock(next_frame * FrameClocks + 5, 0.0);

    phase = Idle;
    if (code_checks != planned) begin
      failed++;
      $display("FAIL %0d of %0d planned codes were checked", code_checks, planned);
    end
    $display("failures = %0d", failed);
    $display("checks = %0d", passed + failed);
    $display("codes = %0d", code_checks);
    $finish(0);
  end

endmodule

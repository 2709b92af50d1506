// Frame sequencer and single-slope counter of the recording channel.
`timescale 1ns / 1ps

module controller (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       mode,
    input  logic       comp,
    output logic       trk,
    output logic       rst,
    output logic       step,
    output logic       ramp,
    output logic       settle,
    output logic [7:0] data,
    output logic       valid
);

  // FRAME TIMING
  localparam logic [8:0] LastClock = 9'd319;
  localparam logic [8:0] HoldClock = 9'd28;
  localparam logic [8:0] StepStart = 9'd30;
  localparam logic [8:0] StepEnd = 9'd62;
  localparam logic [8:0] RampStart = 9'd64;
  localparam logic [8:0] DataClock = 9'd2;

  // Counting starts two clocks after the ramp because COMP reaches the counter
  // through two flip-flops.
  localparam logic [8:0] CountStart = RampStart + 9'd2;

  // RESET SYNCHRONISER
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // INPUT SYNCHRONISERS
  // The MODE flops have no reset. They sample the pin during reset, and no
  // false mode change is seen when reset is released.
  logic [2:0] mode_pipe;
  logic       mode_changed;

  always_ff @(posedge clk) mode_pipe <= {mode_pipe[1:0], mode};

  assign mode_changed = mode_pipe[2] ^ mode_pipe[1];

  logic [1:0] comp_pipe;
  logic       comp_low;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) comp_pipe <= 2'b11;
    else comp_pipe <= {comp_pipe[0], comp};

  assign comp_low = !comp_pipe[1];

  // FRAME COUNTER
  logic [8:0] count;
  logic [8:0] count_next;
  logic       frame_end;

  assign frame_end  = count == LastClock;
  assign count_next = frame_end ? 9'd0 : count + 9'd1;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) count <= 9'd0;
    else count <= count_next;

  // TRACK, RESET AND STEP
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      trk  <= 1'b1;
      rst  <= 1'b1;
      step <= 1'b0;
    end else begin
      trk  <= count_next < HoldClock;
      rst  <= count_next < StepStart;
      step <= count_next >= StepStart && count_next < StepEnd;
    end

  // RAMP AND CODE COUNTER
  // The ramp is stopped at the trip to keep the held top plates from falling
  // further. Counting runs on for two clocks into the next frame to catch trips
  // in ramp clocks 254 and 255.
  logic [7:0] code;
  logic       counting;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      ramp     <= 1'b0;
      counting <= 1'b0;
      code     <= 8'd0;
    end else begin
      if (count_next == RampStart) ramp <= 1'b1;
      else if (count_next == 9'd0 || counting && comp_low) ramp <= 1'b0;

      if (count_next == CountStart) begin
        counting <= 1'b1;
        code     <= 8'd0;
      end else if (counting) begin
        if (comp_low || code == 8'd255) counting <= 1'b0;
        else code <= code + 8'd1;
      end
    end

  // SETTLE
  // SETTLE falls only at a frame start. The frame that starts with its fall is
  // not converted, because the LNA is still settling from the switches' release
  // at its hold edge. A code is given once SETTLE has been low for two frames.
  logic settle_extend;  // hold SETTLE through the next whole frame
  logic settle_before;  // SETTLE during the frame before the last
  logic code_good;  // the last frame converted with SETTLE low since a frame start

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      settle        <= 1'b1;
      settle_extend <= 1'b0;
      settle_before <= 1'b1;
      code_good     <= 1'b0;
    end else if (frame_end) begin
      settle        <= settle_extend || mode_changed;
      settle_extend <= 1'b0;
      settle_before <= settle;
      code_good     <= !settle && !settle_before && !mode_changed;
    end else if (mode_changed) begin
      settle        <= 1'b1;
      settle_extend <= 1'b1;
    end

  // OUTPUT CODE
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      data  <= 8'd0;
      valid <= 1'b0;
    end else begin
      valid <= count_next == DataClock && code_good;
      if (count_next == DataClock && code_good) data <= code;
    end

endmodule

// Stimulus and records for runs of the channel model.
`timescale 1ns / 1ps

module channel_model_tb;

  localparam real Period = 156.25;
  localparam real Pi = 3.141592653589793;

  // RUN
  // +mode=0|1, and an input of +offset=V plus +slope=V/s plus a sine of +amplitude=V
  // (peak, differential) at +frequency=Hz, all from SETTLE's fall. +frames=N frames are
  // run after it. +lna=FILE and +codes=FILE take one line for each frame's hold edge.
  int  mode_level = 0;
  int  frames = 20;
  real offset = 0.0, slope = 0.0, amplitude = 0.0, frequency = 1e3;
  string lna_path = "", codes_path = "";

  initial begin
    void'($value$plusargs("mode=%d", mode_level));
    void'($value$plusargs("frames=%d", frames));
    void'($value$plusargs("offset=%f", offset));
    void'($value$plusargs("slope=%f", slope));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("frequency=%f", frequency));
    void'($value$plusargs("lna=%s", lna_path));
    void'($value$plusargs("codes=%s", codes_path));
  end

  // CLOCK AND MODEL
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic mode;
  real  vin = 0.0;
  logic trk, rst, step, ramp, settle, comp, valid;
  logic [7:0] data;
  real  lna_out, held;

  always #(Period / 2) clk = !clk;

  channel_model dut (.*);

  // INPUT
  // The input is zero until SETTLE falls. SETTLE sets the high-pass state to the input, so
  // an offset applied earlier would never reach the codes, even with a tiny corner.
  realtime start = -1;

  always @(negedge settle) if (start < 0) start = $realtime;

  always @(posedge clk) begin
    real t;
    if (start >= 0) begin
      t = ($realtime - start) * 1e-9;
      vin = offset + slope * t + amplitude * $sin(2.0 * Pi * frequency * t);
    end else begin
      vin = 0.0;
    end
  end

  // RECORDS
  // Times are seconds from SETTLE's fall. A code is presented in the frame after its hold
  // edge, before the next hold edge.
  int lna_file = 0, codes_file = 0;
  realtime hold_time = -1;

  always @(negedge trk) if (start >= 0) begin
    hold_time = $realtime;
    #1;
    if (lna_file) $fdisplay(lna_file, "%.9e %.9e %.9e", (hold_time - start) * 1e-9, lna_out, held);
  end

  always @(posedge clk) if (valid && codes_file && hold_time >= start)
    $fdisplay(codes_file, "%.9e %0d", (hold_time - start) * 1e-9, data);

  initial begin
    mode = mode_level[0];
    if (lna_path != "") begin
      lna_file = $fopen(lna_path, "w");
      if (lna_file == 0) $fatal(1, "model bench: cannot write %s", lna_path);
    end
    if (codes_path != "") begin
      codes_file = $fopen(codes_path, "w");
      if (codes_file == 0) $fatal(1, "model bench: cannot write %s", codes_path);
    end

    repeat (6) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    wait (start >= 0);
    repeat (frames * 320 + 4) @(posedge clk);
    if (lna_file) $fclose(lna_file);
    if (codes_file) $fclose(codes_file);
    $finish;
  end

endmodule

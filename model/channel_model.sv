// Real-number model of the recording channel around its own controller.
`timescale 1ns / 1ps

module channel_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       mode,     // 1 AP, 0 LFP
    input  real        vin,      // electrode difference, V
    output logic       trk,
    output logic       rst,
    output logic       step,
    output logic       ramp,
    output logic       settle,
    output logic       comp,
    output logic [7:0] data,
    output logic       valid,
    output real        lna_out,  // differential LNA output, V
    output real        held      // top-plate difference at the hold edge, V
);

  localparam real Pi = 3.141592653589793;

  // PARAMETERS
  // Read at time zero from the file named by +params=FILE, one "name value" per line.
  // The model bench writes it from the block benches at the corner being judged.
  real lfp_gain, lfp_hp_hz, lfp_lp_hz;  // mid-band gain (V/V) and -3 dB corners
  real ap_gain, ap_hp_hz, ap_lp_hz;
  real noise_v_per_rthz;  // white input-referred noise density
  real lna_offset_v;  // differential output offset, reaches the output at unity gain
  real ap_k2_per_v, ap_k3_per_v2, ap_k5_per_v4;  // LNA output polynomial in AP, from the swing run
  real th_gain, th_offset_v;  // held difference against the LNA output, and the pedestal
  real step_slope_v_per_us, ramp_slope_v_per_us;  // falls of HOLDN and HOLDP
  real cmp_offset_v, cmp_delay_ns;  // trip at HOLDP - HOLDN = cmp_offset_v, then the delay

  localparam int Count = 17;
  bit loaded = 1'b0;

  // Icarus compares packed strings only, so names are read into a vector.
  task automatic load_parameters();
    string path, line;
    logic [8*32-1:0] name;
    real value;
    int fd, fields, number, index;
    int found[Count];

    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open %s", path);

    foreach (found[i]) found[i] = 0;
    number = 0;
    while ($fgets(line, fd) != 0) begin
      number++;
      if (line.len() == 0 || line.substr(0, 0) == "#" || line == "\n") continue;
      name = 0;
      fields = $sscanf(line, "%s %f", name, value);
      if (fields != 2) $fatal(1, "model: %s line %0d is not 'name value': %s", path, number, line);

      index = 0;
      if (name == "lfp_gain") lfp_gain = value;
      else if (name == "lfp_hp_hz") begin index = 1; lfp_hp_hz = value; end
      else if (name == "lfp_lp_hz") begin index = 2; lfp_lp_hz = value; end
      else if (name == "ap_gain") begin index = 3; ap_gain = value; end
      else if (name == "ap_hp_hz") begin index = 4; ap_hp_hz = value; end
      else if (name == "ap_lp_hz") begin index = 5; ap_lp_hz = value; end
      else if (name == "noise_v_per_rthz") begin index = 6; noise_v_per_rthz = value; end
      else if (name == "lna_offset_v") begin index = 7; lna_offset_v = value; end
      else if (name == "ap_k2_per_v") begin index = 8; ap_k2_per_v = value; end
      else if (name == "ap_k3_per_v2") begin index = 9; ap_k3_per_v2 = value; end
      else if (name == "ap_k5_per_v4") begin index = 10; ap_k5_per_v4 = value; end
      else if (name == "th_gain") begin index = 11; th_gain = value; end
      else if (name == "th_offset_v") begin index = 12; th_offset_v = value; end
      else if (name == "step_slope_v_per_us") begin index = 13; step_slope_v_per_us = value; end
      else if (name == "ramp_slope_v_per_us") begin index = 14; ramp_slope_v_per_us = value; end
      else if (name == "cmp_offset_v") begin index = 15; cmp_offset_v = value; end
      else if (name == "cmp_delay_ns") begin index = 16; cmp_delay_ns = value; end
      else $fatal(1, "model: %s line %0d names an unknown parameter %0s", path, number, name);
      found[index]++;
    end
    $fclose(fd);

    foreach (found[i])
      if (found[i] != 1) $fatal(1, "model: %s gives parameter %0d of %0d %0d times", path, i + 1, Count, found[i]);
    if (lfp_hp_hz <= 0 || lfp_lp_hz <= lfp_hp_hz || ap_hp_hz <= 0 || ap_lp_hz <= ap_hp_hz)
      $fatal(1, "model: %s has corners out of order", path);
    if (step_slope_v_per_us <= 0 || ramp_slope_v_per_us <= 0 || cmp_delay_ns < 0)
      $fatal(1, "model: %s has a slope or delay out of range", path);
    loaded = 1'b1;
  endtask

  int seed = 1;

  initial begin
    void'($value$plusargs("seed=%d", seed));
    load_parameters();
  end

  // CONTROLLER
  controller core (
      .clk,
      .rst_n,
      .mode,
      .comp,
      .trk,
      .rst,
      .step,
      .ramp,
      .settle,
      .data,
      .valid
  );

  // NOISE
  // Gaussian by the Box-Muller transform. A white density e sampled every dt has a
  // variance of e^2 / (2 dt) up to the Nyquist frequency.
  function automatic real gaussian();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * Pi * u2);
  endfunction

  // LNA
  // A first-order high-pass at the pseudo-resistor corner followed by a first-order
  // low-pass at the load, both stepped at every clock edge. With SETTLE high the inputs
  // are tied to their bias, so the high-pass state takes the input and the band output
  // falls to zero. In AP the band output then passes a memoryless polynomial. In LFP the
  // pseudo-resistors carry almost none of the signal current above a few hertz, so the
  // polynomial is left out there.
  real     baseline = 0.0;  // the input as seen through the high-pass corner
  real     band = 0.0;  // the amplified band, before the offset
  realtime last_step = 0;

  task automatic step_lna();
    real dt, x, gain, hp_hz, lp_hz;
    dt = ($realtime - last_step) * 1e-9;
    last_step = $realtime;

    gain  = mode ? ap_gain : lfp_gain;
    hp_hz = mode ? ap_hp_hz : lfp_hp_hz;
    lp_hz = mode ? ap_lp_hz : lfp_lp_hz;
    x = vin + noise_v_per_rthz / $sqrt(2.0 * dt) * gaussian();

    if (settle) begin
      baseline = x;
      band = 0.0;
    end else begin
      baseline += (1.0 - $exp(-2.0 * Pi * hp_hz * dt)) * (x - baseline);
      band += (1.0 - $exp(-2.0 * Pi * lp_hz * dt)) * (gain * (x - baseline) - band);
    end
    lna_out = band + lna_offset_v;
    if (mode) lna_out += ap_k2_per_v * band ** 2 + ap_k3_per_v2 * band ** 3 + ap_k5_per_v4 * band ** 5;
  endtask

  // TRACK-AND-HOLD, STEP, RAMP AND COMPARATOR
  // The top-plate difference (HOLDP - HOLDN) follows the LNA output while tracking, and
  // keeps that value plus the switches' pedestal from the hold edge. It is then piecewise
  // linear: it rises while HOLDN falls during STEP and falls with HOLDP during RAMP, and
  // the bottom plates return to VDD while RST is high. At every change the next crossing
  // of the comparator's offset is found in closed form. A later change cancels a crossing
  // not yet reached.
  real     difference = 0.0;
  real     slope = 0.0;  // V/ns
  realtime since = 0;
  logic    tracking = 1'b1;
  logic    decision = 1'b1;  // COMP before the comparator's delay
  realtime decision_due = 0;  // the latest plan
  logic    decision_level = 1'b1;

  // Icarus 13 lets a thread forked from an automatic task see the variables of the task's
  // next call, so each waiting thread reads the plan from module variables and acts only
  // if it is still the latest one when it wakes.
  task automatic replan();
    real wait_ns;

    if (difference > cmp_offset_v && slope < 0) begin
      wait_ns = (difference - cmp_offset_v) / -slope;
      decision_level = 1'b0;
    end else if (difference <= cmp_offset_v && slope > 0) begin
      wait_ns = (cmp_offset_v - difference) / slope;
      decision_level = 1'b1;
    end else begin
      wait_ns = 0.0;
      decision_level = difference > cmp_offset_v;
    end
    decision_due = $realtime + wait_ns;

    fork
      begin
        #(decision_due - $realtime);
        if ($realtime > decision_due - 1e-3 && $realtime < decision_due + 1e-3) decision = decision_level;
      end
    join_none
  endtask

  // COMP follows the decision through a transport delay, kept out of the plan because the
  // block below replans at every clock edge and would cancel any change delayed past it.
  always @(decision) comp <= #(cmp_delay_ns) decision;

  // The controller's outputs change in the same time step as the clock edge, after it,
  // so this block runs once for the edge and again for the new control levels.
  always @(posedge clk or trk or rst or step or ramp) begin
    if (loaded) begin
      difference += slope * ($realtime - since);
      since = $realtime;
      if (clk && $realtime > last_step) step_lna();

      if (tracking && !trk) held = th_gain * lna_out + th_offset_v;
      tracking = trk;

      if (trk) difference = th_gain * lna_out;
      else if (rst) difference = held;

      if (rst || step && ramp) slope = 0.0;
      else if (step) slope = step_slope_v_per_us * 1e-3;
      else if (ramp) slope = -ramp_slope_v_per_us * 1e-3;
      else slope = 0.0;
      replan();
    end
  end

  initial comp = 1'b1;

endmodule

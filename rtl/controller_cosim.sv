// Controller with one input and one output vector, for co-simulation in ngspice.
`timescale 1ns / 1ps

module controller_cosim (
    input  logic [ 3:0] in,  // {clk, rst_n, mode, comp}
    output logic [13:0] out  // {trk, rst, step, ramp, settle, data[7:0], valid}
);

  controller core (
      .clk   (in[3]),
      .rst_n (in[2]),
      .mode  (in[1]),
      .comp  (in[0]),
      .trk   (out[13]),
      .rst   (out[12]),
      .step  (out[11]),
      .ramp  (out[10]),
      .settle(out[9]),
      .data  (out[8:1]),
      .valid (out[0])
  );

endmodule

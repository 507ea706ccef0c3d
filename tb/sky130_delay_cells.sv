// Delay cell models for simulation
`timescale 1ns/1ps

// Delays are the typical-corner library figures for a small input slew. A run can scale
// them with +delay_scale=X until the routed flow gives its own measured window.
module sky130_fd_sc_hd__dlygate4sd3_1 #(
  parameter real DELAY_NS = 0.509
) (
  input  wire A,
  output reg  X
);

  real scale;
  real delay;

  initial begin
    if (!$value$plusargs("delay_scale=%f", scale))
      scale = 1.0;
    delay = DELAY_NS * scale;
  end

  always @(A) X <= #(delay) A;

endmodule

module sky130_fd_sc_hd__dlygate4sd2_1 #(
  parameter real DELAY_NS = 0.182
) (
  input  wire A,
  output reg  X
);

  real scale;
  real delay;

  initial begin
    if (!$value$plusargs("delay_scale=%f", scale))
      scale = 1.0;
    delay = DELAY_NS * scale;
  end

  always @(A) X <= #(delay) A;

endmodule

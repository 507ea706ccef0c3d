// Delay cell models for simulation
`timescale 1ns/1ps

// Each cell keeps its typical-corner library delay for a small input slew. A run that sets
// +window_ns=X scales both cells by one factor, so that the chain of one of each, the lock
// window, takes X ns as the routed flow measured it. A build with SKY130_WINDOW_NS defined does
// the same where no plusargs reach the simulator, as under ngspice's d_cosim.
`define SKY130_WINDOW_CHAIN_NS (0.509 + 0.182)
`ifdef SKY130_WINDOW_NS
`define SKY130_WINDOW_SCALE (`SKY130_WINDOW_NS / `SKY130_WINDOW_CHAIN_NS)
`else
`define SKY130_WINDOW_SCALE 1.0
`endif

module sky130_fd_sc_hd__dlygate4sd3_1 #(
  parameter real DELAY_NS = 0.509
) (
  input  wire A,
  output reg  X
);

  real window;
  real delay;

  initial begin
    if ($value$plusargs("window_ns=%f", window))
      delay = DELAY_NS * window / `SKY130_WINDOW_CHAIN_NS;
    else
      delay = DELAY_NS * `SKY130_WINDOW_SCALE;
  end

  always @(A) X <= #(delay) A;

endmodule

module sky130_fd_sc_hd__dlygate4sd2_1 #(
  parameter real DELAY_NS = 0.182
) (
  input  wire A,
  output reg  X
);

  real window;
  real delay;

  initial begin
    if ($value$plusargs("window_ns=%f", window))
      delay = DELAY_NS * window / `SKY130_WINDOW_CHAIN_NS;
    else
      delay = DELAY_NS * `SKY130_WINDOW_SCALE;
  end

  always @(A) X <= #(delay) A;

endmodule

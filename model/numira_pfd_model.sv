// Numira phase-frequency detector model
`timescale 1ns/1ps

module numira_pfd_model (
  input enable,
  input ref_in,
  input fb_in,
  output reg up,
  output reg dn
);
  import numira_model_pkg::*;

  real reset_ns;
  reg clearing;

  initial begin
    reset_ns = param("pfd_reset") * 1e9;
    up = 1'b0;
    dn = 1'b0;
    clearing = 1'b0;
  end

  // Set on each input edge
  // An edge that arrives while the reset is still clearing both flops is lost.
  always @(posedge ref_in)
    if (enable && !clearing)
      up = 1'b1;

  always @(posedge fb_in)
    if (enable && !clearing)
      dn = 1'b1;

  // Clear both one reset width after both are set
  always @(up, dn, enable) begin
    if (!enable) begin
      up = 1'b0;
      dn = 1'b0;
    end else if (up && dn && !clearing) begin
      clearing = 1'b1;
      #(reset_ns);
      up = 1'b0;
      dn = 1'b0;
      clearing = 1'b0;
    end
  end

endmodule

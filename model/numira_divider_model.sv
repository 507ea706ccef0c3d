// Numira divider chain model
`timescale 1ns/1ps

module numira_divider_model (
  input clk,
  input rstb,
  input [3:0] m,
  output reg fb
);
  import numira_model_pkg::*;

  real delay_ns;
  integer extra;
  integer high_periods;
  integer count;
  reg divided;
  reg first;

  initial begin
    delay_ns = param("divider_delay") * 1e9;
    extra = $rtoi(param("divider_first_extra"));
    high_periods = $rtoi(param("divider_high_periods"));
    fb = 1'b0;
    divided = 1'b0;
    count = 0;
    first = 1'b1;
  end

  // Divide by 2, then count M divided edges
  // The first feedback edge after release comes M + extra divided edges later, as fitted.
  always @(posedge clk) begin
    divided = ~divided;
    if (divided) begin
      if (!rstb) begin
        count = 0;
        first = 1'b1;
        fb <= #(delay_ns) 1'b0;
      end else begin
        count = count + 1;
        if (count == (first ? m + extra : m)) begin
          count = 0;
          first = 1'b0;
          fb <= #(delay_ns) 1'b1;
        end else if (count == high_periods) begin
          fb <= #(delay_ns) 1'b0;
        end
      end
    end
  end

  // Hold the output low in reset
  always @(negedge rstb) begin
    count = 0;
    first = 1'b1;
    fb <= #(delay_ns) 1'b0;
  end

endmodule

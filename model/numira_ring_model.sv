// Numira ring oscillator model
`timescale 1ns/1ps

module numira_ring_model (
  input run,
  input real vctrl,
  input real bias_level,
  input [3:0] band,
  output reg out
);
  import numira_model_pkg::*;

  localparam integer LEVELS = 5;

  real control [0:LEVELS-1];
  real curve [0:16*LEVELS-1];
  real scale;
  real next_edge;
  integer level;
  integer code;

  // Load every band's tuning curve
  initial begin
    scale = option("ring_scale", 1.0);
    for (level = 0; level < LEVELS; level = level + 1)
      control[level] = param($sformatf("ring_vctrl_%0d", level));
    for (code = 0; code < 16; code = code + 1)
      for (level = 0; level < LEVELS; level = level + 1)
        curve[code*LEVELS + level] = param($sformatf("ring_freq_%0d_%0d", code, level));
  end

  // Frequency in Hz from the band's curve
  // Outside the fitted range the end segments are extended, but never below half or above
  // one and a half times the end points, because the ring was not measured there.
  function automatic real frequency(input real v, input integer b);
    integer k;
    real f;
    k = 0;
    while (k < LEVELS - 2 && v > control[k+1])
      k = k + 1;
    f = curve[b*LEVELS + k] + (v - control[k]) * (curve[b*LEVELS + k + 1] - curve[b*LEVELS + k])
        / (control[k+1] - control[k]);
    if (f < 0.5 * curve[b*LEVELS])
      f = 0.5 * curve[b*LEVELS];
    if (f > 1.5 * curve[b*LEVELS + LEVELS - 1])
      f = 1.5 * curve[b*LEVELS + LEVELS - 1];
    return f * scale * bias_level;
  endfunction

  // Toggle every half period while run is high
  // Each edge is placed from the ideal time of the last one, so the 1 ps grid adds no drift.
  // The #0 lets the filter bring vctrl up to date at this edge before it is read.
  initial begin
    out = 1'b0;
    forever begin
      wait (run);
      #0;
      next_edge = $realtime + 0.5e9 / frequency(vctrl, band);
      while (run) begin
        if (bias_level < 1e-3) begin
          #10;
          next_edge = $realtime + 0.5e9 / frequency(vctrl, band);
        end else begin
          #(next_edge - $realtime);
          if (run) begin
            out = ~out;
            #0;
            next_edge = next_edge + 0.5e9 / frequency(vctrl, band);
          end
        end
      end
      out = 1'b0;
    end
  end

endmodule

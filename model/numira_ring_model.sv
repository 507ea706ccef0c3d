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

  localparam integer MOST_LEVELS = 8;

  integer levels;
  real control [0:MOST_LEVELS-1];
  real curve [0:16*MOST_LEVELS-1];
  real drifted [0:16*MOST_LEVELS-1];
  real scale;
  real drift_start_ns;
  real drift_ns;
  string drift_path;
  real next_edge;
  integer level;
  integer code;

  // Load every band's tuning curve
  initial begin
    scale = option("ring_scale", 1.0);
    levels = $rtoi(param("ring_levels"));
    if (levels < 2 || levels > MOST_LEVELS)
      $fatal(1, "the ring model takes 2 to %0d control levels, not %0d", MOST_LEVELS, levels);
    for (level = 0; level < levels; level = level + 1)
      control[level] = param($sformatf("ring_vctrl_%0d", level));
    for (code = 0; code < 16; code = code + 1)
      for (level = 0; level < levels; level = level + 1)
        curve[code*levels + level] = param($sformatf("ring_freq_%0d_%0d", code, level));
  end

  // Load a second set of curves to drift toward, when given
  // The ring moves linearly from its own curves to these over drift_us from drift_start_us,
  // which stands for a slow change of temperature and supply.
  initial begin
    drift_start_ns = option("drift_start_us", 0.0) * 1e3;
    drift_ns = option("drift_us", 1.0) * 1e3;
    if (!$value$plusargs("numira_drift=%s", drift_path))
      drift_path = "";
    for (code = 0; code < 16; code = code + 1)
      for (level = 0; level < levels; level = level + 1)
        drifted[code*levels + level] = drift_path == "" ? curve[code*levels + level]
          : param_in(drift_path, $sformatf("ring_freq_%0d_%0d", code, level));
  end

  // Share of the drift reached by now
  function automatic real drift_share;
    if (drift_path == "" || $realtime <= drift_start_ns)
      return 0.0;
    if ($realtime >= drift_start_ns + drift_ns)
      return 1.0;
    return ($realtime - drift_start_ns) / drift_ns;
  endfunction

  // Curve point of a band, drifted by the given share
  function automatic real point(input integer index, input real share);
    return curve[index] + share * (drifted[index] - curve[index]);
  endfunction

  // Frequency in Hz from the band's curve
  // Outside the fitted range the end segments are extended, but never below half or above
  // one and a half times the end points, because the ring was not measured there.
  function automatic real frequency(input real v, input integer b);
    integer k;
    real share;
    real low;
    real high;
    real f;
    share = drift_share();
    k = 0;
    while (k < levels - 2 && v > control[k+1])
      k = k + 1;
    low = point(b*levels + k, share);
    high = point(b*levels + k + 1, share);
    f = low + (v - control[k]) * (high - low) / (control[k+1] - control[k]);
    if (f < 0.5 * point(b*levels, share))
      f = 0.5 * point(b*levels, share);
    if (f > 1.5 * point(b*levels + levels - 1, share))
      f = 1.5 * point(b*levels + levels - 1, share);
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

// Numira analog blocks
`timescale 1ns/1ps

// Fitted parameters and run options
// The package sits in this file because it sorts first among the model sources.
package numira_model_pkg;

  // Look up one fitted parameter by name
  function automatic real param(input string key);
    string path;
    if (!$value$plusargs("numira_params=%s", path))
      $fatal(1, "no +numira_params=PATH given");
    return param_in(path, key);
  endfunction

  function automatic real param_in(input string path, input string key);
    string name;
    real value;
    integer fd;
    integer code;
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "cannot open %s", path);
    while (!$feof(fd)) begin
      code = $fscanf(fd, "%s %f\n", name, value);
      if (code == 2 && name == key) begin
        $fclose(fd);
        return value;
      end
    end
    $fclose(fd);
    $fatal(1, "parameter %s is missing from %s", key, path);
    return 0.0;
  endfunction

  // Read an optional real plusarg
  function automatic real option(input string key, input real fallback);
    real value;
    if ($value$plusargs({key, "=%f"}, value))
      return value;
    return fallback;
  endfunction

endpackage

module numira_analog (
  input ref_clk,
  input enable,
  input run,
  input cp_enable,
  input preset,
  input divider_rstb,
  input [3:0] band,
  input [3:0] m,
  output fb_clk,
  output up_sense,
  output dn_sense
);
  import numira_model_pkg::*;

  real vctrl;
  real bias_level;
  real bias_tau_ns;
  real enabled_at;
  real pump_current;
  real preset_g;
  real preset_v;
  real offset_ns;
  real alternate_ns;
  real base_ns;
  real shift_ns;
  reg ref_pfd;
  reg fb_pfd;
  reg swing;
  wire ring_out;
  wire up;
  wire dn;

  // Bias start-up
  // The bias comes up as one time constant, a hundredth of full scale at the fitted settle.
  initial begin
    bias_tau_ns = param("bias_settle") * 1e9 / $ln(100.0);
    bias_level = 0.0;
    forever begin
      wait (enable);
      enabled_at = $realtime;
      while (enable && bias_level < 0.9999) begin
        bias_level = 1.0 - $exp(-($realtime - enabled_at) / bias_tau_ns);
        #5;
      end
      if (enable)
        bias_level = 1.0;
      wait (!enable);
      bias_level = 0.0;
    end
  end

  // Edge shifts at the PFD inputs
  // Both inputs pass a common delay, so a negative offset or the early half of the
  // alternating shift still moves the feedback edge ahead of the reference.
  initial begin
    offset_ns = option("pfd_offset_ps", 0.0) * 1e-3;
    alternate_ns = option("fb_alternate_ps", 0.0) * 1e-3;
    base_ns = (offset_ns < 0.0 ? -offset_ns : offset_ns) + (alternate_ns < 0.0 ? -alternate_ns : alternate_ns) + 0.001;
    ref_pfd = 1'b0;
    fb_pfd = 1'b0;
    swing = 1'b0;
  end

  always @(ref_clk)
    ref_pfd <= #(base_ns) ref_clk;

  always @(fb_clk) begin
    if (fb_clk)
      swing = ~swing;
    shift_ns = base_ns + offset_ns + (swing ? alternate_ns : -alternate_ns);
    fb_pfd <= #(shift_ns) fb_clk;
  end

  // Blocks
  numira_pfd_model pfd (
    .enable(cp_enable), .ref_in(ref_pfd), .fb_in(fb_pfd), .up(up), .dn(dn)
  );

  numira_pump_model pump (
    .enable(enable), .up(up), .dn(dn), .preset(preset), .vctrl(vctrl), .bias_level(bias_level),
    .current(pump_current), .preset_g(preset_g), .preset_v(preset_v)
  );

  numira_filter_model filter (
    .current(pump_current), .preset_g(preset_g), .preset_v(preset_v), .sample(ring_out), .vctrl(vctrl)
  );

  numira_ring_model ring (
    .run(run), .vctrl(vctrl), .bias_level(bias_level), .band(band), .out(ring_out)
  );

  numira_divider_model divider (
    .clk(ring_out), .rstb(divider_rstb), .m(m), .fb(fb_clk)
  );

  assign up_sense = up;
  assign dn_sense = dn;

endmodule

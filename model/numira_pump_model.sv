// Numira charge pump model
`timescale 1ns/1ps

module numira_pump_model (
  input enable,
  input up,
  input dn,
  input preset,
  input real vctrl,
  input real bias_level,
  output real current,
  output real preset_g,
  output real preset_v
);
  import numira_model_pkg::*;

  localparam integer POINTS = 17;

  real control [0:POINTS-1];
  real source [0:POINTS-1];
  real sink [0:POINTS-1];
  real idle [0:POINTS-1];
  real leak [0:POINTS-1];
  real conductance;
  real target;
  real leak_scale;
  integer point;

  initial begin
    for (point = 0; point < POINTS; point = point + 1) begin
      control[point] = param($sformatf("pump_vctrl_%0d", point));
      source[point] = param($sformatf("pump_up_%0d", point));
      sink[point] = param($sformatf("pump_dn_%0d", point));
      idle[point] = param($sformatf("pump_idle_%0d", point));
      leak[point] = param($sformatf("pump_leak_%0d", point));
    end
    conductance = param("preset_conductance");
    target = param("preset_final");
    leak_scale = option("leak_scale", 1.0);
  end

  // Interpolate one table at v, holding the end values outside it
  function automatic real lookup(input integer which, input real v);
    integer k;
    real low;
    real high;
    k = 0;
    while (k < POINTS - 2 && v > control[k+1])
      k = k + 1;
    if (v < control[0])
      v = control[0];
    if (v > control[POINTS-1])
      v = control[POINTS-1];
    case (which)
      0: begin low = source[k]; high = source[k+1]; end
      1: begin low = sink[k]; high = sink[k+1]; end
      2: begin low = idle[k]; high = idle[k+1]; end
      default: begin low = leak[k]; high = leak[k+1]; end
    endcase
    return low + (v - control[k]) * (high - low) / (control[k+1] - control[k]);
  endfunction

  // Output current into vctrl, positive when charging
  always @(enable, up, dn, preset, vctrl, bias_level) begin
    if (enable)
      current = bias_level * ((up ? lookup(0, vctrl) : 0.0) - (dn ? lookup(1, vctrl) : 0.0))
                + leak_scale * lookup(2, vctrl);
    else
      current = leak_scale * lookup(3, vctrl);
    preset_g = preset ? conductance * bias_level : 0.0;
    preset_v = target;
  end

endmodule

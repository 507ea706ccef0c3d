// Numira loop filter model
`timescale 1ns/1ps

module numira_filter_model (
  input real current,
  input real preset_g,
  input real preset_v,
  input sample,
  output real vctrl
);
  import numira_model_pkg::*;

  real r1;
  real c1;
  real c2;
  real v_ctrl;
  real v_zero;
  real held_current;
  real held_g;
  real held_v;
  real last;

  initial begin
    r1 = param("filter_r1");
    c1 = param("filter_c1");
    c2 = param("filter_c2");
    v_ctrl = option("vctrl_start", 0.0);
    v_zero = v_ctrl;
    vctrl = v_ctrl;
    held_current = 0.0;
    held_g = 0.0;
    held_v = 0.0;
    last = 0.0;
  end

  // Advance both capacitors exactly to now with the held inputs
  // C2 holds vctrl, R1 runs from vctrl to the C1 node, and the preset buffer is a
  // conductance held_g to held_v. The inputs are constant between calls, so the
  // solution is exact for any interval.
  task automatic advance;
    real step;
    real charge;
    real diff;
    real settled;
    real tau;
    real a;
    real b;
    real c;
    real d;
    real trace;
    real det;
    real root;
    real fast;
    real slow;
    real e_fast;
    real e_slow;
    real target;
    real x_ctrl;
    real x_zero;
    step = ($realtime - last) * 1e-9;
    if (step > 0.0) begin
      if (held_g <= 0.0) begin
        // Charge integrates, the difference relaxes with R1 and C1 in series with C2
        tau = r1 * c1 * c2 / (c1 + c2);
        charge = c1 * v_zero + c2 * v_ctrl + held_current * step;
        settled = held_current * tau / c2;
        diff = settled + (v_ctrl - v_zero - settled) * $exp(-step / tau);
        v_zero = (charge - c2 * diff) / (c1 + c2);
        v_ctrl = v_zero + diff;
      end else begin
        // Two real modes toward held_v + I/g
        a = -(held_g + 1.0 / r1) / c2;
        b = 1.0 / (r1 * c2);
        c = 1.0 / (r1 * c1);
        d = -1.0 / (r1 * c1);
        trace = a + d;
        det = a * d - b * c;
        root = $sqrt(trace * trace / 4.0 - det);
        fast = trace / 2.0 - root;
        slow = det / fast;
        e_fast = $exp(fast * step);
        e_slow = $exp(slow * step);
        target = held_v + held_current / held_g;
        x_ctrl = v_ctrl - target;
        x_zero = v_zero - target;
        v_ctrl = target + ((e_slow * (a - fast) - e_fast * (a - slow)) * x_ctrl
                           + b * (e_slow - e_fast) * x_zero) / (slow - fast);
        v_zero = target + (c * (e_slow - e_fast) * x_ctrl
                           + (e_slow * (d - fast) - e_fast * (d - slow)) * x_zero) / (slow - fast);
      end
      last = $realtime;
      vctrl = v_ctrl;
    end
  endtask

  // Update at every input change, at every ring edge and each nanosecond
  always @(current, preset_g, preset_v) begin
    advance();
    held_current = current;
    held_g = preset_g;
    held_v = preset_v;
  end

  always @(sample)
    advance();

  always #1
    advance();

endmodule

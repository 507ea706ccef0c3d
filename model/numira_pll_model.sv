// Numira loop model around the control logic
`timescale 1ns/1ps

module numira_pll_model (
  input ref_clk,
  input rst_n,
  input standby,
  input [3:0] addr,
  input [7:0] wdata,
  input we,
  output [7:0] rdata,
  output lock,
  output lol,
  output cal_fail
);

  localparam real HALF_PERIOD_NS = 10.0;
  localparam real LOCK_ERROR_NS = 2.0;
  localparam integer LOCK_HISTORY = 32;
  localparam real VCTRL_LOW = 0.80;
  localparam real VCTRL_HIGH = 1.25;

  wire fb_clk;
  wire up_sense;
  wire dn_sense;
  wire [3:0] band;
  wire [3:0] m;
  wire enable;
  wire run;
  wire cp_enable;
  wire preset;
  wire divider_rstb;

  integer assertion_failures;
  real phase_error_ns;
  real last_fb;
  real previous_fb;
  reg [LOCK_HISTORY-1:0] history;
  integer judged;
  reg [3:0] parked_band;
  reg watching;

  numira_ctrl ctrl (
    .ref_clk(ref_clk), .fb_clk(fb_clk), .rst_n(rst_n), .up_sense(up_sense), .dn_sense(dn_sense),
    .standby(standby), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata), .band(band), .m(m),
    .enable(enable), .run(run), .cp_enable(cp_enable), .preset(preset), .divider_rstb(divider_rstb),
    .lock(lock), .lol(lol), .cal_fail(cal_fail)
  );

  numira_analog analog (
    .ref_clk(ref_clk), .enable(enable), .run(run), .cp_enable(cp_enable), .preset(preset),
    .divider_rstb(divider_rstb), .band(band), .m(m), .fb_clk(fb_clk), .up_sense(up_sense),
    .dn_sense(dn_sense)
  );

  initial begin
    assertion_failures = 0;
    last_fb = -1e9;
    previous_fb = -1e9;
    history = '0;
    judged = 0;
    watching = 1'b0;
  end

  task automatic fail(input string message);
    assertion_failures = assertion_failures + 1;
    $display("ASSERTION FAILED: %s at %0.3f us", message, $realtime / 1000.0);
  endtask

  // Phase error at the PFD inputs
  // Each reference edge is judged half a period later against the nearer of the last two
  // feedback edges. A cycle with no feedback edge within half a period counts as an error.
  always @(posedge analog.fb_pfd) begin
    previous_fb = last_fb;
    last_fb = $realtime;
  end

  always @(posedge analog.ref_pfd) begin : judge
    real edge_time;
    real early;
    real late;
    edge_time = $realtime;
    #(HALF_PERIOD_NS);
    early = previous_fb - edge_time;
    late = last_fb - edge_time;
    if ((early < 0.0 ? -early : early) < (late < 0.0 ? -late : late))
      phase_error_ns = early;
    else
      phase_error_ns = late;
    if (phase_error_ns > HALF_PERIOD_NS || phase_error_ns < -HALF_PERIOD_NS)
      phase_error_ns = 1e9;
    history = {history[LOCK_HISTORY-2:0],
               (phase_error_ns <= LOCK_ERROR_NS && phase_error_ns >= -LOCK_ERROR_NS)};
    judged = judged + 1;
  end

  // Lock never flagged early
  always @(posedge lock) begin
    if (judged < LOCK_HISTORY || history != {LOCK_HISTORY{1'b1}})
      fail($sformatf("lock rose with the phase error outside +-%0.1f ns in the last %0d cycles (history %b)",
                     LOCK_ERROR_NS, LOCK_HISTORY, history));
    if (analog.vctrl < VCTRL_LOW || analog.vctrl > VCTRL_HIGH)
      fail($sformatf("vctrl %0.4f V at lock lies outside %0.2f to %0.2f V", analog.vctrl, VCTRL_LOW,
                     VCTRL_HIGH));
  end

  // Band code kept across standby
  // Watching starts a few reference cycles after the request, once the synchroniser has
  // passed it and the logic has parked the loop.
  always @(posedge standby) begin
    repeat (4) @(posedge ref_clk);
    if (standby) begin
      parked_band = band;
      watching = 1'b1;
    end
  end

  always @(band)
    if (watching && band !== parked_band)
      fail($sformatf("band changed from %0d to %0d in standby", parked_band, band));

  always @(negedge standby)
    watching = 1'b0;

endmodule

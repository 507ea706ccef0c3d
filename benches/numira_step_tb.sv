// Numira phase-step testbench
`timescale 1ns/1ps

module numira_step_tb;

  reg ref_clk = 1'b0;
  reg enable = 1'b1;
  reg run = 1'b0;
  reg cp_enable = 1'b0;
  reg preset = 1'b0;
  reg divider_rstb = 1'b0;
  reg [3:0] band;
  reg [3:0] m;
  wire fb_clk;
  wire up_sense;
  wire dn_sense;

  real ref_first_ns;
  real run_ns;
  real release_ns;
  real enable_ns;
  real stop_ns;
  integer value;

  numira_analog analog (
    .ref_clk(ref_clk), .enable(enable), .run(run), .cp_enable(cp_enable), .preset(preset),
    .divider_rstb(divider_rstb), .band(band), .m(m), .fb_clk(fb_clk), .up_sense(up_sense),
    .dn_sense(dn_sense)
  );

  // Read the start of the transistor run
  initial begin
    if (!$value$plusargs("band=%d", value))
      $fatal(1, "no +band given");
    band = value;
    if (!$value$plusargs("m=%d", value))
      $fatal(1, "no +m given");
    m = value;
    if (!$value$plusargs("ref_first_ns=%f", ref_first_ns) || !$value$plusargs("run_ns=%f", run_ns)
        || !$value$plusargs("release_ns=%f", release_ns) || !$value$plusargs("enable_ns=%f", enable_ns)
        || !$value$plusargs("stop_ns=%f", stop_ns))
      $fatal(1, "the step needs +ref_first_ns, +run_ns, +release_ns, +enable_ns and +stop_ns");
  end

  // Reference clock
  initial begin
    #(ref_first_ns);
    forever begin
      ref_clk = 1'b1;
      #10;
      ref_clk = 1'b0;
      #10;
    end
  end

  // Start as the transistor run does
  initial begin
    #(run_ns) run = 1'b1;
  end

  initial begin
    #(release_ns) divider_rstb = 1'b1;
  end

  initial begin
    #(enable_ns) cp_enable = 1'b1;
  end

  // Report every rising edge at the PFD's inputs
  always @(posedge ref_clk)
    $display("ref %0.4f", $realtime);

  always @(posedge fb_clk)
    $display("fb %0.4f", $realtime);

  initial begin
    #(stop_ns);
    $display("case_end = 1");
    $finish;
  end

endmodule

// Standby wrapper start-up test
`timescale 1ns/1ps

module standby_wrap_tb #(
  parameter int PRESET_CYCLES = 50
);

  logic ref_clk = 1'b0;
  logic fb_clk  = 1'b0;
  logic rst_n   = 1'b0;
  wire  [0:13] pins_out;

  numira_standby_wrap #(
    .BAND         (3),
    .N            (12),
    .PRESET_CYCLES(PRESET_CYCLES)
  ) dut (
    .pins_in ({ref_clk, fb_clk, 1'b0, 1'b0, rst_n, 1'b0}),
    .pins_out(pins_out)
  );

  wire       run       = pins_out[1];
  wire       cp_enable = pins_out[2];
  wire       preset    = pins_out[3];
  wire [3:0] band      = {pins_out[8], pins_out[7], pins_out[6], pins_out[5]};
  wire [3:0] m         = {pins_out[12], pins_out[11], pins_out[10], pins_out[9]};

  always #10 ref_clk = !ref_clk;
  always #0.8333 fb_clk = !fb_clk;

  // Count reference cycles with the preset high and with the ring running before the pump closes
  int preset_cycles = 0;
  int running_cycles = 0;

  always @(posedge ref_clk) begin
    if (preset)
      preset_cycles <= preset_cycles + 1;
    if (run && !cp_enable)
      running_cycles <= running_cycles + 1;
  end

  initial begin
    #105 rst_n = 1'b1;
    wait (cp_enable);
    #1;
    $display("preset_cycles = %0d", preset_cycles);
    $display("running_cycles = %0d", running_cycles);
    $display("band = %0d", band);
    $display("m = %0d", m);
    $display("close_ns = %0.1f", $realtime);
    $finish;
  end

  initial begin
    #10000;
    $display("FAIL: the pump never closed");
    $finish;
  end

endmodule

// Numira logic reset test
`timescale 1ns/1ps

module numira_reset_tb;

  logic       ref_clk = 1'b0;
  logic       fb_clk = 1'b0;
  logic       rst_n;
  logic       up_sense = 1'b0;
  logic       dn_sense = 1'b0;
  logic       standby = 1'b0;
  logic [3:0] addr = 4'h0;
  logic [7:0] wdata = 8'h00;
  logic       we = 1'b0;

  wire  [7:0] rdata;
  wire  [3:0] band;
  wire  [3:0] m;
  wire        enable;
  wire        run;
  wire        cp_enable;
  wire        preset;
  wire        divider_rstb;
  wire        lock;
  wire        lol;
  wire        cal_fail;

  integer unknown_bits = 0;

  numira_ctrl dut (
    .ref_clk     (ref_clk),
    .fb_clk      (fb_clk),
    .rst_n       (rst_n),
    .up_sense    (up_sense),
    .dn_sense    (dn_sense),
    .standby     (standby),
    .addr        (addr),
    .wdata       (wdata),
    .we          (we),
    .rdata       (rdata),
    .band        (band),
    .m           (m),
    .enable      (enable),
    .run         (run),
    .cp_enable   (cp_enable),
    .preset      (preset),
    .divider_rstb(divider_rstb),
    .lock        (lock),
    .lol         (lol),
    .cal_fail    (cal_fail)
  );

  // Reference at 50 MHz and feedback at an unrelated 48 MHz
  always #10.0 ref_clk = ~ref_clk;
  always #10.4 fb_clk = ~fb_clk;

  // Count the unknown bits of one output
  task automatic count_unknown(input string name, input logic [7:0] value, input integer width);
    integer bit_unknown;
    bit_unknown = 0;
    for (int i = 0; i < width; i++)
      if (value[i] === 1'bx || value[i] === 1'bz)
        bit_unknown = bit_unknown + 1;
    if (bit_unknown != 0)
      $display("  %s has %0d unknown bits (%b)", name, bit_unknown, value);
    unknown_bits = unknown_bits + bit_unknown;
  endtask

  task automatic count_outputs(input string label);
    integer earlier;
    earlier = unknown_bits;
    count_unknown("rdata", rdata, 8);
    count_unknown("band", {4'd0, band}, 4);
    count_unknown("m", {4'd0, m}, 4);
    count_unknown("enable", {7'd0, enable}, 1);
    count_unknown("run", {7'd0, run}, 1);
    count_unknown("cp_enable", {7'd0, cp_enable}, 1);
    count_unknown("preset", {7'd0, preset}, 1);
    count_unknown("divider_rstb", {7'd0, divider_rstb}, 1);
    count_unknown("lock", {7'd0, lock}, 1);
    count_unknown("lol", {7'd0, lol}, 1);
    count_unknown("cal_fail", {7'd0, cal_fail}, 1);
    $display("%s: %0d unknown output bits", label, unknown_bits - earlier);
  endtask

  initial begin
    // Hold reset for five reference cycles
    $display("applying reset with every input driven");
    rst_n = 1'b0;
    repeat (5) @(posedge ref_clk);
    #1;
    count_outputs("during reset");

    // Release and run a few cycles
    rst_n = 1'b1;
    repeat (5) @(posedge ref_clk);
    #1;
    count_outputs("five cycles after release");

    $display("reset_unknown_bits = %0d", unknown_bits);
    $finish;
  end

endmodule

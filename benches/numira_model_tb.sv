// Numira model testbench
`timescale 1ns/1ps

module numira_model_tb;

  localparam real COLD_TIMEOUT_US = 40.0;
  localparam real RELOCK_TIMEOUT_US = 10.0;
  localparam real HOLD_US = 5.0;
  localparam real VCTRL_LOW = 0.80;
  localparam real VCTRL_HIGH = 1.25;
  localparam [3:0] ADDR_DIVIDE = 4'h1;

  reg ref_clk = 1'b0;
  reg rst_n = 1'b0;
  reg standby = 1'b0;
  reg [3:0] addr = 4'h0;
  reg [7:0] wdata = 8'h00;
  reg we = 1'b0;
  wire [7:0] rdata;
  wire lock;
  wire lol;
  wire cal_fail;

  string case_name;
  integer n;
  integer failures = 0;
  real standby_us;
  real drift_start_us;
  real drift_us;
  real released_at;
  real locked_at;
  bit locked;

  numira_pll_model dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .standby(standby), .addr(addr), .wdata(wdata), .we(we),
    .rdata(rdata), .lock(lock), .lol(lol), .cal_fail(cal_fail)
  );

  always #10 ref_clk = ~ref_clk;

  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL: %s at %0.3f us", message, $realtime / 1000.0);
  endtask

  task automatic write_register(input [3:0] address, input [7:0] value);
    @(negedge ref_clk);
    addr = address;
    wdata = value;
    we = 1'b1;
    @(negedge ref_clk);
    we = 1'b0;
  endtask

  // Wait for lock, giving up after timeout_us
  task automatic wait_lock(input real timeout_us);
    real start;
    start = $realtime;
    locked = 1'b0;
    while (!locked && $realtime - start < timeout_us * 1000.0) begin
      @(posedge ref_clk);
      locked = lock;
    end
    locked_at = $realtime;
  endtask

  // Check that lock holds, no lol and vctrl in range over a span
  task automatic hold(input real span_us, input string label);
    real start;
    bit dropped;
    bit outside;
    start = $realtime;
    dropped = 1'b0;
    outside = 1'b0;
    while ($realtime - start < span_us * 1000.0) begin
      @(posedge ref_clk);
      if (!dropped && (!lock || lol)) begin
        dropped = 1'b1;
        fail($sformatf("lock lost %s", label));
      end
      if (!outside && (dut.analog.vctrl < VCTRL_LOW || dut.analog.vctrl > VCTRL_HIGH)) begin
        outside = 1'b1;
        fail($sformatf("vctrl %0.4f V left the control range %s", dut.analog.vctrl, label));
      end
    end
  endtask

  // Release reset, set N and wait for lock
  task automatic cold_start;
    rst_n = 1'b0;
    repeat (10) @(negedge ref_clk);
    rst_n = 1'b1;
    released_at = $realtime;
    repeat (3) @(negedge ref_clk);
    if (n != 24)
      write_register(ADDR_DIVIDE, n[7:0]);
    wait_lock(COLD_TIMEOUT_US);
    if (!locked)
      fail($sformatf("no lock within %0.0f us of reset release at N = %0d (cal_fail %b)", COLD_TIMEOUT_US,
                     n, cal_fail));
    else if (cal_fail)
      fail("cal_fail with lock");
    else
      $display("cold_lock_us = %0.4f", (locked_at - released_at) / 1000.0);
  endtask

  task automatic case_cold;
    cold_start();
    if (locked) begin
      $display("band = %0d", dut.band);
      $display("vctrl_v = %0.4f", dut.analog.vctrl);
      hold(HOLD_US, "after cold lock");
    end
  endtask

  task automatic case_relock;
    real parked;
    cold_start();
    if (locked) begin
      hold(2.0, "before standby");
      @(negedge ref_clk);
      standby = 1'b1;
      parked = dut.analog.vctrl;
      #(standby_us * 1000.0);
      $display("droop_mv = %0.4f", (parked - dut.analog.vctrl) * 1000.0);
      @(negedge ref_clk);
      standby = 1'b0;
      released_at = $realtime;
      wait_lock(RELOCK_TIMEOUT_US);
      if (!locked)
        fail($sformatf("no relock within %0.0f us of standby exit", RELOCK_TIMEOUT_US));
      else begin
        $display("relock_us = %0.4f", (locked_at - released_at) / 1000.0);
        hold(HOLD_US, "after relock");
      end
    end
  endtask

  task automatic case_drift;
    cold_start();
    if (locked) begin
      if ($realtime > drift_start_us * 1000.0)
        fail("lock came after the drift had started");
      #(drift_start_us * 1000.0 - $realtime);
      $display("vctrl_before_v = %0.4f", dut.analog.vctrl);
      hold(drift_us + HOLD_US, "through the drift");
      $display("vctrl_after_v = %0.4f", dut.analog.vctrl);
    end
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name))
      case_name = "";
    if (!$value$plusargs("n=%d", n))
      n = 24;
    if (!$value$plusargs("standby_us=%f", standby_us))
      standby_us = 20.0;
    if (case_name == "drift" && (!$value$plusargs("drift_start_us=%f", drift_start_us)
                                 || !$value$plusargs("drift_us=%f", drift_us)))
      fail("the drift case needs +drift_start_us and +drift_us");
    if (case_name == "cold")
      case_cold();
    else if (case_name == "relock")
      case_relock();
    else if (case_name == "drift")
      case_drift();
    else
      fail($sformatf("unknown case '%s'", case_name));
    $display("assertions = %0d", dut.assertion_failures);
    $display("case_end = 1");
    $finish;
  end

endmodule

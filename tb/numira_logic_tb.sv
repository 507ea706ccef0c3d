// Numira logic testbench
`timescale 1ns/1ps

module numira_logic_tb;

  localparam real REF_PERIOD_NS = 20.0;
  localparam real COLD_LOCK_US  = 25.0;
  localparam real RELOCK_US     = 4.0;

  localparam logic [3:0] ADDR_CONTROL  = 4'h0;
  localparam logic [3:0] ADDR_DIVIDE   = 4'h1;
  localparam logic [3:0] ADDR_OVERRIDE = 4'h2;
  localparam logic [3:0] ADDR_STATUS   = 4'h3;
  localparam logic [3:0] ADDR_BAND     = 4'h4;
  localparam logic [3:0] ADDR_COUNT    = 4'h5;
  localparam logic [3:0] ADDR_STATE    = 4'h6;

  localparam logic [2:0] STATE_SEARCH = 3'd3;
  localparam logic [2:0] STATE_RUN    = 3'd5;
  localparam logic [2:0] STATE_FAIL   = 3'd6;

  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic       standby = 1'b0;
  logic [3:0] addr = 4'h0;
  logic [7:0] wdata = 8'h00;
  logic       we = 1'b0;
  wire  [7:0] rdata;
  wire        lock;
  wire        lol;
  wire        cal_fail;

  string  case_name;
  integer failures = 0;
  integer checks = 0;
  real    release_time;
  real    lock_time;

  numira_pll_model dut (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .standby (standby),
    .addr    (addr),
    .wdata   (wdata),
    .we      (we),
    .rdata   (rdata),
    .lock    (lock),
    .lol     (lol),
    .cal_fail(cal_fail)
  );

  always #(REF_PERIOD_NS / 2.0) ref_clk = ~ref_clk;

  // Record every check
  task automatic check(input bit condition, input string message);
    checks = checks + 1;
    if (condition)
      $display("  pass: %s", message);
    else begin
      failures = failures + 1;
      $display("  FAIL: %s (at %0.3f us)", message, $realtime / 1000.0);
    end
  endtask

  // Drive the register bus between reference edges
  task automatic write_register(input logic [3:0] address, input logic [7:0] value);
    @(negedge ref_clk);
    addr  = address;
    wdata = value;
    we    = 1'b1;
    @(negedge ref_clk);
    we = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] value);
    @(negedge ref_clk);
    addr = address;
    we   = 1'b0;
    @(negedge ref_clk);
    value = rdata;
  endtask

  task automatic read_state(output logic [2:0] state);
    logic [7:0] value;
    read_register(ADDR_STATE, value);
    state = value[2:0];
  endtask

  task automatic read_band(output logic [3:0] band);
    logic [7:0] value;
    read_register(ADDR_BAND, value);
    band = value[3:0];
  endtask

  // Wait for lock or for a time-out in microseconds
  task automatic wait_lock(input real timeout_us, output bit locked);
    real start;
    start  = $realtime;
    locked = 1'b0;
    while (!locked && ($realtime - start) < timeout_us * 1000.0) begin
      @(posedge ref_clk);
      locked = lock;
    end
    lock_time = $realtime;
  endtask

  // Wait for a sequencer state, reading it over the bus
  task automatic wait_state(input logic [2:0] wanted, input real timeout_us, output bit reached);
    real        start;
    logic [2:0] state;
    start   = $realtime;
    reached = 1'b0;
    while (!reached && ($realtime - start) < timeout_us * 1000.0) begin
      read_state(state);
      reached = state == wanted;
    end
  endtask

  // Watch for loss of lock over a span
  task automatic hold_lock(input real span_us, output bit held);
    real start;
    start = $realtime;
    held  = 1'b1;
    while (($realtime - start) < span_us * 1000.0) begin
      @(posedge ref_clk);
      if (!lock || lol)
        held = 1'b0;
    end
  endtask

  task automatic release_reset;
    rst_n = 1'b0;
    repeat (10) @(negedge ref_clk);
    rst_n = 1'b1;
    release_time = $realtime;

    // Wait for the two-stage reset synchroniser before using the bus
    repeat (3) @(negedge ref_clk);
  endtask

  task automatic set_divide(input integer n);
    write_register(ADDR_DIVIDE, n[7:0]);
  endtask

  // Start cold at one N and wait for lock
  task automatic cold_start(input integer n, input string label, output bit locked);
    release_reset();
    if (n != 24)
      set_divide(n);
    wait_lock(COLD_LOCK_US, locked);
    check(locked, $sformatf("%s locks within %0.0f us", label, COLD_LOCK_US));
    if (locked)
      $display("  cold lock at N = %0d after %0.2f us", n, (lock_time - release_time) / 1000.0);
  endtask

  // Cases
  task automatic case_cold(input integer n);
    bit         locked;
    bit         held;
    logic [7:0] value;
    cold_start(n, $sformatf("cold start at N = %0d", n), locked);
    check(!cal_fail && !lol, "cal_fail and lol stay low");
    hold_lock(5.0, held);
    check(held, "lock holds for 5 us");
    read_register(ADDR_COUNT, value);
    check(value >= 8'd63 && value <= 8'd65, $sformatf("window count %0d lies within 64 +/- 1", value));
  endtask

  task automatic case_standby;
    bit         locked;
    logic [3:0] band_before;
    logic [3:0] band_after;
    logic [7:0] value;
    logic [2:0] state;
    real        exit_time;
    cold_start(20, "cold start at N = 20", locked);
    read_band(band_before);

    // Park for 20 us through the pin
    @(negedge ref_clk);
    standby = 1'b1;
    repeat (6) @(negedge ref_clk);
    check(!lock, "lock falls within six cycles of the standby pin");
    read_register(ADDR_STATUS, value);
    check(value[4], "status shows the loop parked");
    #20000;

    // Release and relock without a search
    @(negedge ref_clk);
    standby = 1'b0;
    exit_time = $realtime;
    wait_lock(RELOCK_US, locked);
    check(locked, $sformatf("relocks within %0.0f us of standby exit", RELOCK_US));
    if (locked)
      $display("  relock after %0.2f us", (lock_time - exit_time) / 1000.0);
    read_band(band_after);
    check(band_after == band_before, $sformatf("band %0d kept across standby (was %0d)", band_after, band_before));
    read_state(state);
    check(state == STATE_RUN && !lol, "no search and no loss of lock after exit");

    // Park again through the register
    write_register(ADDR_CONTROL, 8'h03);
    repeat (3) @(negedge ref_clk);
    check(!lock, "lock falls in register standby");
    #2000;
    write_register(ADDR_CONTROL, 8'h01);
    exit_time = $realtime;
    wait_lock(RELOCK_US, locked);
    check(locked, "relocks after register standby");
    read_band(band_after);
    check(band_after == band_before, "band kept across register standby");
  endtask

  task automatic case_loss_of_lock;
    bit         locked;
    logic [3:0] band;
    logic [7:0] value;
    integer     wait_cycles;
    cold_start(18, "cold start at N = 18", locked);
    read_band(band);

    // Force a band four codes away so that the loop cannot follow
    write_register(ADDR_OVERRIDE, {4'd0, (band >= 4'd8) ? band - 4'd4 : band + 4'd4});
    write_register(ADDR_CONTROL, 8'h05);
    wait_cycles = 0;
    while (!lol && wait_cycles < 200) begin
      @(posedge ref_clk);
      wait_cycles = wait_cycles + 1;
    end
    check(lol, "lol rises after the band jumps");
    check(!lock, "lock falls with lol");
    $display("  loss of lock flagged %0d cycles after the jump", wait_cycles);

    // Return the searched band and clear lol
    write_register(ADDR_CONTROL, 8'h01);
    wait_lock(COLD_LOCK_US, locked);
    check(locked, "relocks on the searched band");
    check(lol, "lol stays set until cleared");
    write_register(ADDR_STATUS, 8'h02);
    @(negedge ref_clk);
    check(!lol, "writing one to lol clears it");
  endtask

  task automatic case_no_band;
    bit         reached;
    logic [7:0] value;
    real        start;
    release_reset();
    start = $realtime;
    while (!cal_fail && ($realtime - start) < COLD_LOCK_US * 1000.0)
      @(posedge ref_clk);
    check(cal_fail, "cal_fail rises with the ring at 0.6 of its fitted speed");
    wait_state(STATE_FAIL, 1.0, reached);
    check(reached, "sequencer parks in its fail state");
    #5000;
    check(!lock, "lock stays low");
    read_register(ADDR_BAND, value);
    check(value[3:0] == 4'd0, $sformatf("search ends on the fastest band (band %0d)", value[3:0]));
  endtask

  task automatic case_reset_mid_search;
    bit         reached;
    bit         locked;
    logic [7:0] value;
    release_reset();
    wait_state(STATE_SEARCH, 10.0, reached);
    check(reached, "search starts");
    repeat (150) @(negedge ref_clk);

    // Reset during the third trial
    rst_n = 1'b0;
    repeat (3) @(posedge ref_clk);
    check(!lock && !lol && !cal_fail, "flags low during reset");
    read_register(ADDR_STATUS, value);
    check(value == 8'h00, "status reads zero during reset");
    repeat (10) @(negedge ref_clk);
    rst_n = 1'b1;
    release_time = $realtime;
    repeat (3) @(negedge ref_clk);
    read_register(ADDR_STATUS, value);
    check(value[3], "search pending after reset");
    wait_lock(COLD_LOCK_US, locked);
    check(locked, "locks after a reset in mid-search");
  endtask

  task automatic case_registers;
    logic [7:0] value;
    release_reset();

    // Reset values
    read_register(ADDR_CONTROL, value);
    check(value == 8'h01, $sformatf("control resets to 0x01 (0x%02x)", value));
    read_register(ADDR_DIVIDE, value);
    check(value == 8'd24, $sformatf("N resets to 24 (%0d)", value));
    read_register(ADDR_OVERRIDE, value);
    check(value == 8'h00, "band override resets to 0");
    read_register(ADDR_STATUS, value);
    check(value == 8'h08, $sformatf("status resets to search pending (0x%02x)", value));

    // Write and read back
    write_register(ADDR_OVERRIDE, 8'hfa);
    read_register(ADDR_OVERRIDE, value);
    check(value == 8'h0a, "band override keeps its low four bits");
    write_register(ADDR_DIVIDE, 8'd16);
    read_register(ADDR_DIVIDE, value);
    check(value == 8'd16, "N takes 16");

    // Ignore invalid N
    write_register(ADDR_DIVIDE, 8'd17);
    read_register(ADDR_DIVIDE, value);
    check(value == 8'd16, "odd N is ignored");
    write_register(ADDR_DIVIDE, 8'd26);
    read_register(ADDR_DIVIDE, value);
    check(value == 8'd16, "N above 24 is ignored");
    write_register(ADDR_DIVIDE, 8'd10);
    read_register(ADDR_DIVIDE, value);
    check(value == 8'd16, "N below 12 is ignored");
    read_register(ADDR_STATE, value);
    check(value[7:3] == 5'd0, "state register high bits read zero");
    read_register(4'hf, value);
    check(value == 8'h00, "unused address reads zero");

    // Disable and enable
    write_register(ADDR_CONTROL, 8'h00);
    repeat (4) @(posedge ref_clk);
    read_register(ADDR_STATE, value);
    check(value == 8'h00, "clearing enable stops the sequencer");
    write_register(ADDR_CONTROL, 8'h01);
    read_register(ADDR_STATUS, value);
    check(value[3], "search pending after a disable");
  endtask

  task automatic case_n_change_running;
    bit         locked;
    bit         reached;
    logic [7:0] value;
    real        start;
    cold_start(24, "cold start at N = 24", locked);

    // Change N while locked
    start = $realtime;
    set_divide(14);
    @(posedge ref_clk);
    @(posedge ref_clk);
    check(!lock, "lock clears at once on a new N");
    read_register(ADDR_STATUS, value);
    check(value[3], "search pending after the write");
    wait_state(STATE_SEARCH, 5.0, reached);
    check(reached, "a new search starts");
    wait_lock(COLD_LOCK_US, locked);
    check(locked, "locks at N = 14");
    if (locked)
      $display("  lock at the new N after %0.2f us", (lock_time - start) / 1000.0);
    read_register(ADDR_COUNT, value);
    check(value >= 8'd63 && value <= 8'd65, $sformatf("window count %0d at N = 14", value));
    read_register(ADDR_STATUS, value);
    check(!value[3], "search pending cleared");

    // Write the same N again
    set_divide(14);
    repeat (3) @(posedge ref_clk);
    check(lock, "rewriting the same N keeps lock");
  endtask

  task automatic case_n_change_standby;
    bit         locked;
    bit         reached;
    logic [7:0] value;
    real        exit_time;
    cold_start(12, "cold start at N = 12", locked);

    // Change N while parked
    @(negedge ref_clk);
    standby = 1'b1;
    #2000;
    set_divide(22);
    read_register(ADDR_STATE, value);
    check(value[2:0] == STATE_RUN, "no search while parked");
    #2000;
    @(negedge ref_clk);
    standby = 1'b0;
    exit_time = $realtime;

    // Search on exit
    wait_state(STATE_SEARCH, 2.0, reached);
    check(reached, "search starts on standby exit");
    wait_lock(COLD_LOCK_US, locked);
    check(locked, "locks at N = 22 after exit");
    if (locked)
      $display("  lock at the new N after %0.2f us", (lock_time - exit_time) / 1000.0);
    read_register(ADDR_COUNT, value);
    check(value >= 8'd63 && value <= 8'd65, $sformatf("window count %0d at N = 22", value));
  endtask

  task automatic case_standby_mid_search;
    bit         locked;
    bit         reached;
    logic [7:0] value;
    real        exit_time;
    cold_start(24, "cold start at N = 24", locked);

    // Write N and park during the search that follows
    set_divide(16);
    wait_state(STATE_SEARCH, 5.0, reached);
    check(reached, "search starts after the write");
    repeat (100) @(negedge ref_clk);
    standby = 1'b1;
    #5000;
    read_register(ADDR_STATUS, value);
    check(value[3] && value[4], "search still pending while parked");
    @(negedge ref_clk);
    standby = 1'b0;
    exit_time = $realtime;

    // Rerun the whole search
    wait_state(STATE_SEARCH, 2.0, reached);
    check(reached, "search reruns on exit");
    while ((!lock && !cal_fail) && ($realtime - exit_time) < COLD_LOCK_US * 1000.0)
      @(posedge ref_clk);
    check(lock && !cal_fail, "locks at N = 16 within the cold-lock time");
    read_register(ADDR_COUNT, value);
    check(value >= 8'd63 && value <= 8'd65, $sformatf("window count %0d at N = 16", value));
  endtask

  task automatic case_n_change_restart;
    bit         locked;
    bit         reached;
    bit         restarting;
    logic [7:0] value;
    real        exit_time;
    cold_start(24, "cold start at N = 24", locked);

    // Park, release the pin, then write N while the ring restarts
    @(negedge ref_clk);
    standby = 1'b1;
    #2000;
    @(negedge ref_clk);
    standby = 1'b0;
    exit_time = $realtime;
    repeat (4) @(negedge ref_clk);
    addr  = ADDR_DIVIDE;
    wdata = 8'd14;
    we    = 1'b1;
    restarting = dut.ctrl.hold && !dut.ctrl.parked;
    @(negedge ref_clk);
    we = 1'b0;
    check(restarting, "the write of N lands during the restart after exit");

    // Search once the restart ends
    wait_state(STATE_SEARCH, 2.0, reached);
    check(reached, "a search follows the restart");
    while ((!lock && !cal_fail) && ($realtime - exit_time) < COLD_LOCK_US * 1000.0)
      @(posedge ref_clk);
    check(lock && !cal_fail, "locks at N = 14 within the cold-lock time");
    if (lock)
      $display("  lock at the new N after %0.2f us", ($realtime - exit_time) / 1000.0);
    read_register(ADDR_COUNT, value);
    check(value >= 8'd63 && value <= 8'd65, $sformatf("window count %0d at N = 14", value));
  endtask

  task automatic case_next_band;
    bit         locked;
    integer     expected;
    logic [3:0] band;
    logic [7:0] value;
    if (!$value$plusargs("expect_band=%d", expected))
      expected = -1;
    cold_start(20, "cold start at N = 20", locked);
    read_band(band);
    check(band == expected, $sformatf("search keeps band %0d, the next slower code (band %0d)",
                                      expected, band));
    read_register(ADDR_COUNT, value);
    check(value >= 8'd63 && value <= 8'd65, $sformatf("window count %0d at N = 20", value));
  endtask

  // Count that the band search kept on its last pass
  integer searched_count = -1;

  always @(posedge dut.ctrl.band_search.done)
    searched_count = dut.ctrl.band_search.kept_count;

  task automatic case_reach(input bit in_window);
    bit         locked;
    bit         held;
    bit         reached;
    integer     n;
    integer     expected;
    integer     count_low;
    integer     count_high;
    logic [3:0] band;
    real        start;
    if (!$value$plusargs("n=%d", n))
      n = 24;
    if (!$value$plusargs("expect_band=%d", expected))
      expected = -1;
    if (!$value$plusargs("count_low=%d", count_low))
      count_low = -1;
    if (!$value$plusargs("count_high=%d", count_high))
      count_high = -1;

    // Search once at N, then judge lock or cal_fail
    if (in_window) begin
      cold_start(n, $sformatf("cold start at N = %0d", n), locked);
      check(!cal_fail && !lol, "cal_fail and lol stay low");
      hold_lock(5.0, held);
      check(held, "lock holds for 5 us");
    end else begin
      release_reset();
      if (n != 24)
        set_divide(n);
      start = $realtime;
      while (!cal_fail && ($realtime - start) < COLD_LOCK_US * 1000.0)
        @(posedge ref_clk);
      check(cal_fail, $sformatf("cal_fail rises at N = %0d", n));
      wait_state(STATE_FAIL, 1.0, reached);
      check(reached, "sequencer parks in its fail state");
      #5000;
      check(!lock, "lock stays low");
    end

    // Kept band and count
    read_band(band);
    check(band == expected, $sformatf("search keeps band %0d (band %0d)", expected, band));
    check(searched_count >= count_low && searched_count <= count_high,
          $sformatf("kept count %0d lies within %0d to %0d", searched_count, count_low, count_high));
  endtask

  // Feedback edge against the reference at the logic's pins
  real last_reference;
  real edge_earliest;
  real edge_latest;
  bit  edge_watch = 1'b0;

  always @(posedge ref_clk)
    last_reference = $realtime;

  always @(posedge dut.fb_clk) begin : edge_offset
    real offset;
    offset = $realtime - last_reference;
    if (offset > REF_PERIOD_NS / 2.0)
      offset = offset - REF_PERIOD_NS;
    if (edge_watch) begin
      if (offset < edge_earliest)
        edge_earliest = offset;
      if (offset > edge_latest)
        edge_latest = offset;
    end
  end

  task automatic case_edge(input string label, input real low_ps, input real high_ps);
    bit locked;
    bit held;
    cold_start(24, "cold start at N = 24", locked);
    edge_earliest = 1e9;
    edge_latest = -1e9;
    edge_watch = 1'b1;
    hold_lock(10.0, held);
    edge_watch = 1'b0;
    check(held, $sformatf("lock holds for 10 us with %s", label));
    $display("  feedback edge %0.1f to %0.1f ps from the reference", edge_earliest * 1000.0,
             edge_latest * 1000.0);
    check(edge_earliest * 1000.0 >= low_ps && edge_latest * 1000.0 <= high_ps,
          $sformatf("feedback edge stays within %0.0f to %0.0f ps", low_ps, high_ps));
  endtask

  // Run the case named on the command line
  initial begin
    if (!$value$plusargs("case=%s", case_name))
      case_name = "";
    $display("case %s", case_name);
    if (case_name == "cold_n12")
      case_cold(12);
    else if (case_name == "cold_n24")
      case_cold(24);
    else if (case_name == "standby_relock")
      case_standby();
    else if (case_name == "loss_of_lock")
      case_loss_of_lock();
    else if (case_name == "no_band")
      case_no_band();
    else if (case_name == "reset_mid_search")
      case_reset_mid_search();
    else if (case_name == "registers")
      case_registers();
    else if (case_name == "n_change_running")
      case_n_change_running();
    else if (case_name == "n_change_standby")
      case_n_change_standby();
    else if (case_name == "standby_mid_search")
      case_standby_mid_search();
    else if (case_name == "n_change_restart")
      case_n_change_restart();
    else if (case_name == "feedback_late")
      case_edge("the feedback edge 100 ps after the reference", 50.0, 150.0);
    else if (case_name == "feedback_early")
      case_edge("the feedback edge 100 ps before the reference", -150.0, -50.0);
    else if (case_name == "feedback_alternate")
      case_edge("the feedback edge alternating by +/-5 ps", -20.0, 20.0);
    else if (case_name == "window_slow")
      case_edge("the pulse window at its slow-corner length", -20.0, 20.0);
    else if (case_name == "search_next_band")
      case_next_band();
    else if (case_name == "window_fast")
      case_edge("the pulse window at its fast-corner length", -20.0, 20.0);
    else if (case_name == "reach_high_inside")
      case_reach(1'b1);
    else if (case_name == "reach_high_outside")
      case_reach(1'b0);
    else if (case_name == "reach_low_inside")
      case_reach(1'b1);
    else if (case_name == "reach_low_outside")
      case_reach(1'b0);
    else
      check(1'b0, $sformatf("known case name '%s'", case_name));
    $display("case %s checks = %0d failures = %0d", case_name, checks, failures);
    $finish;
  end

endmodule

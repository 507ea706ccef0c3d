// Numira control logic

module numira_ctrl #(
  parameter int BIAS_CYCLES    = 100,
  parameter int PRESET_CYCLES  = 50,
  parameter int SETTLE_CYCLES  = 8,
  parameter int ALIGN_CYCLES   = 2,
  parameter int RESTART_CYCLES = 10
) (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       rst_n,
  input  logic       up_sense,
  input  logic       dn_sense,
  input  logic       standby,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic [3:0] band,
  output logic [3:0] m,
  output logic       enable,
  output logic       run,
  output logic       cp_enable,
  output logic       preset,
  output logic       divider_rstb,
  output logic       lock,
  output logic       lol,
  output logic       cal_fail
);

  localparam int WIDTH = 10;

  // Synchronise reset release
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Synchronise the standby pin
  logic [1:0] standby_sync;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n)
      standby_sync <= 2'b00;
    else
      standby_sync <= {standby_sync[0], standby};
  end

  // Registers
  logic             enable_bit;
  logic             standby_bit;
  logic             override_enable;
  logic [3:0]       override_band;
  logic [3:0]       m_value;
  logic             n_changed;
  logic             search_pending;
  logic             search_done;
  logic             lol_event;
  logic             parked;
  logic             hold;
  logic             resume;
  logic [3:0]       search_band;
  logic [3:0]       band_value;
  logic [WIDTH-1:0] window_count;
  logic [2:0]       state;
  logic             lock_value;

  numira_regs regs (
    .clk            (ref_clk),
    .rst_n          (reset_n),
    .addr           (addr),
    .wdata          (wdata),
    .we             (we),
    .rdata          (rdata),
    .enable_bit     (enable_bit),
    .standby_bit    (standby_bit),
    .override_enable(override_enable),
    .override_band  (override_band),
    .m              (m_value),
    .n_changed      (n_changed),
    .search_pending (search_pending),
    .lol            (lol),
    .search_done    (search_done),
    .lock           (lock_value),
    .lol_event      (lol_event),
    .cal_fail       (cal_fail),
    .parked         (parked),
    .band           (band_value),
    .window_count   (window_count),
    .state          (state)
  );

  // Standby
  numira_standby #(
    .RESTART_CYCLES(RESTART_CYCLES)
  ) standby_control (
    .clk    (ref_clk),
    .rst_n  (reset_n),
    .request(standby_sync[1] || standby_bit),
    .parked (parked),
    .hold   (hold),
    .resume (resume)
  );

  // Sequencer
  logic search_enable;
  logic bias_next;
  logic run_next;
  logic preset_next;
  logic cp_next;
  logic divider_next;

  numira_sequencer #(
    .BIAS_CYCLES  (BIAS_CYCLES),
    .PRESET_CYCLES(PRESET_CYCLES),
    .ALIGN_CYCLES (ALIGN_CYCLES)
  ) sequencer (
    .clk           (ref_clk),
    .rst_n         (reset_n),
    .enable_bit    (enable_bit),
    .n_changed     (n_changed),
    .search_pending(search_pending),
    .hold          (hold),
    .resume        (resume),
    .search_done   (search_done),
    .cal_fail      (cal_fail),
    .search_enable (search_enable),
    .bias_enable   (bias_next),
    .run           (run_next),
    .preset        (preset_next),
    .cp_enable     (cp_next),
    .divider_rstb  (divider_next),
    .state         (state)
  );

  // Band search
  logic             window_restart;
  logic             window_done;

  numira_band_search #(
    .WIDTH        (WIDTH),
    .SETTLE_CYCLES(SETTLE_CYCLES)
  ) band_search (
    .clk            (ref_clk),
    .rst_n          (reset_n),
    .enable         (search_enable),
    .override_enable(override_enable),
    .override_band  (override_band),
    .window_done    (window_done),
    .window_count   (window_count),
    .window_restart (window_restart),
    .band           (search_band),
    .done           (search_done),
    .cal_fail       (cal_fail)
  );

  assign band_value = override_enable ? override_band : search_band;

  // Lock detector, active once the pump is closed
  numira_lock_detect #(
    .WIDTH(WIDTH)
  ) lock_detect (
    .clk           (ref_clk),
    .rst_n         (reset_n),
    .fb_clk        (fb_clk),
    .up_sense      (up_sense),
    .dn_sense      (dn_sense),
    .active        (cp_enable && cp_next && !hold),
    .window_restart(window_restart),
    .window_done   (window_done),
    .window_count  (window_count),
    .lock          (lock_value),
    .lol_event     (lol_event)
  );

  assign lock = lock_value;

  // Register the analog controls so that they change only on a reference edge
  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      enable       <= 1'b0;
      run          <= 1'b0;
      preset       <= 1'b0;
      cp_enable    <= 1'b0;
      divider_rstb <= 1'b0;
      band         <= 4'd0;
      m            <= 4'd12;
    end else begin
      enable       <= bias_next;
      run          <= run_next && !parked;
      preset       <= preset_next && !hold;
      cp_enable    <= cp_next && !hold;
      divider_rstb <= divider_next && !hold;
      band         <= band_value;
      m            <= m_value;
    end
  end

endmodule

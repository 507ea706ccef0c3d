// Numira register block

module numira_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,

  output logic       enable_bit,
  output logic       standby_bit,
  output logic       override_enable,
  output logic [3:0] override_band,
  output logic [3:0] m,
  output logic       n_changed,
  output logic       search_pending,
  output logic       lol,

  input  logic       search_done,
  input  logic       lock,
  input  logic       lol_event,
  input  logic       cal_fail,
  input  logic       parked,
  input  logic [3:0] band,
  input  logic [9:0] window_count,
  input  logic [2:0] state
);

  localparam logic [3:0] ADDR_CONTROL  = 4'h0;
  localparam logic [3:0] ADDR_DIVIDE   = 4'h1;
  localparam logic [3:0] ADDR_OVERRIDE = 4'h2;
  localparam logic [3:0] ADDR_STATUS   = 4'h3;
  localparam logic [3:0] ADDR_BAND     = 4'h4;
  localparam logic [3:0] ADDR_COUNT    = 4'h5;
  localparam logic [3:0] ADDR_STATE    = 4'h6;

  logic [4:0] n_value;
  logic       n_valid;
  logic       write_divide;

  // Accept only even N from 12 to 24
  assign n_valid = (wdata >= 8'd12) && (wdata <= 8'd24) && !wdata[0];
  assign write_divide = we && (addr == ADDR_DIVIDE) && n_valid;
  assign n_changed = write_divide && (wdata[4:0] != n_value);
  assign m = n_value[4:1];

  // Control and divide registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable_bit      <= 1'b1;
      standby_bit     <= 1'b0;
      override_enable <= 1'b0;
      override_band   <= 4'd0;
      n_value         <= 5'd24;
    end else if (we) begin
      case (addr)
        ADDR_CONTROL: begin
          enable_bit      <= wdata[0];
          standby_bit     <= wdata[1];
          override_enable <= wdata[2];
        end
        ADDR_DIVIDE:   if (n_valid) n_value <= wdata[4:0];
        ADDR_OVERRIDE: override_band <= wdata[3:0];
        default: ;
      endcase
    end
  end

  // Search pending and loss of lock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      search_pending <= 1'b1;
      lol            <= 1'b0;
    end else begin
      if (n_changed || !enable_bit)
        search_pending <= 1'b1;
      else if (search_done)
        search_pending <= 1'b0;

      if (lol_event)
        lol <= 1'b1;
      else if (n_changed || (we && addr == ADDR_STATUS && wdata[1]))
        lol <= 1'b0;
    end
  end

  // Read back one cycle after the address
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      rdata <= 8'd0;
    else begin
      case (addr)
        ADDR_CONTROL:  rdata <= {5'd0, override_enable, standby_bit, enable_bit};
        ADDR_DIVIDE:   rdata <= {3'd0, n_value};
        ADDR_OVERRIDE: rdata <= {4'd0, override_band};
        ADDR_STATUS:   rdata <= {3'd0, parked, search_pending, cal_fail, lol, lock};
        ADDR_BAND:     rdata <= {4'd0, band};
        ADDR_COUNT:    rdata <= (window_count > 10'd255) ? 8'd255 : window_count[7:0];
        ADDR_STATE:    rdata <= {5'd0, state};
        default:       rdata <= 8'd0;
      endcase
    end
  end

endmodule

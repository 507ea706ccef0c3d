// Numira logic for the standby bench
`timescale 1ns/1ps

// ngspice's d_cosim maps the first node of a vector to its leftmost bit, so both
// vectors are declared [0:N-1] and the deck lists the nodes in index order.
module numira_standby_wrap #(
  parameter int BAND          = 0,
  parameter int N             = 24,
  parameter int PRESET_CYCLES = 50
) (
  input  wire [0:5]  pins_in,
  output wire [0:13] pins_out
);

  localparam [3:0] ADDR_CONTROL  = 4'h0;
  localparam [3:0] ADDR_DIVIDE   = 4'h1;
  localparam [3:0] ADDR_OVERRIDE = 4'h2;

  // enable, band override on
  localparam [7:0] CONTROL_OVERRIDE = 8'h05;

  wire ref_clk  = pins_in[0];
  wire fb_clk   = pins_in[1];
  wire up_sense = pins_in[2];
  wire dn_sense = pins_in[3];
  wire rst_n    = pins_in[4];
  wire standby  = pins_in[5];

  logic [3:0] addr;
  logic [7:0] wdata;
  logic       we;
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

  numira_ctrl #(
    .PRESET_CYCLES(PRESET_CYCLES)
  ) control (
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

  assign pins_out = {enable, run, cp_enable, preset, divider_rstb, band[0], band[1], band[2], band[3],
                     m[0], m[1], m[2], m[3], lock};

  // Write N and the band override during the bias step
  // A search on transistors would take five 64-cycle counts, so the bench loads the band
  // that the fitted tuning curves give and the sequencer counts that as a finished search.
  logic [3:0] cycle;

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle <= '0;
      addr  <= 4'h0;
      wdata <= 8'h00;
      we    <= 1'b0;
    end else begin
      if (cycle != 4'd15)
        cycle <= cycle + 1'b1;
      we <= 1'b0;
      case (cycle)
        4'd2: begin
          addr  <= ADDR_DIVIDE;
          wdata <= 8'(N);
          we    <= 1'b1;
        end
        4'd4: begin
          addr  <= ADDR_OVERRIDE;
          wdata <= 8'(BAND);
          we    <= 1'b1;
        end
        4'd6: begin
          addr  <= ADDR_CONTROL;
          wdata <= CONTROL_OVERRIDE;
          we    <= 1'b1;
        end
        default: ;
      endcase
    end
  end

endmodule

// Band search

module numira_band_search #(
  parameter int WIDTH         = 10,
  parameter int SETTLE_CYCLES = 8
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             enable,
  input  logic             override_enable,
  input  logic [3:0]       override_band,
  input  logic             window_done,
  input  logic [WIDTH-1:0] window_count,
  output logic             window_restart,
  output logic [3:0]       band,
  output logic             done,
  output logic             cal_fail
);

  localparam int TARGET     = 64;
  localparam int REACH_LOW  = 58;
  localparam int REACH_HIGH = 71;

  localparam logic [1:0] IDLE   = 2'd0;
  localparam logic [1:0] SETTLE = 2'd1;
  localparam logic [1:0] COUNT  = 2'd2;
  localparam logic [1:0] FINISH = 2'd3;

  logic [1:0]       state;
  logic             enable_last;
  logic [3:0]       code;
  logic [1:0]       bit_index;
  logic             final_pass;
  logic [5:0]       settle_cycle;
  logic [WIDTH-1:0] count_lower;
  logic [WIDTH-1:0] count_upper;
  logic [3:0]       kept_code;
  logic [WIDTH-1:0] kept_count;
  logic [3:0]       trial;
  logic             faster;

  assign trial  = code | (4'd1 << bit_index);
  assign faster = window_count > WIDTH'(TARGET);

  // Distance of a count from the target
  function automatic logic [WIDTH-1:0] distance(input logic [WIDTH-1:0] count);
    distance = (count >= WIDTH'(TARGET)) ? count - WIDTH'(TARGET) : WIDTH'(TARGET) - count;
  endfunction

  // Keep c + 1 only when strictly nearer, so a tie keeps c
  always_comb begin
    if (code != 4'd15 && distance(count_upper) < distance(count_lower)) begin
      kept_code  = code + 4'd1;
      kept_count = count_upper;
    end else begin
      kept_code  = code;
      kept_count = count_lower;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      enable_last    <= 1'b0;
      code           <= 4'd0;
      bit_index      <= 2'd3;
      final_pass     <= 1'b0;
      settle_cycle   <= '0;
      count_lower    <= '0;
      count_upper    <= '0;
      band           <= 4'd0;
      done           <= 1'b0;
      cal_fail       <= 1'b0;
      window_restart <= 1'b0;
    end else begin
      enable_last    <= enable;
      done           <= 1'b0;
      window_restart <= 1'b0;

      if (!enable) begin
        state <= IDLE;
      end else begin
        case (state)
          // Start on the rising enable
          IDLE: if (!enable_last) begin
            cal_fail <= 1'b0;
            if (override_enable) begin
              band <= override_band;
              done <= 1'b1;
            end else begin
              code         <= 4'd0;
              bit_index    <= 2'd3;
              final_pass   <= 1'b0;
              band         <= 4'b1000;
              settle_cycle <= '0;
              state        <= SETTLE;
            end
          end

          // Let the ring settle on the trial band
          SETTLE: begin
            if (settle_cycle == 6'(SETTLE_CYCLES - 1)) begin
              window_restart <= 1'b1;
              state          <= COUNT;
            end else begin
              settle_cycle <= settle_cycle + 1'b1;
            end
          end

          // Decide one bit, or the final pair
          COUNT: if (window_done && !window_restart) begin
            settle_cycle <= '0;
            if (final_pass) begin
              if (band == code)
                count_lower <= window_count;
              else
                count_upper <= window_count;
              state <= FINISH;
            end else if (bit_index != 2'd0) begin
              if (faster)
                code <= trial;
              bit_index <= bit_index - 1'b1;
              band      <= (faster ? trial : code) | (4'd1 << (bit_index - 1'b1));
              state     <= SETTLE;
            end else if (faster) begin
              // Last bit kept, so this count belongs to c
              code        <= trial;
              count_lower <= window_count;
              final_pass  <= 1'b1;
              if (trial == 4'd15) begin
                state <= FINISH;
              end else begin
                band  <= trial + 4'd1;
                state <= SETTLE;
              end
            end else begin
              // Last bit dropped, so this count belongs to c + 1
              count_upper <= window_count;
              final_pass  <= 1'b1;
              band        <= code;
              state       <= SETTLE;
            end
          end

          // Keep the nearer of c and c + 1
          FINISH: begin
            band     <= kept_code;
            cal_fail <= (kept_count < WIDTH'(REACH_LOW)) || (kept_count > WIDTH'(REACH_HIGH));
            done     <= 1'b1;
            state    <= IDLE;
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule

// Feedback count and lock detector

module numira_lock_detect #(
  parameter int WIDTH = 10
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             fb_clk,
  input  logic             up_sense,
  input  logic             dn_sense,
  input  logic             active,
  input  logic             window_restart,
  output logic             window_done,
  output logic [WIDTH-1:0] window_count,
  output logic             lock,
  output logic             lol_event
);

  localparam int WINDOW = 64;

  // Feedback-clocked Gray counter
  logic [WIDTH-1:0] fb_binary;
  logic [WIDTH-1:0] fb_gray;
  logic [WIDTH-1:0] fb_next;

  assign fb_next = fb_binary + 1'b1;

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      fb_binary <= '0;
      fb_gray   <= '0;
    end else begin
      fb_binary <= fb_next;
      fb_gray   <= fb_next ^ (fb_next >> 1);
    end
  end

  // Sample on the falling reference edge, half a period from the feedback edge at lock
  logic [WIDTH-1:0] gray_sample;
  logic [WIDTH-1:0] count_now;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      gray_sample <= '0;
    else
      gray_sample <= fb_gray;
  end

  // Convert Gray to binary on the next rising edge, leaving the half cycle to the sample alone
  logic [WIDTH-1:0] count_binary;

  for (genvar i = 0; i < WIDTH; i++) begin : gray_to_binary
    assign count_binary[i] = ^(gray_sample >> i);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      count_now <= '0;
    else
      count_now <= count_binary;
  end

  // Count window of 64 reference cycles
  logic [WIDTH-1:0] window_start;
  logic [5:0]       window_cycle;
  logic             active_last;
  logic             restart;

  assign restart = window_restart || (active && !active_last);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_start <= '0;
      window_cycle <= '0;
      window_done  <= 1'b0;
      window_count <= '0;
      active_last  <= 1'b0;
    end else begin
      active_last <= active;
      window_done <= 1'b0;
      if (restart) begin
        window_start <= count_now;
        window_cycle <= '0;
      end else if (window_cycle == 6'(WINDOW - 1)) begin
        window_start <= count_now;
        window_cycle <= '0;
        window_done  <= 1'b1;
        window_count <= count_now - window_start;
      end else begin
        window_cycle <= window_cycle + 1'b1;
      end
    end
  end

  // Mark a pulse wide when it still overlaps its own delayed copy
  logic up_delayed;
  logic dn_delayed;
  logic overlap;
  logic wide_seen;
  logic wide_sample;
  logic wide_cycle;

  numira_delay_window up_window (
    .a(up_sense),
    .x(up_delayed)
  );

  numira_delay_window dn_window (
    .a(dn_sense),
    .x(dn_delayed)
  );

  assign overlap = (up_sense && up_delayed) || (dn_sense && dn_delayed);

  // Catch the overlap asynchronously because a narrow pulse may never leave the chain,
  // and clear it on each falling reference edge as the verdict is sampled.
  always_ff @(negedge clk or posedge overlap) begin
    if (overlap)
      wide_seen <= 1'b1;
    else
      wide_seen <= 1'b0;
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      wide_sample <= 1'b0;
    else
      wide_sample <= wide_seen;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      wide_cycle <= 1'b0;
    else
      wide_cycle <= wide_sample;
  end

  // Judge the window count
  logic [WIDTH-1:0] count_error;
  logic             count_near;
  logic             count_far;
  logic             count_good;

  assign count_error = (window_count >= WIDTH'(WINDOW)) ? window_count - WIDTH'(WINDOW)
                                                        : WIDTH'(WINDOW) - window_count;
  assign count_near = count_error <= 1;
  assign count_far  = count_error >= 2;

  // Qualify and watch lock
  logic [5:0] narrow_run;
  logic [2:0] wide_run;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      narrow_run <= '0;
      wide_run   <= '0;
      count_good <= 1'b0;
      lock       <= 1'b0;
      lol_event  <= 1'b0;
    end else begin
      lol_event <= 1'b0;
      if (!active || restart) begin
        narrow_run <= '0;
        wide_run   <= '0;
        count_good <= 1'b0;
        lock       <= 1'b0;
      end else begin
        if (wide_cycle) begin
          narrow_run <= '0;
          if (wide_run != 3'd4)
            wide_run <= wide_run + 1'b1;
        end else begin
          wide_run <= '0;
          if (narrow_run != 6'd32)
            narrow_run <= narrow_run + 1'b1;
        end

        if (window_done)
          count_good <= count_near;

        if (lock) begin
          if ((window_done && count_far) || (wide_cycle && wide_run == 3'd3)) begin
            lock       <= 1'b0;
            lol_event  <= 1'b1;
            narrow_run <= '0;
            count_good <= 1'b0;
          end
        end else if (narrow_run == 6'd32 && count_good && !wide_cycle) begin
          lock <= 1'b1;
        end
      end
    end
  end

endmodule

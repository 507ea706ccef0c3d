// Standby controller

module numira_standby #(
  parameter int RESTART_CYCLES = 10
) (
  input  logic clk,
  input  logic rst_n,
  input  logic request,
  output logic parked,
  output logic hold,
  output logic resume
);

  localparam logic [1:0] ACTIVE  = 2'd0;
  localparam logic [1:0] PARKED  = 2'd1;
  localparam logic [1:0] RESTART = 2'd2;

  logic [1:0] state;
  logic [5:0] restart_cycle;

  assign parked = state == PARKED;
  assign hold   = state != ACTIVE;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= ACTIVE;
      restart_cycle <= '0;
      resume        <= 1'b0;
    end else begin
      resume <= 1'b0;
      case (state)
        ACTIVE: if (request) state <= PARKED;

        // Restart the ring first and let it settle before the loop closes
        PARKED: if (!request) begin
          restart_cycle <= '0;
          state         <= RESTART;
        end

        RESTART: begin
          if (request) begin
            state <= PARKED;
          end else if (restart_cycle == 6'(RESTART_CYCLES - 1)) begin
            state  <= ACTIVE;
            resume <= 1'b1;
          end else begin
            restart_cycle <= restart_cycle + 1'b1;
          end
        end

        default: state <= ACTIVE;
      endcase
    end
  end

endmodule

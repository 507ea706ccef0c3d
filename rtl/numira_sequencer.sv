// Start-up sequencer

module numira_sequencer #(
  parameter int BIAS_CYCLES   = 100,
  parameter int PRESET_CYCLES = 50,
  parameter int ALIGN_CYCLES  = 2
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable_bit,
  input  logic       n_changed,
  input  logic       search_pending,
  input  logic       hold,
  input  logic       resume,
  input  logic       search_done,
  input  logic       cal_fail,
  output logic       search_enable,
  output logic       bias_enable,
  output logic       run,
  output logic       preset,
  output logic       cp_enable,
  output logic       divider_rstb,
  output logic [2:0] state
);

  localparam logic [2:0] OFF    = 3'd0;
  localparam logic [2:0] BIAS   = 3'd1;
  localparam logic [2:0] PRESET = 3'd2;
  localparam logic [2:0] SEARCH = 3'd3;
  localparam logic [2:0] ALIGN  = 3'd4;
  localparam logic [2:0] RUN    = 3'd5;
  localparam logic [2:0] FAIL   = 3'd6;

  logic [7:0] step_cycle;

  function automatic int step_length(input logic [2:0] step);
    case (step)
      BIAS:    step_length = BIAS_CYCLES;
      PRESET:  step_length = PRESET_CYCLES;
      default: step_length = ALIGN_CYCLES;
    endcase
  endfunction

  // Outputs of each state
  always_comb begin
    bias_enable  = state != OFF;
    run          = state >= PRESET;
    preset       = (state == PRESET) || (state == SEARCH) || (state == ALIGN) || (state == FAIL);
    cp_enable    = state == RUN;
    divider_rstb = (state == PRESET) || (state == SEARCH) || (state == RUN) || (state == FAIL);
  end

  assign search_enable = (state == SEARCH) && !hold;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= OFF;
      step_cycle <= '0;
    end else if (!enable_bit) begin
      state      <= OFF;
      step_cycle <= '0;
    end else if (resume && search_pending && state != OFF && state != BIAS) begin
      // Rerun an unfinished or requested search from the preset
      state      <= PRESET;
      step_cycle <= '0;
    end else if (!hold) begin
      if (n_changed && state >= PRESET) begin
        state      <= PRESET;
        step_cycle <= '0;
      end else begin
        case (state)
          OFF: begin
            state      <= BIAS;
            step_cycle <= '0;
          end

          BIAS, PRESET, ALIGN: begin
            if (step_cycle == 8'(step_length(state) - 1)) begin
              step_cycle <= '0;
              state      <= (state == BIAS) ? PRESET : (state == PRESET) ? SEARCH : RUN;
            end else begin
              step_cycle <= step_cycle + 1'b1;
            end
          end

          SEARCH: if (search_done) state <= cal_fail ? FAIL : ALIGN;

          default: ;
        endcase
      end
    end
  end

endmodule

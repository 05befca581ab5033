// Power-up successive-approximation search of the lamina-clock duty trim.
`timescale 1ns / 1ps

module lamina_trim #(
    parameter int SETTLE_CYCLES = 2,  // filter start-up after det_en rises
    // One cycle per trial would leave the filters only the half cycle from a
    // trim change on the falling edge to the next decision, which is too short.
    parameter int TRIAL_CYCLES  = 2   // one trim change to its settled decision
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic [3:0] code_in,
    input  logic       dbl_in,
    output logic [3:0] code,
    output logic       dbl,
    output logic [2:0] trim,
    output logic       det_en,
    output logic       done
);

  localparam logic [3:0] SEARCH_CODE = 4'd8;

  typedef enum logic [1:0] {
    START,
    WAIT,
    DECIDE,
    FINISHED
  } state_t;

  state_t     state;
  logic [1:0] bit_index;
  logic [2:0] count;

  // SEARCH
  // Everything moves on the falling edge of clk_ref, so cmp has been held by the
  // comparator's latch for half a cycle and det_en never changes while clk_ref is high.
  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      state     <= START;
      trim      <= 3'b100;
      det_en    <= 1'b0;
      done      <= 1'b0;
      bit_index <= 2'd2;
      count     <= '0;
    end else begin
      case (state)
        START: begin
          det_en <= 1'b1;
          count  <= 3'(SETTLE_CYCLES + TRIAL_CYCLES - 1);
          state  <= WAIT;
        end

        WAIT: begin
          if (count == 3'd1) state <= DECIDE;
          count <= count - 3'd1;
        end

        // cmp = 1 means the duty is still above 50%, so the trial bit (more drive) stays
        DECIDE: begin
          if (!cmp) trim[bit_index] <= 1'b0;
          if (bit_index == 2'd0) begin
            det_en <= 1'b0;
            done   <= 1'b1;
            state  <= FINISHED;
          end else begin
            trim[bit_index-2'd1] <= 1'b1;
            bit_index <= bit_index - 2'd1;
            count <= 3'(TRIAL_CYCLES - 1);
            state <= (TRIAL_CYCLES > 1) ? WAIT : DECIDE;
          end
        end

        default: ;
      endcase
    end
  end

  // HAND-OVER
  assign code = done ? code_in : SEARCH_CODE;
  assign dbl  = done ? dbl_in : 1'b1;

endmodule

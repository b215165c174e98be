// Fine step in ps and update step k from the calibrated loop.
// The line holds r * (LOWEST/16 + sum of coarse codes) + F fine counts at lock, so one count is
// REF_PS divided by that. We divide by restoring long division, one quotient bit a clock, and then
// count k up while (2k - 1) * step stays within 2 * 8 ps, which gives the k nearest 8 ps.
module yqs_fine_step_calc (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] ref_ps,
  input  logic [15:0] lowest,      // lowest delay in coarse steps, times 16
  input  logic [7:0]  ratio,       // r times 4
  input  logic [5:0]  coarse_sum,
  input  logic [9:0]  total,       // F times 4
  output logic [15:0] fine_step,   // ps times 256
  output logic [3:0]  step_k,
  output logic        done
);

  // 8 ps times 256, doubled for the rounding
  localparam logic [17:0] TWICE_TARGET = 18'd4096;

  typedef enum logic [2:0] {
    PHASE_IDLE   = 3'd0,
    PHASE_DIVIDE = 3'd1,
    PHASE_LOAD   = 3'd2,
    PHASE_ROUND  = 3'd3,
    PHASE_DONE   = 3'd4
  } phase_t;

  phase_t      phase;
  logic [4:0]  bit_index;
  logic [29:0] remainder;
  logic [41:0] divisor;
  logic [16:0] quotient;
  logic [17:0] odd_multiple;   // (2k + 1) * fine_step

  // line length in fine counts, times 64
  logic [16:0] coarse_span;
  logic [25:0] line_counts;

  assign coarse_span = 17'(lowest) + {7'd0, coarse_sum, 4'd0};
  assign line_counts = 26'(coarse_span) * 26'(ratio) + {12'd0, total, 4'd0};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase        <= PHASE_IDLE;
      bit_index    <= '0;
      remainder    <= '0;
      divisor      <= '0;
      quotient     <= '0;
      odd_multiple <= '0;
      fine_step    <= '0;
      step_k       <= 4'd1;
    end else if (start) begin
      phase     <= PHASE_DIVIDE;
      bit_index <= 5'd16;
      remainder <= {ref_ps, 14'd0};
      divisor   <= {line_counts, 16'd0};
      quotient  <= '0;
      step_k    <= 4'd1;
    end else
      case (phase)
        PHASE_DIVIDE: begin
          if (42'(remainder) >= divisor) begin
            remainder <= 30'(42'(remainder) - divisor);
            quotient  <= {quotient[15:0], 1'b1};
          end else begin
            quotient  <= {quotient[15:0], 1'b0};
          end
          divisor   <= divisor >> 1;
          bit_index <= bit_index - 5'd1;
          if (bit_index == 5'd0)
            phase <= PHASE_LOAD;
        end

        // a step of 256 ps or more reads as the largest register value
        PHASE_LOAD: begin
          fine_step    <= quotient[16] ? 16'hffff : quotient[15:0];
          odd_multiple <= 18'(quotient[16] ? 16'hffff : quotient[15:0]) * 18'd3;
          phase        <= PHASE_ROUND;
        end

        PHASE_ROUND: begin
          if (step_k != 4'd15 && odd_multiple <= TWICE_TARGET) begin
            step_k       <= step_k + 4'd1;
            odd_multiple <= odd_multiple + {1'b0, fine_step, 1'b0};
          end else begin
            phase <= PHASE_DONE;
          end
        end

        default: ;
      endcase

  assign done = phase == PHASE_DONE;

endmodule

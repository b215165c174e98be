// Fine step in ps and update step k from the calibrated loop.
// The line holds r * (LOWEST/16 + sum of coarse codes) + F fine counts at lock, so one count is
// REF_PS divided by that. We multiply by shift and add, divide by restoring long division, one bit
// a clock, and then count k up while (2k + 1) * step stays within 2 * 7.5 ps, the k nearest 7.5 ps.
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

  // 7.5 ps times 256, doubled for the rounding. Every count lies within 0.65 to 1.25 of the mean,
  // so k times the mean must stay within 6.2 to 9.6 ps; 7.5 ps rather than 8 keeps the smaller k
  // where the fine step, read near the lock point, comes out a few percent under the band's mean.
  localparam logic [17:0] TWICE_TARGET = 18'd3840;

  // one quotient bit a step, from 2^16 down
  localparam logic [4:0] DIVIDE_STEPS = 5'd17;

  typedef enum logic [2:0] {
    PHASE_IDLE     = 3'd0,
    PHASE_MULTIPLY = 3'd1,
    PHASE_DIVIDE   = 3'd2,
    PHASE_LOAD     = 3'd3,
    PHASE_ROUND    = 3'd4,
    PHASE_DONE     = 3'd5
  } phase_t;

  phase_t      phase;
  logic [4:0]  steps_left;
  logic [16:0] span;           // LOWEST plus 16 times the coarse codes
  logic [7:0]  multiplier;
  logic [41:0] divisor;        // line length in fine counts times 64, shifted up
  logic [29:0] remainder;
  logic [16:0] quotient;
  logic [17:0] odd_multiple;   // (2k + 1) * fine_step
  logic        fits;

  assign fits = 42'(remainder) >= divisor;

  // clock gate
  // Idle and done hold every register, so the clock runs only from the start to the last round.
  // It also runs in reset, because a simulator applies the reset only on an edge.
  logic busy;
  logic calc_clk;

  assign busy = phase != PHASE_IDLE && phase != PHASE_DONE;

  yqs_clock_gate u_clock_gate (.clk(clk), .enable(start || busy || !rst_n), .gated_clk(calc_clk));

  always_ff @(posedge calc_clk or negedge rst_n)
    if (!rst_n) begin
      phase        <= PHASE_IDLE;
      steps_left   <= '0;
      span         <= '0;
      multiplier   <= '0;
      divisor      <= '0;
      remainder    <= '0;
      quotient     <= '0;
      odd_multiple <= '0;
      fine_step    <= '0;
      step_k       <= 4'd1;
    end else if (start) begin
      phase       <= PHASE_MULTIPLY;
      steps_left  <= 5'd8;
      span        <= 17'(lowest) + {7'd0, coarse_sum, 4'd0};
      multiplier  <= ratio;
      divisor     <= '0;
      remainder   <= {ref_ps, 14'd0};
      quotient    <= '0;
      step_k      <= 4'd1;
    end else
      case (phase)
        // span times r, MSB first, then 16 F
        PHASE_MULTIPLY:
          if (steps_left != 5'd0) begin
            divisor[41:16] <= {divisor[40:16], 1'b0} + (multiplier[7] ? 26'(span) : 26'd0);
            multiplier  <= multiplier << 1;
            steps_left  <= steps_left - 5'd1;
          end else begin
            divisor[41:16] <= divisor[41:16] + {12'd0, total, 4'd0};
            steps_left  <= DIVIDE_STEPS;
            phase       <= PHASE_DIVIDE;
          end

        PHASE_DIVIDE: begin
          if (fits)
            remainder <= 30'(42'(remainder) - divisor);
          divisor    <= divisor >> 1;
          quotient   <= {quotient[15:0], fits};
          steps_left <= steps_left - 5'd1;
          if (steps_left == 5'd1)
            phase <= PHASE_LOAD;
        end

        // a step of 256 ps or more reads as the largest register value
        PHASE_LOAD: begin
          fine_step    <= quotient[16] ? 16'hffff : quotient[15:0];
          odd_multiple <= 18'(quotient[16] ? 16'hffff : quotient[15:0]) * 18'd3;
          phase        <= PHASE_ROUND;
        end

        PHASE_ROUND:
          if (step_k != 4'd15 && odd_multiple <= TWICE_TARGET) begin
            step_k       <= step_k + 4'd1;
            odd_multiple <= odd_multiple + {1'b0, fine_step, 1'b0};
          end else begin
            phase <= PHASE_DONE;
          end

        default: ;
      endcase

  assign done = phase == PHASE_DONE;

endmodule

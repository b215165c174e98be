// Fine step in ps, update step k and the line-length estimate, one shared datapath.
// The line holds r * (LOWEST/16 + sum of coarse codes) + F fine counts at lock, so REF_PS over that
// count is the step it implies. We multiply by shift and add and divide one quotient bit a clock.
// A calibration then sets that step against the last one: a step under 3/4 of it puts the line past
// 4/3 of REF_PS (lock a period late), and once a step is held from a calibration or a preset, one
// over 4/3 of it means REF_PS is far from the line, and one more than 10% off keeps the last step.
// A check pass sets the step implied at the present codes against FINE_STEP in the same way, for
// the lock flag: the line by FINE_STEP must lie within 3/4 to 4/3 of REF_PS. k is counted up while (2k + 1) * step stays within 2 * 7.5 ps.
module yqs_fine_step_calc (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [1:0]  mode,
  input  logic [15:0] ref_ps,
  input  logic [15:0] lowest,      // lowest delay in coarse steps, times 16
  input  logic [7:0]  ratio,       // r times 4
  input  logic [4:0]  coarse_sum,
  input  logic [9:0]  total,       // F times 4
  input  logic [15:0] last_step,   // FINE_STEP, ps times 256
  input  logic        held,        // last_step came from a calibration or a write
  output logic [15:0] fine_step,   // ps times 256
  output logic [3:0]  step_k,
  output logic        kept,        // the last step was kept, REF_PS looks stale
  output logic        outside,     // the line by the step over 4/3 REF_PS, or under 3/4 once held
  output logic        estimate_ok, // check pass: present codes within 3/4 to 4/3 of REF_PS
  output logic        done
);

  localparam logic [1:0] MODE_CALIBRATE = 2'd0;
  localparam logic [1:0] MODE_RERUN     = 2'd1;
  localparam logic [1:0] MODE_CHECK     = 2'd2;

  // 7.5 ps times 256, doubled for the rounding. Every count lies within 0.65 to 1.25 of the mean,
  // so k times the mean must stay within 6.2 to 9.6 ps; 7.5 ps rather than 8 keeps the smaller k
  // where the fine step, read near the lock point, comes out a few percent under the band's mean.
  localparam logic [17:0] TWICE_TARGET = 18'd3840;

  typedef enum logic [2:0] {
    PHASE_IDLE     = 3'd0,
    PHASE_MULTIPLY = 3'd1,
    PHASE_DIVIDE   = 3'd2,
    PHASE_COMPARE  = 3'd3,
    PHASE_LOAD     = 3'd4,
    PHASE_ROUND    = 3'd5,
    PHASE_DONE     = 3'd6
  } phase_t;

  phase_t      phase;
  logic [1:0]  run_mode;
  logic [4:0]  steps_left;
  logic [16:0] span;           // LOWEST plus 16 times the coarse codes
  logic [7:0]  multiplier;
  logic [9:0]  total_held;
  logic [25:0] divisor;        // line length in fine counts times 64
  logic [25:0] remainder;
  logic [11:0] quotient;       // step implied by REF_PS, ps times 256
  logic [17:0] odd_multiple;   // (2k + 1) * fine_step

  // Restoring division of REF_PS * 2^14 by the divisor, one bit a clock from 2^11 down. Steps of
  // 16 ps or more are far outside any line, so the quotient stops at 12 bits and saturates.
  logic [26:0] trial;
  logic [27:0] difference;
  logic        fits;

  assign trial      = {remainder, 1'b0};
  assign difference = {1'b0, trial} - 28'(divisor);
  assign fits       = !difference[27];

  // implied step q against the last step s, both saturated at 12 bits
  logic [11:0] implied;
  logic [11:0] last;
  logic [14:0] three_q;
  logic [14:0] three_s;
  logic [12:0] apart;
  logic [16:0] ten_apart;
  logic        long_line;
  logic        short_line;
  logic        off_tenth;

  assign implied    = quotient;
  assign last       = |last_step[15:12] ? 12'hfff : last_step[11:0];
  assign three_q    = {2'b0, implied, 1'b0} + 15'(implied);
  assign three_s    = {2'b0, last, 1'b0} + 15'(last);
  assign long_line  = three_s > {1'b0, implied, 2'b0};
  assign short_line = {1'b0, last, 2'b0} < three_q;
  assign apart      = (implied > last) ? 13'(implied) - 13'(last) : 13'(last) - 13'(implied);
  assign ten_apart  = {1'b0, apart, 3'b0} + {3'b0, apart, 1'b0};
  assign off_tenth  = ten_apart > 17'(last);

  // clock gate
  // Idle and done hold every register, so the clock runs only from the start to the last step.
  // It also runs in reset, because a simulator applies the reset only on an edge.
  logic busy;
  logic calc_clk;

  assign busy = phase != PHASE_IDLE && phase != PHASE_DONE;

  yqs_clock_gate u_clock_gate (.clk(clk), .enable(start || busy || !rst_n), .gated_clk(calc_clk));

  always_ff @(posedge calc_clk or negedge rst_n)
    if (!rst_n) begin
      phase        <= PHASE_IDLE;
      run_mode     <= MODE_CALIBRATE;
      steps_left   <= '0;
      span         <= '0;
      multiplier   <= '0;
      total_held   <= '0;
      divisor      <= '0;
      remainder    <= '0;
      quotient     <= '0;
      odd_multiple <= '0;
      fine_step    <= '0;
      step_k       <= 4'd1;
      kept         <= 1'b0;
      outside      <= 1'b0;
      estimate_ok  <= 1'b0;
    end else if (start) begin
      phase       <= PHASE_MULTIPLY;
      run_mode    <= mode;
      steps_left  <= 5'd8;
      span        <= 17'(lowest) + {8'd0, coarse_sum, 4'd0};
      multiplier  <= ratio;
      total_held  <= total;
      divisor     <= '0;
      remainder   <= {8'd0, ref_ps, 2'b00};
      quotient    <= '0;
      step_k      <= 4'd1;
    end else
      case (phase)
        // span times r, MSB first, then 16 F
        PHASE_MULTIPLY:
          if (steps_left != 5'd0) begin
            divisor    <= {divisor[24:0], 1'b0} + (multiplier[7] ? 26'(span) : 26'd0);
            multiplier <= multiplier << 1;
            steps_left <= steps_left - 5'd1;
          end else begin
            divisor    <= divisor + {12'd0, total_held, 4'd0};
            steps_left <= 5'd12;
            phase      <= PHASE_DIVIDE;
          end

        // A first remainder at or above the divisor means a quotient of 2^12 or more, read as the
        // largest step; below it, the remainder stays under the divisor and fits its width.
        PHASE_DIVIDE:
          if (steps_left == 5'd12 && remainder >= divisor) begin
            quotient <= '1;
            phase    <= PHASE_COMPARE;
          end else begin
            remainder  <= fits ? difference[25:0] : trial[25:0];
            quotient   <= {quotient[10:0], fits};
            steps_left <= steps_left - 5'd1;
            if (steps_left == 5'd1)
              phase <= PHASE_COMPARE;
          end

        PHASE_COMPARE: begin
          estimate_ok <= !long_line && !short_line;
          outside     <= long_line || (run_mode == MODE_CALIBRATE && held && short_line);
          kept        <= run_mode == MODE_CALIBRATE && held && off_tenth;
          if (run_mode == MODE_CHECK)
            phase <= PHASE_DONE;
          else
            phase <= PHASE_LOAD;
        end

        PHASE_LOAD: begin
          fine_step    <= kept ? last_step : 16'(implied);
          odd_multiple <= 18'(kept ? last_step : 16'(implied)) * 18'd3;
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

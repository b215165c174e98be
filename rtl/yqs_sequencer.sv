// Start-up sequence and code registers of the quadrature DLL.
// From reset we search the coarse codes one segment at a time, with the detector offset
// calibration beside it, and find the total fine count F. Calibration then takes F three times,
// before segment 0's coarse step (A), with it (B) and after stepping back (A'), so that r, the
// fine counts per coarse step, is B - (A + A')/2 whatever a linear drift of the line did; a step
// up from coarse 0 takes all three with the calibration load on. From r and the locked codes come
// the fine step and k. Tracking follows, filtered by an up/down decision counter. A reference
// return, saturation at an end of the line or a one-sided run too long for any drift sends us back
// to the search, from the held offset code; a falling lock flag alone does not. Three checks keep
// us from a lock a period late: the search's first decision at the lowest codes must read early
// where REF_PS is short, no count of the calibration may go one way throughout, and the line's
// length in fine counts times the fine step must come within 3/4 to 4/3 of REF_PS, at the end of
// calibration and, while the flag is low in tracking, at the present codes.
module yqs_sequencer (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             ref_ok,
  input  logic             decision,
  input  logic             decision0,
  input  logic             runaway,
  input  logic             locked,
  input  logic             window_settled,

  input  logic             enable,
  input  logic             manual,
  input  logic [2:0]       threshold,
  input  logic             preset_write,
  input  logic             arithmetic_write,
  input  logic             step_write,
  input  logic [15:0]      ref_ps,
  input  logic [15:0]      lowest,
  input  logic [7:0]       ratio,
  input  logic [15:0]      fine_step,
  input  logic             step_held,
  input  logic [3:0]       step_k,
  input  logic [3:0][2:0]  target_coarse,
  input  logic [3:0][5:0]  target_fine,
  input  logic [4:0]       target_offset,

  output logic [3:0][2:0]  coarse,
  output logic [3:0][5:0]  fine,
  output logic [4:0]       offset,
  output logic [3:0]       state_code,
  output logic             cal_en,

  output logic             cal_load,
  output logic             step_load,
  output logic [7:0]       cal_ratio,
  output logic [15:0]      cal_fine_step,
  output logic [3:0]       cal_step_k,
  output logic             cal_kept,
  output logic             cal_failed,
  output logic [2:0]       fail_cause,
  output logic             offset_end,

  output logic             tracking,
  output logic             estimate_ok,
  output logic             decide,
  output logic [1:0]       update,       // by decision, late then early
  output logic [1:0]       update_up
);

  typedef enum logic [3:0] {
    STATE_IDLE      = 4'd0,
    STATE_SEARCH    = 4'd1,
    STATE_ACQUIRE   = 4'd2,
    STATE_CALIBRATE = 4'd3,
    STATE_TRACK     = 4'd4,
    STATE_RAMP      = 4'd5,
    STATE_FAIL      = 4'd6
  } state_t;

  // calibration: A with the load (step up only; a step down takes F_0 as A), B after segment 0's
  // step, A' after the step back, the checks on them, then the arithmetic
  typedef enum logic [2:0] {
    CAL_BEFORE  = 3'd0,
    CAL_STEPPED = 3'd1,
    CAL_BACK    = 3'd2,
    CAL_CHECK   = 3'd3,
    CAL_ARITH   = 3'd4,
    CAL_CLASSIFY = 3'd5
  } cal_phase_t;

  localparam logic [2:0] CAUSE_RAN_OFF   = 3'd1;
  localparam logic [2:0] CAUSE_NO_FIT    = 3'd2;
  localparam logic [2:0] CAUSE_RANGE     = 3'd3;
  localparam logic [2:0] CAUSE_OUT_RANGE = 3'd4;   // reference outside the line's range

  // what the checks on A, B and A' found
  typedef enum logic [2:0] {
    VERDICT_GOOD    = 3'd0,
    VERDICT_NO_FIT  = 3'd1,
    VERDICT_DRIFTED = 3'd2,
    VERDICT_RANGE   = 3'd3,
    VERDICT_LAGGED  = 3'd4
  } verdict_t;

  localparam logic [1:0] MODE_CALIBRATE = 2'd0;
  localparam logic [1:0] MODE_RERUN     = 2'd1;
  localparam logic [1:0] MODE_CHECK     = 2'd2;

  // ratio limits, times 4
  localparam logic [9:0] RATIO_LOW    = 10'd32;
  localparam logic [9:0] RATIO_HIGH   = 10'd252;
  localparam logic [9:0] UP_HEADROOM  = 10'd40;
  // A and A' more than one count apart: the line drifts too fast for r, so calibrate again
  localparam logic [9:0] DRIFT_LIMIT  = 10'd4;
  // A' is counted up from this far below A, which reads early under any drift that passes
  localparam logic [7:0] BACK_MARGIN  = 8'd16;

  state_t            state;
  cal_phase_t        cal_phase;
  logic [1:0]        pointer;
  logic signed [3:0] votes;
  logic              active;
  logic              settled;
  logic              ran;         // active since the last restart or preset
  logic              step;
  logic [9:0]        total_0;     // F at lock without the load, times 4
  logic [9:0]        total_a;     // A, F before segment 0's step, times 4
  logic [9:0]        total_b;     // B, F with segment 0 stepped, times 4
  logic              clamped_a;   // a clamp in any count of this calibration
  logic              pending;     // an exchange window's counts still to come
  logic              pending_up;

  // next values by decision, late then early
  state_t               state_next [2];
  cal_phase_t           cal_phase_next [2];
  logic [1:0][3:0][2:0] coarse_next;
  logic [1:0][3:0][5:0] fine_next;
  logic [1:0][1:0]      pointer_next;
  logic [1:0][3:0]      votes_next;
  logic [1:0]           ran_next;
  logic [1:0][9:0]      total_0_next;
  logic [1:0][9:0]      total_a_next;
  logic [1:0][9:0]      total_b_next;
  logic [1:0]           clamped_a_next;
  logic [1:0]           pending_next;
  logic [1:0]           pending_up_next;
  logic [1:0]           cal_en_next;
  logic [1:0]           cal_failed_next;
  logic [1:0][2:0]      fail_cause_next;

  // reference activity
  // The clock stops with the reference, usually before ref_ok falls, so the stop is caught by a
  // synchroniser that ref_ok clears asynchronously. active and settled clear with it, because the
  // first clock edges after a return can come before any hold sample or load window.
  logic ref_arst_n;
  logic ref_running;

  assign ref_arst_n = rst_n & ref_ok;

  yqs_reset_sync u_ref_sync (.clk(clk), .arst_n(ref_arst_n), .rst_n(ref_running));

  always_ff @(posedge clk or negedge ref_arst_n)
    if (!ref_arst_n) begin
      active  <= 1'b0;
      settled <= 1'b0;
    end else begin
      active  <= ref_running;
      settled <= active;
    end

  assign step = active && settled && enable && !manual && !preset_write;

  // offset calibration
  logic offset_start;
  logic offset_load;
  logic offset_done;

  yqs_offset_cal u_offset (
    .clk    (clk),
    .rst_n  (rst_n),
    .start  (offset_start),
    .step   (step && state == STATE_SEARCH),
    .early  (decision0),
    .load   (offset_load),
    .preset (target_offset),
    .offset (offset),
    .done   (offset_done),
    .at_end (offset_end)
  );

  // coarse search
  logic                 search_start;
  logic [1:0]           search_restart;
  logic [1:0][3:0][2:0] search_coarse_next;
  logic                 search_found;
  logic                 search_ran_off;
  logic                 search_out_range;

  // The range row holds the line's lowest delay to 1.818 ns, so for a longer REF_PS a late
  // decision at the lowest codes means the line lies under half a period there, not past one.
  localparam logic [15:0] LOWEST_REACH_PS = 16'd1818;

  logic ref_short;

  assign ref_short = ref_ps < LOWEST_REACH_PS;

  yqs_coarse_search u_search (
    .clk          (clk),
    .rst_n        (rst_n),
    .start        (search_start),
    .restart      (search_restart),
    .step         (step && state == STATE_SEARCH),
    .early        (decision),
    .offset_ready (offset_done),
    .ref_short    (ref_short),
    .coarse       (coarse),
    .coarse_next  (search_coarse_next),
    .found        (search_found),
    .ran_off      (search_ran_off),
    .out_range    (search_out_range)
  );

  // total fine count
  logic            measure_start;
  logic [7:0]      measure_from;
  logic [1:0][7:0] total_next;
  logic [9:0]      total_mean;
  logic            total_clamped;
  logic            total_one_sided;
  logic            total_done;
  logic            measuring;

  assign measuring = state == STATE_ACQUIRE || (state == STATE_CALIBRATE && cal_phase != CAL_ARITH);

  yqs_fine_measure u_measure (
    .clk        (clk),
    .rst_n      (rst_n),
    .start      (measure_start),
    .step       (step && measuring),
    .early      (decision),
    .from       (measure_from),
    .total_next (total_next),
    .mean       (total_mean),
    .clamped    (total_clamped),
    .one_sided  (total_one_sided),
    .done       (total_done)
  );

  // calibration arithmetic
  logic       arithmetic_start;
  logic       classify_start;
  logic       arithmetic_done;
  logic       calc_start;
  logic [1:0] calc_mode;
  logic       calc_running;
  logic [1:0] running_mode;
  logic       calc_done;
  logic       calc_outside;
  logic       calc_estimate_ok;
  logic [4:0] calc_coarse_sum;
  logic [9:0] calc_total;
  logic [7:0] calc_ratio;
  logic       rerun_pending;
  logic       rerun_armed;      // a balanced window has ended since the write
  logic       rerun_start;
  logic       check_start;
  logic       check_failed;
  verdict_t   verdict;
  logic       lagged;           // a count of this calibration went one way throughout
  logic       ramped;           // tracking from a preset or manual codes, not yet checked
  logic [11:0] ends_sum;
  logic [11:0] twice_b;
  logic [11:0] twice_ratio;
  logic [9:0]  ratio_measured;
  logic [7:0]  restored;
  logic [7:0]  mean_rounded;
  logic [7:0]  back_from;
  logic        step_down;

  // r = |B - (A + A')/2|, with A' the mean just taken; the halving rounds
  assign ends_sum       = 12'(total_a) + 12'(total_mean);
  assign twice_b        = {1'b0, total_b, 1'b0};
  assign twice_ratio    = (twice_b > ends_sum) ? twice_b - ends_sum : ends_sum - twice_b;
  assign ratio_measured = 10'((twice_ratio + 12'd1) >> 1);
  assign restored       = 8'((total_0 + 10'd2) >> 2);
  assign mean_rounded   = 8'((total_mean + 10'd2) >> 2);
  assign back_from      = (8'((total_a + 10'd2) >> 2) > BACK_MARGIN) ? 8'((total_a + 10'd2) >> 2) - BACK_MARGIN
                                                                      : 8'd0;
  assign step_down      = coarse[1] != 3'd0;
  assign cal_ratio      = ratio_measured[7:0];

  // calibration checks, registered into the verdict as A' is done
  logic headroom_short;
  logic ratio_outside;
  logic drifted;

  assign headroom_short = 11'(ratio_measured) + 11'(UP_HEADROOM) > 11'(total_a);
  assign ratio_outside  = ratio_measured < RATIO_LOW || ratio_measured > RATIO_HIGH;
  assign drifted        = 11'(total_mean) > 11'(total_a) + 11'(DRIFT_LIMIT)
                          || 11'(total_a) > 11'(total_mean) + 11'(DRIFT_LIMIT);

  // One datapath serves the calibration, a rerun after a write to REF_PS or LOWEST, and the check
  // passes that run while the flag is low in tracking. A rerun takes the present codes, the line's
  // lock point at the present reference, since the calibration's own counts hold it at the
  // calibration's reference, which a reference step since then has moved. It waits for the flag and
  // for the second balanced window after the write, since the first may have begun before a step
  // of the reference that came with the write.
  assign calc_start      = arithmetic_start || rerun_start || check_start || classify_start;
  assign calc_mode       = arithmetic_start ? MODE_CALIBRATE : rerun_start ? MODE_RERUN : MODE_CHECK;
  assign calc_ratio      = arithmetic_start ? ratio_measured[7:0] : ratio;
  assign calc_coarse_sum = arithmetic_start || classify_start ? {coarse[1], 2'b00}
                         : 5'(coarse[0]) + 5'(coarse[1]) + 5'(coarse[2]) + 5'(coarse[3]);
  assign calc_total      = arithmetic_start || classify_start ? total_0
                         : {8'(fine[0]) + 8'(fine[1]) + 8'(fine[2]) + 8'(fine[3]), 2'b00};

  assign calc_done       = calc_running && arithmetic_done;
  assign rerun_start     = rerun_armed && state == STATE_TRACK && locked && window_settled && !calc_running
                           && !step_write;
  assign check_start     = state == STATE_TRACK && step && !locked && !calc_running && !rerun_armed
                           && !step_write;
  assign check_failed    = calc_done && running_mode == MODE_CHECK && !calc_estimate_ok && ramped;
  assign step_load       = calc_done && running_mode == MODE_RERUN && state == STATE_TRACK && !step_write;

  yqs_fine_step_calc u_calc (
    .clk         (clk),
    .rst_n       (rst_n),
    .start       (calc_start),
    .mode        (calc_mode),
    .ref_ps      (ref_ps),
    .lowest      (lowest),
    .ratio       (calc_ratio),
    .coarse_sum  (calc_coarse_sum),
    .total       (calc_total),
    .last_step   (fine_step),
    .held        (step_held),
    .fine_step   (cal_fine_step),
    .step_k      (cal_step_k),
    .kept        (cal_kept),
    .outside     (calc_outside),
    .estimate_ok (calc_estimate_ok),
    .done        (arithmetic_done)
  );

  // tracking step
  // The step and the vote count are built for both decisions. An exchange window's counts go the
  // way of the decisions that asked for them.
  logic [1:0]           track_up;
  logic [1:0][3:0]      votes_sum;
  logic [1:0]           threshold_reached;
  logic [1:0][3:0][2:0] track_coarse;
  logic [1:0][3:0][5:0] track_fine;
  logic [1:0][1:0]      track_pointer;
  logic [1:0]           track_exchange;
  logic [1:0]           track_saturated;

  // One step each way, indexed by direction, down then up; each decision then takes the one its
  // count's sign asks for.
  logic [1:0][3:0][2:0] way_coarse;
  logic [1:0][3:0][5:0] way_fine;
  logic [1:0][1:0]      way_pointer;
  logic [1:0]           way_exchange;
  logic [1:0]           way_saturated;

  for (genvar w = 0; w < 2; w++) begin : g_way
    yqs_track_step #(.UP(w)) u_track (
      .pointer         (pointer),
      .step_k          (step_k),
      .exchange_counts (7'((9'(ratio) + 9'd2) >> 2)),
      .coarse          (coarse),
      .fine            (fine),
      .coarse_next     (way_coarse[w]),
      .fine_next       (way_fine[w]),
      .pointer_next    (way_pointer[w]),
      .exchange        (way_exchange[w]),
      .saturated       (way_saturated[w])
    );
  end

  for (genvar d = 0; d < 2; d++) begin : g_track
    // the sign of the count, which a smaller N written in tracking can leave past N
    assign track_up[d]        = pending ? pending_up : !votes_sum[d][3];
    assign track_coarse[d]    = way_coarse[track_up[d]];
    assign track_fine[d]      = way_fine[track_up[d]];
    assign track_pointer[d]   = way_pointer[track_up[d]];
    assign track_exchange[d]  = way_exchange[track_up[d]];
    assign track_saturated[d] = way_saturated[track_up[d]];

    assign votes_sum[d]         = votes + (d == 1 ? 4'sd1 : -4'sd1);
    assign threshold_reached[d] = $signed(votes_sum[d]) >= $signed({1'b0, threshold})
                                  || $signed(votes_sum[d]) <= -$signed({1'b0, threshold});
  end

  // F dealt over the four segments, which then differ by at most one count
  function automatic logic [3:0][5:0] deal(logic [7:0] counts);
    for (int s = 0; s < 4; s++)
      deal[s] = counts[7:2] + 6'(2'(s) < counts[1:0]);
  endfunction

  // next state and codes
  // Both outcomes of the decision are worked out from the registers, and the decision picks one at
  // the flops. The controls of the search, the offset calibration, the fine count and the
  // arithmetic do not depend on the decision, except the search's restart, and come out the same
  // from both passes.
  always_comb
    for (int d = 0; d < 2; d++) begin
      logic [3:0][2:0] coarse_value;

      coarse_value       = coarse;
      state_next[d]      = state;
      cal_phase_next[d]  = cal_phase;
      fine_next[d]       = fine;
      pointer_next[d]    = pointer;
      votes_next[d]      = votes;
      ran_next[d]        = ran | active;
      total_0_next[d]    = total_0;
      total_a_next[d]    = total_a;
      total_b_next[d]    = total_b;
      clamped_a_next[d]  = clamped_a;
      pending_next[d]    = pending;
      pending_up_next[d] = pending_up;
      cal_failed_next[d] = cal_failed;
      fail_cause_next[d] = fail_cause;
      search_start       = 1'b0;
      search_restart[d]  = 1'b0;
      offset_start       = 1'b0;
      offset_load        = 1'b0;
      measure_start      = 1'b0;
      measure_from       = 8'd0;
      arithmetic_start   = 1'b0;
      classify_start     = 1'b0;
      cal_load           = 1'b0;
      decide             = 1'b0;
      update[d]          = 1'b0;

      // A preset is taken even before the reference synchroniser has released, so that a write
      // straight after reset is not lost. Everything else is frozen while the reference is away,
      // and a stop seen after the sequence has run sends it back to the search with the codes
      // held.
      if (preset_write) begin
        state_next[d]   = STATE_RAMP;
        pointer_next[d] = 2'd0;
        votes_next[d]   = '0;
        offset_load     = 1'b1;
        ran_next[d]     = active;
      end else if (!active) begin
        // a return after a failure searches again too, since the reference may now be in range
        if (ran && enable && !manual && state != STATE_IDLE) begin
          state_next[d]      = STATE_SEARCH;
          search_restart[d]  = 1'b1;
          votes_next[d]      = '0;
          ran_next[d]        = 1'b0;
          cal_failed_next[d] = 1'b0;
          fail_cause_next[d] = '0;
        end
      end else if (manual || state == STATE_RAMP) begin
        // one coarse step per update towards the targets, fine codes at once
        state_next[d]   = STATE_RAMP;
        pointer_next[d] = 2'd0;
        votes_next[d]   = '0;
        offset_load     = manual;
        if (coarse == target_coarse && fine == target_fine) begin
          if (!manual)
            state_next[d] = STATE_TRACK;
        end else begin
          for (int s = 0; s < 4; s++) begin
            if (coarse[s] < target_coarse[s])
              coarse_value[s] = coarse[s] + 3'd1;
            else if (coarse[s] > target_coarse[s])
              coarse_value[s] = coarse[s] - 3'd1;
          end
          fine_next[d] = target_fine;
        end
      end else if (enable)
        case (state)
          STATE_IDLE: begin
            state_next[d] = STATE_SEARCH;
            search_start  = 1'b1;
            offset_start  = 1'b1;
            coarse_value  = '0;
            fine_next[d]  = '0;
          end

          STATE_SEARCH:
            if (search_ran_off) begin
              state_next[d]      = STATE_FAIL;
              cal_failed_next[d] = 1'b1;
              fail_cause_next[d] = CAUSE_RAN_OFF;
            end else if (search_out_range) begin
              state_next[d]      = STATE_FAIL;
              cal_failed_next[d] = 1'b1;
              fail_cause_next[d] = CAUSE_OUT_RANGE;
            end else if (search_found) begin
              state_next[d] = STATE_ACQUIRE;
              measure_start = 1'b1;
              fine_next[d]  = deal(total_next[d]);
            end else if (step) begin
              coarse_value = search_coarse_next[d];
              fine_next[d] = '0;
            end

          STATE_ACQUIRE: begin
            fine_next[d] = deal(total_next[d]);
            if (total_done) begin
              // keep F_0 as A and step segment 0 down, or switch the load on and take A with it
              state_next[d]     = STATE_CALIBRATE;
              total_0_next[d]   = total_mean;
              total_a_next[d]   = total_mean;
              clamped_a_next[d] = total_clamped;
              measure_start     = 1'b1;
              measure_from      = mean_rounded;
              if (step_down) begin
                cal_phase_next[d] = CAL_STEPPED;
                coarse_value[0]   = coarse[0] - 3'd1;
              end else begin
                cal_phase_next[d] = CAL_BEFORE;
              end
            end
          end

          STATE_CALIBRATE:
            case (cal_phase)
              // A with the load, then segment 0 up, counted again from the bottom
              CAL_BEFORE: begin
                fine_next[d] = deal(total_next[d]);
                if (total_done) begin
                  cal_phase_next[d] = CAL_STEPPED;
                  total_a_next[d]   = total_mean;
                  clamped_a_next[d] = clamped_a | total_clamped;
                  coarse_value[0]   = coarse[0] + 3'd1;
                  measure_start     = 1'b1;
                  measure_from      = 8'd0;
                end
              end

              // B, then segment 0 back
              CAL_STEPPED: begin
                fine_next[d] = deal(total_next[d]);
                if (total_done) begin
                  cal_phase_next[d] = CAL_BACK;
                  total_b_next[d]   = total_mean;
                  clamped_a_next[d] = clamped_a | total_clamped;
                  coarse_value[0]   = coarse[1];
                  measure_start     = 1'b1;
                  measure_from      = back_from;
                end
              end

              // A', then its checks, which take a clock of their own
              CAL_BACK: begin
                fine_next[d] = deal(total_next[d]);
                if (total_done) begin
                  cal_phase_next[d] = CAL_CHECK;
                  if (step_down)
                    total_0_next[d] = total_mean;
                end
              end

              // r, or another round from A' where the line moved between A and A'
              CAL_CHECK:
                case (verdict)
                  // a count at an end of its range, or too little room for a step up: a check
                  // pass with the present r tells a line a period long from one that is short
                  VERDICT_NO_FIT: begin
                    cal_phase_next[d]  = CAL_CLASSIFY;
                    classify_start     = 1'b1;
                    fine_next[d]       = deal(restored);
                  end

                  VERDICT_DRIFTED: begin
                    cal_phase_next[d] = CAL_STEPPED;
                    total_a_next[d]   = total_mean;
                    measure_start     = 1'b1;
                    fine_next[d]      = deal(total_next[d]);
                    if (step_down) begin
                      coarse_value[0] = coarse[0] - 3'd1;
                      measure_from    = mean_rounded;
                    end else begin
                      coarse_value[0] = coarse[0] + 3'd1;
                      measure_from    = 8'd0;
                    end
                  end

                  VERDICT_RANGE: begin
                    state_next[d]      = STATE_FAIL;
                    cal_phase_next[d]  = CAL_ARITH;
                    cal_failed_next[d] = 1'b1;
                    fail_cause_next[d] = CAUSE_RANGE;
                    fine_next[d]       = deal(restored);
                  end

                  // decisions that lag the codes: the line is a period long
                  VERDICT_LAGGED: begin
                    state_next[d]      = STATE_FAIL;
                    cal_phase_next[d]  = CAL_ARITH;
                    cal_failed_next[d] = 1'b1;
                    fail_cause_next[d] = CAUSE_OUT_RANGE;
                    fine_next[d]       = deal(restored);
                  end

                  default: begin
                    // F_0 again, the last F without the load
                    cal_phase_next[d] = CAL_ARITH;
                    arithmetic_start  = 1'b1;
                    fine_next[d]      = step_down ? deal(mean_rounded) : deal(restored);
                  end
                endcase

              CAL_CLASSIFY:
                if (calc_done) begin
                  state_next[d]      = STATE_FAIL;
                  cal_phase_next[d]  = CAL_ARITH;
                  cal_failed_next[d] = 1'b1;
                  fail_cause_next[d] = calc_outside ? CAUSE_OUT_RANGE : CAUSE_NO_FIT;
                end

              // The step that REF_PS implies puts the line a quarter or more off REF_PS: the
              // search has ended a period late, or REF_PS is far from the reference.
              default:
                if (calc_done && calc_outside) begin
                  state_next[d]      = STATE_FAIL;
                  cal_failed_next[d] = 1'b1;
                  fail_cause_next[d] = CAUSE_OUT_RANGE;
                end else if (calc_done) begin
                  state_next[d]   = STATE_TRACK;
                  cal_load        = 1'b1;
                  pointer_next[d] = restored[1:0];
                  votes_next[d]   = '0;
                end
            endcase

          // A run that long, or a line held at an end, may sit past the late window, where
          // tracking would walk it to two periods, so we search again.
          // So does a line whose length in counts, at the fine step, is a quarter or more off
          // REF_PS while the flag is low, as after a preset or a manual exit far from lock.
          STATE_TRACK:
            if (runaway || check_failed) begin
              state_next[d]     = STATE_SEARCH;
              search_restart[d] = 1'b1;
              votes_next[d]     = '0;
            end else if (step) begin
              decide = 1'b1;
              if (pending || threshold_reached[d]) begin
                votes_next[d] = '0;
                if (track_exchange[d]) begin
                  coarse_value       = track_coarse[d];
                  fine_next[d]       = track_fine[d];
                  pending_next[d]    = 1'b1;
                  pending_up_next[d] = track_up[d];
                end else if (track_saturated[d]) begin
                  state_next[d]     = STATE_SEARCH;
                  search_restart[d] = 1'b1;
                end else begin
                  update[d]       = 1'b1;
                  coarse_value    = track_coarse[d];
                  fine_next[d]    = track_fine[d];
                  pointer_next[d] = track_pointer[d];
                  pending_next[d] = 1'b0;
                end
              end else begin
                votes_next[d] = votes_sum[d];
              end
            end

          default: ;
        endcase

      // the load is on for both counts of a step-up calibration and the step between them
      cal_en_next[d]  = state_next[d] == STATE_CALIBRATE && !step_down
                        && cal_phase_next[d] != CAL_ARITH;
      pending_next[d] = state_next[d] == STATE_TRACK && pending_next[d];
      coarse_next[d]  = coarse_value;
    end

  // decision select
  // The decision picks between the two next values in the kit's mux cells, in front of the flops,
  // so that synthesis can neither bury it in the next-state logic nor fold it into an enable. The
  // calibration registers see it only while their clock runs, so that it toggles neither their
  // selects nor its buffer tree to them in tracking.
  logic cal_active;
  logic decision_cal;

  assign cal_active   = state == STATE_SEARCH || state == STATE_ACQUIRE || state == STATE_CALIBRATE;
  assign decision_cal = decision && cal_active;

  logic [$bits(state)-1:0] state_selected;
  logic [$bits(cal_phase)-1:0] cal_phase_selected;
  logic [$bits(coarse)-1:0] coarse_selected;
  logic [$bits(fine)-1:0] fine_selected;
  logic [$bits(pointer)-1:0] pointer_selected;
  logic [$bits(votes)-1:0] votes_selected;
  logic [$bits(ran)-1:0] ran_selected;
  logic [$bits(total_0)-1:0] total_0_selected;
  logic [$bits(total_a)-1:0] total_a_selected;
  logic [$bits(total_b)-1:0] total_b_selected;
  logic [$bits(clamped_a)-1:0] clamped_a_selected;
  logic [$bits(pending)-1:0] pending_selected;
  logic [$bits(pending_up)-1:0] pending_up_selected;
  logic [$bits(cal_en)-1:0] cal_en_selected;
  logic [$bits(cal_failed)-1:0] cal_failed_selected;
  logic [$bits(fail_cause)-1:0] fail_cause_selected;

  yqs_decision_select #(.WIDTH($bits(state))) u_state_select (
    .decision (decision),
    .late     (state_next[0]),
    .early    (state_next[1]),
    .selected (state_selected)
  );

  yqs_decision_select #(.WIDTH($bits(cal_phase))) u_cal_phase_select (
    .decision (decision_cal),
    .late     (cal_phase_next[0]),
    .early    (cal_phase_next[1]),
    .selected (cal_phase_selected)
  );

  yqs_decision_select #(.WIDTH($bits(coarse))) u_coarse_select (
    .decision (decision),
    .late     (coarse_next[0]),
    .early    (coarse_next[1]),
    .selected (coarse_selected)
  );

  yqs_decision_select #(.WIDTH($bits(fine))) u_fine_select (
    .decision (decision),
    .late     (fine_next[0]),
    .early    (fine_next[1]),
    .selected (fine_selected)
  );

  yqs_decision_select #(.WIDTH($bits(pointer))) u_pointer_select (
    .decision (decision),
    .late     (pointer_next[0]),
    .early    (pointer_next[1]),
    .selected (pointer_selected)
  );

  yqs_decision_select #(.WIDTH($bits(votes))) u_votes_select (
    .decision (decision),
    .late     (votes_next[0]),
    .early    (votes_next[1]),
    .selected (votes_selected)
  );

  yqs_decision_select #(.WIDTH($bits(ran))) u_ran_select (
    .decision (decision),
    .late     (ran_next[0]),
    .early    (ran_next[1]),
    .selected (ran_selected)
  );

  yqs_decision_select #(.WIDTH($bits(total_0))) u_total_0_select (
    .decision (decision_cal),
    .late     (total_0_next[0]),
    .early    (total_0_next[1]),
    .selected (total_0_selected)
  );

  yqs_decision_select #(.WIDTH($bits(total_a))) u_total_a_select (
    .decision (decision_cal),
    .late     (total_a_next[0]),
    .early    (total_a_next[1]),
    .selected (total_a_selected)
  );

  yqs_decision_select #(.WIDTH($bits(total_b))) u_total_b_select (
    .decision (decision_cal),
    .late     (total_b_next[0]),
    .early    (total_b_next[1]),
    .selected (total_b_selected)
  );

  yqs_decision_select #(.WIDTH($bits(clamped_a))) u_clamped_a_select (
    .decision (decision_cal),
    .late     (clamped_a_next[0]),
    .early    (clamped_a_next[1]),
    .selected (clamped_a_selected)
  );

  yqs_decision_select #(.WIDTH($bits(pending))) u_pending_select (
    .decision (decision),
    .late     (pending_next[0]),
    .early    (pending_next[1]),
    .selected (pending_selected)
  );

  yqs_decision_select #(.WIDTH($bits(pending_up))) u_pending_up_select (
    .decision (decision),
    .late     (pending_up_next[0]),
    .early    (pending_up_next[1]),
    .selected (pending_up_selected)
  );

  yqs_decision_select #(.WIDTH($bits(cal_en))) u_cal_en_select (
    .decision (decision),
    .late     (cal_en_next[0]),
    .early    (cal_en_next[1]),
    .selected (cal_en_selected)
  );

  yqs_decision_select #(.WIDTH($bits(cal_failed))) u_cal_failed_select (
    .decision (decision),
    .late     (cal_failed_next[0]),
    .early    (cal_failed_next[1]),
    .selected (cal_failed_selected)
  );

  yqs_decision_select #(.WIDTH($bits(fail_cause))) u_fail_cause_select (
    .decision (decision),
    .late     (fail_cause_next[0]),
    .early    (fail_cause_next[1]),
    .selected (fail_cause_selected)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= STATE_IDLE;
      coarse     <= '0;
      fine       <= '0;
      pointer    <= 2'd0;
      votes      <= '0;
      ran        <= 1'b0;
      pending    <= 1'b0;
      pending_up <= 1'b0;
      cal_en     <= 1'b0;
      cal_failed <= 1'b0;
      fail_cause <= '0;
    end else begin
      state      <= state_t'(state_selected);
      coarse     <= coarse_selected;
      fine       <= fine_selected;
      pointer    <= pointer_selected;
      votes      <= votes_selected;
      ran        <= ran_selected;
      pending    <= pending_selected;
      pending_up <= pending_up_selected;
      cal_en     <= cal_en_selected;
      cal_failed <= cal_failed_selected;
      fail_cause <= fail_cause_selected;
    end

  // calibration registers
  // They move only in the search, the fine acquisition and the calibration, so their clock stops
  // in tracking. It also runs in reset, because a simulator applies the reset only on an edge.
  logic cal_clk;

  yqs_clock_gate u_cal_clock_gate (
    .clk       (clk),
    .enable    (cal_active || !rst_n),
    .gated_clk (cal_clk)
  );

  always_ff @(posedge cal_clk or negedge rst_n)
    if (!rst_n) begin
      cal_phase <= CAL_ARITH;
      total_0   <= '0;
      total_a   <= '0;
      total_b   <= '0;
      clamped_a <= 1'b0;
    end else begin
      cal_phase <= cal_phase_t'(cal_phase_selected);
      total_0   <= total_0_selected;
      total_a   <= total_a_selected;
      total_b   <= total_b_selected;
      clamped_a <= clamped_a_selected;
    end

  // checks on A, B and A', taken as A' is done and read a clock later
  always_ff @(posedge cal_clk or negedge rst_n)
    if (!rst_n) begin
      verdict <= VERDICT_GOOD;
      lagged  <= 1'b0;
    end else begin
      if (state == STATE_SEARCH)
        lagged <= 1'b0;
      else if (total_one_sided)
        lagged <= 1'b1;

      if (state == STATE_CALIBRATE && cal_phase == CAL_BACK && total_done) begin
        if (lagged || total_one_sided)
          verdict <= VERDICT_LAGGED;
        else if (clamped_a || total_clamped || (!step_down && headroom_short))
          verdict <= VERDICT_NO_FIT;
        else if (drifted)
          verdict <= VERDICT_DRIFTED;
        else if (ratio_outside)
          verdict <= VERDICT_RANGE;
        else
          verdict <= VERDICT_GOOD;
      end
    end

  // arithmetic runs and their results
  // A write of the step, r, k or a preset is software's word on the step, so it drops any rerun
  // and any result still to come.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      calc_running   <= 1'b0;
      running_mode   <= MODE_CALIBRATE;
      rerun_pending  <= 1'b0;
      rerun_armed    <= 1'b0;
      estimate_ok    <= 1'b0;
      ramped         <= 1'b0;
    end else begin
      if (step_write) begin
        calc_running <= 1'b0;
      end else if (calc_start) begin
        calc_running <= 1'b1;
        running_mode <= calc_mode;
      end else if (calc_done) begin
        calc_running <= 1'b0;
      end

      if (step_write || arithmetic_start || rerun_start) begin
        rerun_pending <= 1'b0;
        rerun_armed   <= 1'b0;
      end else if (arithmetic_write) begin
        rerun_pending <= 1'b1;
        rerun_armed   <= 1'b0;
      end else if (rerun_pending && window_settled) begin
        rerun_armed   <= 1'b1;
      end

      if (state != STATE_TRACK)
        estimate_ok <= cal_load;
      else if (calc_done && running_mode == MODE_CHECK)
        estimate_ok <= calc_estimate_ok;

      if (state == STATE_RAMP)
        ramped <= 1'b1;
      else if (state != STATE_TRACK || (calc_done && running_mode == MODE_CHECK))
        ramped <= 1'b0;
    end

  assign state_code = state;
  assign tracking   = state == STATE_TRACK && enable && !manual && !preset_write;
  assign update_up  = track_up;

endmodule

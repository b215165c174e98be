// Start-up sequence and code registers of the quadrature DLL.
// From reset we search the shared coarse code with the detector offset calibration beside it, and
// find the total fine count F. Segment 0 then steps by one coarse code and F is found again, which
// gives r, the fine counts per coarse step, and from r and the locked codes the fine step and k.
// Tracking follows, filtered by an up/down decision counter.
module yqs_sequencer (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             ref_ok,
  input  logic             decision,
  input  logic             decision0,

  input  logic             enable,
  input  logic             manual,
  input  logic [2:0]       threshold,
  input  logic             preset_write,
  input  logic [15:0]      ref_ps,
  input  logic [15:0]      lowest,
  input  logic [7:0]       ratio,
  input  logic [3:0]       step_k,
  input  logic [3:0][3:0]  target_coarse,
  input  logic [3:0][5:0]  target_fine,
  input  logic [4:0]       target_offset,

  output logic [3:0][3:0]  coarse,
  output logic [3:0][5:0]  fine,
  output logic [4:0]       offset,
  output logic [3:0]       state_code,

  output logic             cal_load,
  output logic [7:0]       cal_ratio,
  output logic [15:0]      cal_fine_step,
  output logic [3:0]       cal_step_k,
  output logic             cal_failed,
  output logic [2:0]       fail_cause,
  output logic             offset_end,

  output logic             tracking,
  output logic             decide,
  output logic             update,
  output logic             update_up,
  output logic             saturated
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

  localparam logic [2:0] CAUSE_RAN_OFF  = 3'd1;
  localparam logic [2:0] CAUSE_NO_FIT   = 3'd2;
  localparam logic [2:0] CAUSE_RANGE    = 3'd3;

  // ratio limits, times 4
  localparam logic [9:0] RATIO_LOW    = 10'd32;
  localparam logic [9:0] RATIO_HIGH   = 10'd252;
  localparam logic [9:0] UP_HEADROOM  = 10'd40;

  state_t          state, state_next;
  logic            measuring, measuring_next;   // calibration finding F_b, not yet dividing
  logic [3:0][3:0] coarse_next;
  logic [3:0][5:0] fine_next;
  logic [1:0]      pointer, pointer_next;
  logic signed [3:0] votes, votes_next, votes_sum;
  logic            active;
  logic            settled;
  logic            step;
  logic [9:0]      total_a, total_a_next;      // F_a, times 4
  logic            clamped_a, clamped_a_next;
  logic            cal_failed_next;
  logic [2:0]      fail_cause_next;

  // reference activity
  // The clock stops with the reference, usually before ref_ok falls, so the stop is caught by a
  // synchroniser that ref_ok clears asynchronously. A stopped reference freezes every register
  // here, and the first decision after it returns may be from before the stop, so it is not used.
  logic ref_running;

  yqs_reset_sync u_ref_sync (.clk(clk), .arst_n(rst_n & ref_ok), .rst_n(ref_running));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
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
  logic       search_start;
  logic [3:0] search_coarse_next;
  logic       search_found;
  logic       search_ran_off;

  yqs_coarse_search u_search (
    .clk          (clk),
    .rst_n        (rst_n),
    .start        (search_start),
    .step         (step && state == STATE_SEARCH),
    .early        (decision),
    .offset_ready (offset_done),
    .coarse_next  (search_coarse_next),
    .found        (search_found),
    .ran_off      (search_ran_off)
  );

  // total fine count
  logic       measure_start;
  logic [7:0] total_next;
  logic [9:0] total_mean;
  logic       total_clamped;
  logic       total_done;

  yqs_fine_measure u_measure (
    .clk        (clk),
    .rst_n      (rst_n),
    .start      (measure_start),
    .step       (step && (state == STATE_ACQUIRE || (state == STATE_CALIBRATE && measuring))),
    .early      (decision),
    .total_next (total_next),
    .mean       (total_mean),
    .clamped    (total_clamped),
    .done       (total_done)
  );

  // calibration arithmetic
  logic       arithmetic_start;
  logic       arithmetic_done;
  logic [9:0] ratio_measured;
  logic [7:0] restored;
  logic       step_down;

  assign ratio_measured = (total_mean > total_a) ? total_mean - total_a : total_a - total_mean;
  assign restored       = 8'((total_a + 10'd2) >> 2);
  assign step_down      = coarse[1] != 4'd0;
  assign cal_ratio      = ratio_measured[7:0];

  yqs_fine_step_calc u_calc (
    .clk        (clk),
    .rst_n      (rst_n),
    .start      (arithmetic_start),
    .ref_ps     (ref_ps),
    .lowest     (lowest),
    .ratio      (ratio_measured[7:0]),
    .coarse_sum ({coarse[1], 2'b00}),
    .total      (total_a),
    .fine_step  (cal_fine_step),
    .step_k     (cal_step_k),
    .done       (arithmetic_done)
  );

  // tracking step
  logic            threshold_reached;
  logic [3:0][3:0] track_coarse;
  logic [3:0][5:0] track_fine;
  logic [1:0]      track_pointer;
  logic            track_saturated;

  yqs_track_step u_track (
    .up              (decision),
    .pointer         (pointer),
    .step_k          (step_k),
    .exchange_counts (7'((9'(ratio) + 9'd2) >> 2)),
    .coarse          (coarse),
    .fine            (fine),
    .coarse_next     (track_coarse),
    .fine_next       (track_fine),
    .pointer_next    (track_pointer),
    .saturated       (track_saturated)
  );

  assign votes_sum         = votes + (decision ? 4'sd1 : -4'sd1);
  assign threshold_reached = votes_sum == $signed({1'b0, threshold})
                             || votes_sum == -$signed({1'b0, threshold});

  // F dealt over the four segments, which then differ by at most one count
  function automatic logic [3:0][5:0] deal(logic [7:0] counts);
    for (int s = 0; s < 4; s++)
      deal[s] = counts[7:2] + 6'(2'(s) < counts[1:0]);
  endfunction

  // next state and codes
  always_comb begin
    state_next       = state;
    measuring_next   = measuring;
    coarse_next      = coarse;
    fine_next        = fine;
    pointer_next     = pointer;
    votes_next       = votes;
    total_a_next     = total_a;
    clamped_a_next   = clamped_a;
    cal_failed_next  = cal_failed;
    fail_cause_next  = fail_cause;
    search_start     = 1'b0;
    offset_start     = 1'b0;
    offset_load      = 1'b0;
    measure_start    = 1'b0;
    arithmetic_start = 1'b0;
    cal_load         = 1'b0;
    decide           = 1'b0;
    update           = 1'b0;
    saturated        = 1'b0;

    // A preset is taken even before the reference synchroniser has released, so that a write
    // straight after reset is not lost. Everything else is frozen while the reference is away.
    if (preset_write) begin
      state_next   = STATE_RAMP;
      pointer_next = 2'd0;
      votes_next   = '0;
      offset_load  = 1'b1;
    end else if (!active) begin
      state_next = state;
    end else if (manual || state == STATE_RAMP) begin
      // one coarse step per update towards the targets, fine codes at once
      state_next   = STATE_RAMP;
      pointer_next = 2'd0;
      votes_next   = '0;
      offset_load  = manual;
      if (coarse == target_coarse && fine == target_fine) begin
        if (!manual)
          state_next = STATE_TRACK;
      end else begin
        for (int s = 0; s < 4; s++) begin
          if (coarse[s] < target_coarse[s])
            coarse_next[s] = coarse[s] + 4'd1;
          else if (coarse[s] > target_coarse[s])
            coarse_next[s] = coarse[s] - 4'd1;
        end
        fine_next = target_fine;
      end
    end else if (enable)
      case (state)
        STATE_IDLE: begin
          state_next   = STATE_SEARCH;
          search_start = 1'b1;
          offset_start = 1'b1;
          coarse_next  = '0;
          fine_next    = '0;
        end

        STATE_SEARCH:
          if (search_ran_off) begin
            state_next      = STATE_FAIL;
            cal_failed_next = 1'b1;
            fail_cause_next = CAUSE_RAN_OFF;
          end else if (search_found) begin
            state_next    = STATE_ACQUIRE;
            measure_start = 1'b1;
            fine_next     = deal(total_next);
          end else begin
            coarse_next = {4{search_coarse_next}};
          end

        STATE_ACQUIRE: begin
          fine_next = deal(total_next);
          if (total_done) begin
            // keep F_a, then step segment 0 down, or up from coarse 0
            state_next     = STATE_CALIBRATE;
            measuring_next = 1'b1;
            total_a_next   = total_mean;
            clamped_a_next = total_clamped;
            measure_start  = 1'b1;
            coarse_next[0] = step_down ? coarse[0] - 4'd1 : coarse[0] + 4'd1;
          end
        end

        STATE_CALIBRATE:
          if (measuring) begin
            fine_next = deal(total_next);
            if (total_done) begin
              // restore segment 0 and F_a whatever the outcome
              coarse_next[0] = coarse[1];
              fine_next      = deal(restored);
              measuring_next = 1'b0;
              if (clamped_a || total_clamped
                  || (!step_down && total_a < ratio_measured + UP_HEADROOM)) begin
                state_next      = STATE_FAIL;
                cal_failed_next = 1'b1;
                fail_cause_next = CAUSE_NO_FIT;
              end else if (ratio_measured < RATIO_LOW || ratio_measured > RATIO_HIGH) begin
                state_next      = STATE_FAIL;
                cal_failed_next = 1'b1;
                fail_cause_next = CAUSE_RANGE;
              end else begin
                arithmetic_start = 1'b1;
              end
            end
          end else if (arithmetic_done) begin
            state_next   = STATE_TRACK;
            cal_load     = 1'b1;
            pointer_next = restored[1:0];
            votes_next   = '0;
          end

        STATE_TRACK:
          if (step) begin
            decide = 1'b1;
            if (threshold_reached) begin
              update       = 1'b1;
              votes_next   = '0;
              coarse_next  = track_coarse;
              fine_next    = track_fine;
              pointer_next = track_pointer;
              saturated    = track_saturated;
            end else begin
              votes_next = votes_sum;
            end
          end

        default: ;
      endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= STATE_IDLE;
      measuring  <= 1'b0;
      coarse     <= '0;
      fine       <= '0;
      pointer    <= 2'd0;
      votes      <= '0;
      total_a    <= '0;
      clamped_a  <= 1'b0;
      cal_failed <= 1'b0;
      fail_cause <= '0;
    end else begin
      state      <= state_next;
      measuring  <= measuring_next;
      coarse     <= coarse_next;
      fine       <= fine_next;
      pointer    <= pointer_next;
      votes      <= votes_next;
      total_a    <= total_a_next;
      clamped_a  <= clamped_a_next;
      cal_failed <= cal_failed_next;
      fail_cause <= fail_cause_next;
    end

  assign state_code = state;
  assign tracking   = state == STATE_TRACK && enable && !manual && !preset_write;
  assign update_up  = decision;

endmodule

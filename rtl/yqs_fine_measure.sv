// Total fine count F: count up from an early count, split the last stride, then the mean of 16
// tracking updates with k = 1. Updates that all went one way, with no end of the count in the
// way, found no lock point, which happens when the decisions lag the codes, as they do with the
// line a period long.
module yqs_fine_measure (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            start,
  input  logic            step,
  input  logic            early,
  input  logic [7:0]      from,         // a count known to read early
  output logic [1:0][7:0] total_next,   // by decision, late then early
  output logic [9:0]      mean,         // two fractional bits
  output logic            clamped,
  output logic            one_sided,
  output logic            done
);

  // A stride of 8 counts stays far inside the detector's late window, where a first trial of 128
  // counts could jump past it and read early.
  localparam logic [7:0] TOTAL_TOP = 8'd252;
  localparam logic [7:0] STRIDE    = 8'd8;

  typedef enum logic [1:0] {
    PHASE_COUNT = 2'd0,
    PHASE_SPLIT = 2'd1,
    PHASE_TRACK = 2'd2
  } phase_t;

  phase_t      phase;
  logic [7:0]  total;
  logic [7:0]  low;                  // highest count read early
  logic [7:0]  high;                 // lowest count read late
  logic [7:0]  trial;                // bit under test above low
  logic [3:0]  updates;
  logic [11:0] sum;
  logic        seen_early;           // in the tracking updates
  logic        seen_late;

  // next values by decision, late then early
  phase_t           phase_next [2];
  logic [1:0][7:0]  low_next;
  logic [1:0][7:0]  high_next;
  logic [1:0][7:0]  trial_next;
  logic [1:0][3:0]  updates_next;
  logic [1:0][11:0] sum_next;
  logic [1:0]       clamped_next;
  logic [1:0]       seen_early_next;
  logic [1:0]       seen_late_next;
  logic [1:0]       done_next;

  // largest of 4, 2 and 1 under `below` that still falls between the two counts, or 0
  function automatic logic [7:0] split(logic [7:0] early_at, logic [7:0] late_at,
                                       logic [7:0] below);
    split = 8'd0;
    if (below > 8'd4 && 9'(early_at) + 9'd4 < 9'(late_at))
      split = 8'd4;
    else if (below > 8'd2 && 9'(early_at) + 9'd2 < 9'(late_at))
      split = 8'd2;
    else if (below > 8'd1 && 9'(early_at) + 9'd1 < 9'(late_at))
      split = 8'd1;
  endfunction

  // Both outcomes of the decision are worked out from the registers, and the decision picks one at
  // the flops. total_next feeds the sequencer's next-state logic and is written once per pass.
  // Written twice, Icarus wakes the two blocks on each other's intermediate values and never leaves
  // the time step.
  always_comb
    for (int d = 0; d < 2; d++) begin
      logic        reads_early;
      phase_t      phase_value;
      logic [7:0]  total_value;
      logic [7:0]  low_value;
      logic [7:0]  high_value;
      logic [7:0]  trial_value;
      logic [3:0]  updates_value;
      logic [11:0] sum_value;
      logic        clamped_value;
      logic        seen_early_value;
      logic        seen_late_value;
      logic        done_value;
      logic [7:0]  bit_next;
      reads_early   = d == 1;
      phase_value   = phase;
      total_value   = total;
      low_value     = low;
      high_value    = high;
      trial_value   = trial;
      updates_value = updates;
      sum_value     = sum;
      clamped_value = clamped;
      seen_early_value = seen_early;
      seen_late_value  = seen_late;
      done_value    = done;
      bit_next      = 8'd0;

      if (start) begin
        // the start count reads early, so the first stride goes out at once
        low_value     = from;
        high_value    = TOTAL_TOP;
        trial_value   = 8'd0;
        updates_value = '0;
        sum_value     = '0;
        clamped_value = 1'b0;
        seen_early_value = 1'b0;
        seen_late_value  = 1'b0;
        done_value    = 1'b0;
        if (from >= TOTAL_TOP) begin
          phase_value = PHASE_TRACK;
          total_value = TOTAL_TOP;
        end else begin
          phase_value = PHASE_COUNT;
          total_value = (TOTAL_TOP - from < STRIDE) ? TOTAL_TOP : from + STRIDE;
        end
      end else if (step && !done)
        case (phase)
          PHASE_COUNT:
            if (reads_early) begin
              low_value = total;
              if (total == TOTAL_TOP)
                phase_value = PHASE_TRACK;
              else
                total_value = (TOTAL_TOP - total < STRIDE) ? TOTAL_TOP : total + STRIDE;
            end else begin
              high_value = total;
              bit_next   = split(low, total, 8'd8);
              if (bit_next == 8'd0) begin
                phase_value = PHASE_TRACK;
                total_value = low;
              end else begin
                phase_value = PHASE_SPLIT;
                trial_value = bit_next;
                total_value = low + bit_next;
              end
            end

          PHASE_SPLIT: begin
            if (reads_early)
              low_value = total;
            else
              high_value = total;
            bit_next = split(low_value, high_value, trial);
            if (bit_next == 8'd0) begin
              phase_value = PHASE_TRACK;
              total_value = low_value;
            end else begin
              trial_value = bit_next;
              total_value = low_value + bit_next;
            end
          end

          default: begin
            if (reads_early && total != TOTAL_TOP)
              total_value = total + 8'd1;
            else if (!reads_early && total != 8'd0)
              total_value = total - 8'd1;
            else
              clamped_value = 1'b1;
            if (reads_early)
              seen_early_value = 1'b1;
            else
              seen_late_value = 1'b1;
            sum_value     = sum + 12'(total_value);
            updates_value = updates + 4'd1;
            done_value    = updates == 4'd15;
          end
        endcase

      phase_next[d]   = phase_value;
      total_next[d]   = total_value;
      low_next[d]     = low_value;
      high_next[d]    = high_value;
      trial_next[d]   = trial_value;
      updates_next[d] = updates_value;
      sum_next[d]     = sum_value;
      clamped_next[d] = clamped_value;
      seen_early_next[d] = seen_early_value;
      seen_late_next[d]  = seen_late_value;
      done_next[d]    = done_value;
    end

  // decision select, as in the sequencer
  // The decision reaches the selects only while the count moves, so that in tracking it toggles
  // neither them nor their buffer tree; held, both next values are the present ones.
  logic active;
  logic early_active;

  assign active       = start || (step && !done);
  assign early_active = early && active;

  logic [$bits(phase)-1:0] phase_selected;
  logic [$bits(total)-1:0] total_selected;
  logic [$bits(low)-1:0] low_selected;
  logic [$bits(high)-1:0] high_selected;
  logic [$bits(trial)-1:0] trial_selected;
  logic [$bits(updates)-1:0] updates_selected;
  logic [$bits(sum)-1:0] sum_selected;
  logic [$bits(clamped)-1:0] clamped_selected;
  logic [$bits(seen_early)-1:0] seen_early_selected;
  logic [$bits(seen_late)-1:0] seen_late_selected;
  logic [$bits(done)-1:0] done_selected;

  yqs_decision_select #(.WIDTH($bits(phase))) u_phase_select (
    .decision (early_active),
    .late     (phase_next[0]),
    .early    (phase_next[1]),
    .selected (phase_selected)
  );

  yqs_decision_select #(.WIDTH($bits(total))) u_total_select (
    .decision (early_active),
    .late     (total_next[0]),
    .early    (total_next[1]),
    .selected (total_selected)
  );

  yqs_decision_select #(.WIDTH($bits(low))) u_low_select (
    .decision (early_active),
    .late     (low_next[0]),
    .early    (low_next[1]),
    .selected (low_selected)
  );

  yqs_decision_select #(.WIDTH($bits(high))) u_high_select (
    .decision (early_active),
    .late     (high_next[0]),
    .early    (high_next[1]),
    .selected (high_selected)
  );

  yqs_decision_select #(.WIDTH($bits(trial))) u_trial_select (
    .decision (early_active),
    .late     (trial_next[0]),
    .early    (trial_next[1]),
    .selected (trial_selected)
  );

  yqs_decision_select #(.WIDTH($bits(updates))) u_updates_select (
    .decision (early_active),
    .late     (updates_next[0]),
    .early    (updates_next[1]),
    .selected (updates_selected)
  );

  yqs_decision_select #(.WIDTH($bits(sum))) u_sum_select (
    .decision (early_active),
    .late     (sum_next[0]),
    .early    (sum_next[1]),
    .selected (sum_selected)
  );

  yqs_decision_select #(.WIDTH($bits(clamped))) u_clamped_select (
    .decision (early_active),
    .late     (clamped_next[0]),
    .early    (clamped_next[1]),
    .selected (clamped_selected)
  );

  yqs_decision_select #(.WIDTH($bits(seen_early))) u_seen_early_select (
    .decision (early_active),
    .late     (seen_early_next[0]),
    .early    (seen_early_next[1]),
    .selected (seen_early_selected)
  );

  yqs_decision_select #(.WIDTH($bits(seen_late))) u_seen_late_select (
    .decision (early_active),
    .late     (seen_late_next[0]),
    .early    (seen_late_next[1]),
    .selected (seen_late_selected)
  );

  yqs_decision_select #(.WIDTH($bits(done))) u_done_select (
    .decision (early_active),
    .late     (done_next[0]),
    .early    (done_next[1]),
    .selected (done_selected)
  );

  // clock gate
  // The registers move only on a start or a step of an unfinished count, so the clock stops once
  // the count is done and in tracking. It also runs in reset, because a simulator applies the
  // reset only on an edge.
  logic measure_clk;

  yqs_clock_gate u_clock_gate (.clk(clk), .enable(active || !rst_n),
                               .gated_clk(measure_clk));

  always_ff @(posedge measure_clk or negedge rst_n)
    if (!rst_n) begin
      phase   <= PHASE_COUNT;
      total   <= '0;
      low     <= '0;
      high    <= '0;
      trial   <= '0;
      updates <= '0;
      sum     <= '0;
      clamped <= 1'b0;
      seen_early <= 1'b0;
      seen_late  <= 1'b0;
      done    <= 1'b0;
    end else begin
      phase   <= phase_t'(phase_selected);
      total   <= total_selected;
      low     <= low_selected;
      high    <= high_selected;
      trial   <= trial_selected;
      updates <= updates_selected;
      sum     <= sum_selected;
      clamped <= clamped_selected;
      seen_early <= seen_early_selected;
      seen_late  <= seen_late_selected;
      done    <= done_selected;
    end

  assign mean      = sum[11:2];
  assign one_sided = done && !clamped && !(seen_early && seen_late);

endmodule

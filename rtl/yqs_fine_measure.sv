// Total fine count F: count up from an early count, split the last stride, then the mean of 16
// tracking updates with k = 1
module yqs_fine_measure (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       step,
  input  logic       early,
  input  logic [7:0] from,       // a count known to read early
  output logic [7:0] total_next,
  output logic [9:0] mean,       // two fractional bits
  output logic       clamped,
  output logic       done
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

  phase_t      phase, phase_next;
  logic [7:0]  total;
  logic [7:0]  low, low_next;        // highest count read early
  logic [7:0]  high, high_next;      // lowest count read late
  logic [7:0]  trial, trial_next;    // bit under test above low
  logic [3:0]  updates, updates_next;
  logic [11:0] sum, sum_next;
  logic        clamped_next;
  logic        done_next;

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

  // total_next feeds the sequencer's next-state logic and is written once per pass. Written twice,
  // Icarus wakes the two blocks on each other's intermediate values and never leaves the time step.
  always_comb begin
    logic [7:0] total_value;
    logic [7:0] bit_next;
    total_value  = total;
    phase_next   = phase;
    low_next     = low;
    high_next    = high;
    trial_next   = trial;
    updates_next = updates;
    sum_next     = sum;
    clamped_next = clamped;
    done_next    = done;
    bit_next     = 8'd0;

    if (start) begin
      // the start count reads early, so the first stride goes out at once
      low_next     = from;
      high_next    = TOTAL_TOP;
      trial_next   = 8'd0;
      updates_next = '0;
      sum_next     = '0;
      clamped_next = 1'b0;
      done_next    = 1'b0;
      if (from >= TOTAL_TOP) begin
        phase_next  = PHASE_TRACK;
        total_value = TOTAL_TOP;
      end else begin
        phase_next  = PHASE_COUNT;
        total_value = (TOTAL_TOP - from < STRIDE) ? TOTAL_TOP : from + STRIDE;
      end
    end else if (step && !done)
      case (phase)
        PHASE_COUNT:
          if (early) begin
            low_next = total;
            if (total == TOTAL_TOP)
              phase_next = PHASE_TRACK;
            else
              total_value = (TOTAL_TOP - total < STRIDE) ? TOTAL_TOP : total + STRIDE;
          end else begin
            high_next = total;
            bit_next  = split(low, total, 8'd8);
            if (bit_next == 8'd0) begin
              phase_next  = PHASE_TRACK;
              total_value = low;
            end else begin
              phase_next  = PHASE_SPLIT;
              trial_next  = bit_next;
              total_value = low + bit_next;
            end
          end

        PHASE_SPLIT: begin
          if (early)
            low_next = total;
          else
            high_next = total;
          bit_next = split(low_next, high_next, trial);
          if (bit_next == 8'd0) begin
            phase_next  = PHASE_TRACK;
            total_value = low_next;
          end else begin
            trial_next  = bit_next;
            total_value = low_next + bit_next;
          end
        end

        default: begin
          if (early && total != TOTAL_TOP)
            total_value = total + 8'd1;
          else if (!early && total != 8'd0)
            total_value = total - 8'd1;
          else
            clamped_next = 1'b1;
          sum_next     = sum + 12'(total_value);
          updates_next = updates + 4'd1;
          done_next    = updates == 4'd15;
        end
      endcase
    total_next = total_value;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase   <= PHASE_COUNT;
      total   <= '0;
      low     <= '0;
      high    <= '0;
      trial   <= '0;
      updates <= '0;
      sum     <= '0;
      clamped <= 1'b0;
      done    <= 1'b0;
    end else begin
      phase   <= phase_next;
      total   <= total_next;
      low     <= low_next;
      high    <= high_next;
      trial   <= trial_next;
      updates <= updates_next;
      sum     <= sum_next;
      clamped <= clamped_next;
      done    <= done_next;
    end

  assign mean = sum[11:2];

endmodule

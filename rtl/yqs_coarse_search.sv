// Coarse search upward from the lowest delay, one segment's code at a time.
// We step segment 0, 1, 2, 3, then 0 again, so the line moves by one segment's coarse step, well
// inside the detector's late window (T to 3T/2, less four times a segment's fall-minus-rise). The
// first late decision after a shared code has read early is the crossing of one period, so lock at
// two periods is never reached, and every segment goes back to that shared code. The offset
// calibration still moves the 0 degree tap while we climb, so once it has finished we confirm the
// shared code at the final offset and step down while it reads late. A restart first walks the
// held codes down to the bottom, one step a segment an update.
module yqs_coarse_search (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            start,
  input  logic            restart,
  input  logic            step,
  input  logic            early,
  input  logic            offset_ready,
  input  logic [3:0][2:0] coarse,
  output logic [3:0][2:0] coarse_next,
  output logic            found,
  output logic            ran_off
);

  localparam logic [2:0] COARSE_TOP = 3'd7;

  typedef enum logic [2:0] {
    PHASE_IDLE    = 3'd0,
    PHASE_DESCEND = 3'd1,
    PHASE_FIRST   = 3'd2,
    PHASE_RISE    = 3'd3,
    PHASE_CONFIRM = 3'd4,
    PHASE_FOUND   = 3'd5,
    PHASE_RAN_OFF = 3'd6
  } phase_t;

  phase_t     phase, phase_next;
  logic [1:0] pointer, pointer_next;         // segment to step next
  logic [2:0] base, base_next;               // last shared code that read early
  logic       seen_early, seen_early_next;

  logic shared;
  logic at_base;
  logic at_bottom;
  logic at_top;

  // the codes climb segment 0 first, so all four are at the top once segment 0 is and it is next
  assign shared    = coarse[0] == coarse[1] && coarse[1] == coarse[2] && coarse[2] == coarse[3];
  assign at_base   = shared && coarse[0] == base;
  assign at_bottom = shared && coarse[0] == 3'd0;
  assign at_top    = pointer == 2'd0 && coarse[0] == COARSE_TOP;

  // The decision at each step is about the codes put out at the step before, which are the present
  // codes. coarse_next is written once per pass, as in the fine count.
  always_comb begin
    logic [3:0][2:0] coarse_value;
    phase_next      = phase;
    pointer_next    = pointer;
    base_next       = base;
    seen_early_next = seen_early;
    coarse_value    = coarse;

    if (start || restart) begin
      if (start)
        phase_next = PHASE_FIRST;
      else
        phase_next = PHASE_DESCEND;
      pointer_next    = 2'd0;
      base_next       = 3'd0;
      seen_early_next = 1'b0;
    end else if (step)
      case (phase)
        PHASE_DESCEND:
          if (at_bottom)
            phase_next = PHASE_FIRST;
          else
            for (int s = 0; s < 4; s++)
              if (coarse[s] != 3'd0)
                coarse_value[s] = coarse[s] - 3'd1;

        // the first decision after a start shows codes from before it
        PHASE_FIRST:
          phase_next = PHASE_RISE;

        PHASE_RISE:
          if (seen_early && !early) begin
            phase_next = PHASE_CONFIRM;
            for (int s = 0; s < 4; s++)
              if (coarse[s] > base)
                coarse_value[s] = coarse[s] - 3'd1;
              else if (coarse[s] < base)
                coarse_value[s] = coarse[s] + 3'd1;
          end else begin
            if (early && shared) begin
              base_next       = coarse[0];
              seen_early_next = 1'b1;
            end
            if (at_top) begin
              phase_next = PHASE_RAN_OFF;
            end else begin
              for (int s = 0; s < 4; s++)
                if (2'(s) == pointer)
                  coarse_value[s] = coarse[s] + 3'd1;
              pointer_next = pointer + 2'd1;
            end
          end

        PHASE_CONFIRM:
          if (!at_base) begin
            for (int s = 0; s < 4; s++)
              if (coarse[s] > base)
                coarse_value[s] = coarse[s] - 3'd1;
              else if (coarse[s] < base)
                coarse_value[s] = coarse[s] + 3'd1;
          end else if (offset_ready) begin
            if (early || base == 3'd0) begin
              phase_next = PHASE_FOUND;
            end else begin
              base_next    = base - 3'd1;
              coarse_value = {4{base - 3'd1}};
            end
          end

        default: ;
      endcase
    coarse_next = coarse_value;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase      <= PHASE_IDLE;
      pointer    <= 2'd0;
      base       <= 3'd0;
      seen_early <= 1'b0;
    end else begin
      phase      <= phase_next;
      pointer    <= pointer_next;
      base       <= base_next;
      seen_early <= seen_early_next;
    end

  assign found   = phase == PHASE_FOUND;
  assign ran_off = phase == PHASE_RAN_OFF;

endmodule

// Shared coarse search upward from the lowest delay.
// We step the coarse code up by one per decision until an early decision has been followed by a
// late one. That first early-to-late change is the crossing of one period, so lock at two periods
// is never reached, and we step back to the last early code. The offset calibration still moves
// the 0 degree tap while we climb, so once it has finished we confirm the early decision at the
// final offset and step down again while it reads late.
module yqs_coarse_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       step,
  input  logic       early,
  input  logic       offset_ready,
  output logic [3:0] coarse_next,
  output logic       found,
  output logic       ran_off
);

  localparam logic [3:0] COARSE_TOP = 4'd11;

  typedef enum logic [2:0] {
    PHASE_IDLE    = 3'd0,
    PHASE_FIRST   = 3'd1,
    PHASE_RISE    = 3'd2,
    PHASE_CONFIRM = 3'd3,
    PHASE_FOUND   = 3'd4,
    PHASE_RAN_OFF = 3'd5
  } phase_t;

  phase_t     phase, phase_next;
  logic [3:0] coarse;
  logic       seen_early, seen_early_next;

  // written once per pass, as in the fine count, because the sequencer reads coarse_next
  always_comb begin
    logic [3:0] coarse_value;
    phase_next      = phase;
    coarse_value    = coarse;
    seen_early_next = seen_early;

    if (start) begin
      phase_next      = PHASE_FIRST;
      coarse_value    = '0;
      seen_early_next = 1'b0;
    end else if (step)
      case (phase)
        // first decision after the start is ignored
        PHASE_FIRST:
          phase_next = PHASE_RISE;

        PHASE_RISE:
          if (seen_early && !early) begin
            coarse_value = coarse - 4'd1;
            phase_next   = PHASE_CONFIRM;
          end else if (coarse == COARSE_TOP) begin
            phase_next = PHASE_RAN_OFF;
          end else begin
            coarse_value    = coarse + 4'd1;
            seen_early_next = seen_early | early;
          end

        PHASE_CONFIRM:
          if (offset_ready) begin
            if (early || coarse == 4'd0)
              phase_next = PHASE_FOUND;
            else
              coarse_value = coarse - 4'd1;
          end

        default: ;
      endcase
    coarse_next = coarse_value;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase      <= PHASE_IDLE;
      coarse     <= '0;
      seen_early <= 1'b0;
    end else begin
      phase      <= phase_next;
      coarse     <= coarse_next;
      seen_early <= seen_early_next;
    end

  assign found   = phase == PHASE_FOUND;
  assign ran_off = phase == PHASE_RAN_OFF;

endmodule

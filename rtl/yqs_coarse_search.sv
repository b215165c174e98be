// Coarse search upward from the lowest delay, one segment's code at a time.
// We step segment 0, 1, 2, 3, then 0 again, so the line moves by one segment's coarse step, well
// inside the detector's late window (T to 3T/2, less four times a segment's fall-minus-rise). The
// first late decision after a shared code has read early is the crossing of one period, so lock at
// two periods is never reached, and every segment goes back to that shared code. The offset
// calibration still moves the 0 degree tap while we climb, so once it has finished we confirm the
// shared code at the final offset and step down while it reads late. A restart first walks the
// held codes down to the bottom, one step a segment an update. Where REF_PS is short enough that the
// line's lowest delay cannot lie under half a period, the first decision at the bottom must read
// early: a late one means the lowest delay is already past one period, where the climb would end a
// period late, so the search stops there and reports the reference out of the line's range.
module yqs_coarse_search (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 start,
  input  logic [1:0]           restart,       // by decision, late then early
  input  logic                 step,
  input  logic                 early,
  input  logic                 offset_ready,
  input  logic                 ref_short,
  input  logic [3:0][2:0]      coarse,
  output logic [1:0][3:0][2:0] coarse_next,   // by decision, late then early
  output logic                 found,
  output logic                 ran_off,
  output logic                 out_range
);

  localparam logic [2:0] COARSE_TOP = 3'd7;

  typedef enum logic [2:0] {
    PHASE_IDLE    = 3'd0,
    PHASE_DESCEND = 3'd1,
    PHASE_FIRST   = 3'd2,
    PHASE_RISE    = 3'd3,
    PHASE_CONFIRM = 3'd4,
    PHASE_FOUND   = 3'd5,
    PHASE_RAN_OFF = 3'd6,
    PHASE_LATE    = 3'd7
  } phase_t;

  phase_t          phase;
  logic [1:0]      pointer;                  // segment to step next
  logic [2:0]      base;                     // last shared code that read early
  logic            seen_early;

  // next values by decision, late then early
  phase_t          phase_next [2];
  logic [1:0][1:0] pointer_next;
  logic [1:0][2:0] base_next;
  logic [1:0]      seen_early_next;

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
  // codes. Both outcomes are worked out from the registers, and the decision picks one at the
  // flops. coarse_next is written once per pass, as in the fine count.
  always_comb
    for (int d = 0; d < 2; d++) begin
      logic            reads_early;
      phase_t          phase_value;
      logic [1:0]      pointer_value;
      logic [2:0]      base_value;
      logic            seen_early_value;
      logic [3:0][2:0] coarse_value;
      reads_early      = d == 1;
      phase_value      = phase;
      pointer_value    = pointer;
      base_value       = base;
      seen_early_value = seen_early;
      coarse_value     = coarse;

      if (start || restart[d]) begin
        if (start)
          phase_value = PHASE_FIRST;
        else
          phase_value = PHASE_DESCEND;
        pointer_value    = 2'd0;
        base_value       = 3'd0;
        seen_early_value = 1'b0;
      end else if (step)
        case (phase)
          PHASE_DESCEND:
            if (at_bottom)
              phase_value = PHASE_FIRST;
            else
              for (int s = 0; s < 4; s++)
                if (coarse[s] != 3'd0)
                  coarse_value[s] = coarse[s] - 3'd1;

          // the first decision after a start shows codes from before it
          PHASE_FIRST:
            phase_value = PHASE_RISE;

          PHASE_RISE:
            if (ref_short && !seen_early && at_bottom && !reads_early) begin
              phase_value = PHASE_LATE;
            end else if (seen_early && !reads_early) begin
              phase_value = PHASE_CONFIRM;
              for (int s = 0; s < 4; s++)
                if (coarse[s] > base)
                  coarse_value[s] = coarse[s] - 3'd1;
                else if (coarse[s] < base)
                  coarse_value[s] = coarse[s] + 3'd1;
            end else begin
              if (reads_early && shared) begin
                base_value       = coarse[0];
                seen_early_value = 1'b1;
              end
              if (at_top) begin
                phase_value = PHASE_RAN_OFF;
              end else begin
                for (int s = 0; s < 4; s++)
                  if (2'(s) == pointer)
                    coarse_value[s] = coarse[s] + 3'd1;
                pointer_value = pointer + 2'd1;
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
              if (reads_early || base == 3'd0) begin
                phase_value = PHASE_FOUND;
              end else begin
                base_value   = base - 3'd1;
                coarse_value = {4{base - 3'd1}};
              end
            end

          default: ;
        endcase

      phase_next[d]      = phase_value;
      pointer_next[d]    = pointer_value;
      base_next[d]       = base_value;
      seen_early_next[d] = seen_early_value;
      coarse_next[d]     = coarse_value;
    end

  // decision select, as in the sequencer
  // The decision reaches the selects only while the search moves, so that in tracking it toggles
  // neither them nor their buffer tree; held, both next values are the present ones.
  logic active;
  logic early_active;

  assign active       = start || |restart || step;
  assign early_active = early && active;

  logic [$bits(phase)-1:0] phase_selected;
  logic [$bits(pointer)-1:0] pointer_selected;
  logic [$bits(base)-1:0] base_selected;
  logic [$bits(seen_early)-1:0] seen_early_selected;

  yqs_decision_select #(.WIDTH($bits(phase))) u_phase_select (
    .decision (early_active),
    .late     (phase_next[0]),
    .early    (phase_next[1]),
    .selected (phase_selected)
  );

  yqs_decision_select #(.WIDTH($bits(pointer))) u_pointer_select (
    .decision (early_active),
    .late     (pointer_next[0]),
    .early    (pointer_next[1]),
    .selected (pointer_selected)
  );

  yqs_decision_select #(.WIDTH($bits(base))) u_base_select (
    .decision (early_active),
    .late     (base_next[0]),
    .early    (base_next[1]),
    .selected (base_selected)
  );

  yqs_decision_select #(.WIDTH($bits(seen_early))) u_seen_early_select (
    .decision (early_active),
    .late     (seen_early_next[0]),
    .early    (seen_early_next[1]),
    .selected (seen_early_selected)
  );

  // clock gate
  // The registers move only on a start, a restart or a step of the search, so the clock stops
  // outside the search. It also runs in reset, because a simulator applies the reset only on an
  // edge.
  logic search_clk;

  yqs_clock_gate u_clock_gate (.clk(clk), .enable(active || !rst_n),
                               .gated_clk(search_clk));

  always_ff @(posedge search_clk or negedge rst_n)
    if (!rst_n) begin
      phase      <= PHASE_IDLE;
      pointer    <= 2'd0;
      base       <= 3'd0;
      seen_early <= 1'b0;
    end else begin
      phase      <= phase_t'(phase_selected);
      pointer    <= pointer_selected;
      base       <= base_selected;
      seen_early <= seen_early_selected;
    end

  assign found     = phase == PHASE_FOUND;
  assign ran_off   = phase == PHASE_RAN_OFF;
  assign out_range = phase == PHASE_LATE;

endmodule

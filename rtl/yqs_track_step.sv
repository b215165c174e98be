// One tracking window: k fine counts dealt round-robin, or an exchange alone.
// An up update gives counts to the segments at pointer, pointer+1, ... and a down update takes
// them from pointer-1, pointer-2, ... . Where the counts would leave a segment within k counts of
// a fine end, the window makes that segment's exchange instead (one coarse step for round(r) fine
// counts, which leaves the line delay nearly unchanged) and the counts wait for the next window.
// An exchange's error, the band's step against round(r), then never rides on an update.
module yqs_track_step #(
  parameter bit UP = 1'b1
) (
  input  logic [1:0]      pointer,
  input  logic [3:0]      step_k,
  input  logic [6:0]      exchange_counts,   // round(r)
  input  logic [3:0][2:0] coarse,
  input  logic [3:0][5:0] fine,
  output logic [3:0][2:0] coarse_next,
  output logic [3:0][5:0] fine_next,
  output logic [1:0]      pointer_next,
  output logic            exchange,
  output logic            saturated
);

  localparam logic [2:0] COARSE_TOP = 3'd7;

  logic up;

  assign up = UP;

  // counts and candidate limits by distance from the pointer
  // A segment is a candidate where fine + count + k passes 63 going up, or fine - count falls
  // under k going down. Both limits depend on k alone, so the fine code meets a single compare.
  logic [3:0][2:0] counts;
  logic [3:0][6:0] up_limit;     // 63 - k - count
  logic [3:0][6:0] down_limit;   // k + count

  for (genvar j = 0; j < 4; j++) begin : g_distance
    assign counts[j]     = 3'((5'(step_k) + 5'd3 - 5'(j)) >> 2);
    assign up_limit[j]   = 7'd63 - 7'(step_k) - 7'(counts[j]);
    assign down_limit[j] = 7'(step_k) + 7'(counts[j]);
  end

  // deal and price
  logic signed [7:0] moved [4];   // fine code after the counts
  logic [3:0]        candidate;
  logic [3:0]        at_end;
  logic [3:0]        outside;

  for (genvar s = 0; s < 4; s++) begin : g_segment
    logic [1:0] distance;

    assign distance     = up ? 2'(s) - pointer : pointer - 2'd1 - 2'(s);
    assign moved[s]     = up ? 8'(fine[s]) + 8'(counts[distance]) : 8'(fine[s]) - 8'(counts[distance]);
    assign at_end[s]    = up ? coarse[s] == COARSE_TOP : coarse[s] == 3'd0;
    assign candidate[s] = !at_end[s] && (up ? 7'(fine[s]) > up_limit[distance]
                                            : 7'(fine[s]) < down_limit[distance]);
    assign outside[s]   = moved[s] > 8'sd63 || moved[s] < 8'sd0;
  end

  // pick the candidate nearest its end
  // Every pair is compared at once. The first of the nearest candidates wins, as in a scan that
  // takes only a strictly nearer one.
  logic [3:0][3:0] nearer;   // segment s nearer its end than segment t
  logic [3:0]      chosen;

  for (genvar s = 0; s < 4; s++) begin : g_choice
    logic [3:0] beaten;   // a candidate that keeps segment s from winning

    for (genvar t = 0; t < 4; t++) begin : g_rival
      assign nearer[s][t] = up ? moved[s] > moved[t] : moved[s] < moved[t];

      if (t < s)
        assign beaten[t] = candidate[t] && !nearer[s][t];
      else if (t > s)
        assign beaten[t] = candidate[t] && nearer[t][s];
      else
        assign beaten[t] = 1'b0;
    end

    assign chosen[s] = candidate[s] && !(|beaten);
  end

  assign exchange  = |candidate;
  assign saturated = !exchange && |(outside & at_end);

  // exchange or counts, then clamp
  // Both codes are clamped before the choice, which then comes last.
  always_comb
    for (int s = 0; s < 4; s++) begin
      logic signed [7:0] swapped;
      logic [5:0]        moved_code;
      logic [5:0]        swapped_code;
      swapped = up ? 8'(fine[s]) - 8'(exchange_counts) : 8'(fine[s]) + 8'(exchange_counts);

      if (moved[s] > 8'sd63)
        moved_code = 6'd63;
      else if (moved[s] < 8'sd0)
        moved_code = 6'd0;
      else
        moved_code = moved[s][5:0];

      if (swapped > 8'sd63)
        swapped_code = 6'd63;
      else if (swapped < 8'sd0)
        swapped_code = 6'd0;
      else
        swapped_code = swapped[5:0];

      if (!exchange)
        fine_next[s] = moved_code;
      else if (chosen[s])
        fine_next[s] = swapped_code;
      else
        fine_next[s] = fine[s];

      if (exchange && chosen[s])
        coarse_next[s] = up ? coarse[s] + 3'd1 : coarse[s] - 3'd1;
      else
        coarse_next[s] = coarse[s];
    end

  always_comb
    if (exchange)
      pointer_next = pointer;
    else
      pointer_next = up ? pointer + step_k[1:0] : pointer - step_k[1:0];

endmodule

// One tracking window: k fine counts dealt round-robin, or an exchange alone.
// An up update gives counts to the segments at pointer, pointer+1, ... and a down update takes
// them from pointer-1, pointer-2, ... . Where the counts would leave a segment within k counts of
// a fine end, the window makes that segment's exchange instead (one coarse step for round(r) fine
// counts, which leaves the line delay nearly unchanged) and the counts wait for the next window.
// An exchange's error, the band's step against round(r), then never rides on an update.
module yqs_track_step (
  input  logic            up,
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

  logic signed [7:0] moved [4];   // fine code after the counts
  logic signed [7:0] room [4];    // counts left to the end in the update's direction
  logic [3:0]        candidate;
  logic [1:0]        chosen;

  // deal and price
  always_comb
    for (int s = 0; s < 4; s++) begin
      logic [1:0] distance;
      logic [2:0] count;
      distance     = up ? 2'(s) - pointer : pointer - 2'd1 - 2'(s);
      count        = 3'((5'(step_k) + 5'd3 - 5'(distance)) >> 2);
      moved[s]     = up ? 8'(fine[s]) + 8'(count) : 8'(fine[s]) - 8'(count);
      room[s]      = up ? 8'sd63 - moved[s] : moved[s];
      candidate[s] = room[s] < $signed({4'd0, step_k})
                     && (up ? coarse[s] != COARSE_TOP : coarse[s] != 3'd0);
    end

  // pick the candidate nearest its end
  // The running choice is kept in block variables and the outputs are written once, as in the
  // fine count, because Icarus wakes readers on intermediate values.
  always_comb begin
    logic              found;
    logic [1:0]        best;
    logic signed [7:0] best_room;
    found     = 1'b0;
    best      = 2'd0;
    best_room = 8'sd0;
    for (int s = 0; s < 4; s++)
      if (candidate[s] && (!found || room[s] < best_room)) begin
        found     = 1'b1;
        best      = 2'(s);
        best_room = room[s];
      end
    exchange = found;
    chosen   = best;
  end

  // exchange or counts, then clamp
  always_comb begin
    logic [3:0] stuck;
    for (int s = 0; s < 4; s++) begin
      logic signed [7:0] code;
      stuck[s]       = 1'b0;
      coarse_next[s] = coarse[s];
      if (!exchange) begin
        code = moved[s];
        if (moved[s] > 8'sd63 || moved[s] < 8'sd0)
          stuck[s] = up ? coarse[s] == COARSE_TOP : coarse[s] == 3'd0;
      end else if (chosen == 2'(s)) begin
        code           = up ? 8'(fine[s]) - 8'(exchange_counts) : 8'(fine[s]) + 8'(exchange_counts);
        coarse_next[s] = up ? coarse[s] + 3'd1 : coarse[s] - 3'd1;
      end else begin
        code = 8'(fine[s]);
      end

      if (code > 8'sd63)
        fine_next[s] = 6'd63;
      else if (code < 8'sd0)
        fine_next[s] = 6'd0;
      else
        fine_next[s] = code[5:0];
    end
    saturated = |stuck;
  end

  always_comb
    if (exchange)
      pointer_next = pointer;
    else
      pointer_next = up ? pointer + step_k[1:0] : pointer - step_k[1:0];

endmodule

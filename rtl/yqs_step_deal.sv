// Deals one update's fine LSBs round-robin over the four segments, in closed form.
// An up update gives steps to the segments at pointer, pointer+1, ... and a down update takes them
// from pointer-1, pointer-2, ... . We cut the update short before a second segment would hand over,
// so at most one coarse code moves per update and the error of r enters the line once at a time.
module yqs_step_deal (
  input  logic            up,
  input  logic [1:0]      pointer,
  input  logic [3:0]      step_k,
  input  logic [3:0][3:0] coarse,
  input  logic [3:0][5:0] fine,
  output logic [3:0][2:0] count,
  output logic [1:0]      pointer_next
);

  localparam logic [3:0] COARSE_TOP = 4'd11;

  logic [3:0][1:0] distance;
  logic [3:0][7:0] crossing;   // index of the step that takes the segment past its end
  logic [3:0]      candidate;
  logic [3:0]      step_taken;

  always_comb
    for (int s = 0; s < 4; s++) begin
      logic [5:0] room;
      logic       can_hand;

      distance[s]  = up ? 2'(s) - pointer : pointer - 2'd1 - 2'(s);
      room         = up ? 6'd63 - fine[s] : fine[s];
      can_hand     = up ? coarse[s] < COARSE_TOP : coarse[s] != 4'd0;
      crossing[s]  = {room, 2'b00} + 8'(distance[s]);
      candidate[s] = can_hand && crossing[s] < 8'(step_k);
    end

  // second handover in this update ends it
  always_comb begin
    step_taken = step_k;
    for (int s = 0; s < 4; s++) begin
      logic [7:0] index;
      index = crossing[s];
      for (int t = 0; t < 4; t++)
        if (s != t && candidate[s] && candidate[t] && crossing[t] < index && index < 8'(step_taken))
          step_taken = index[3:0];
    end
  end

  always_comb
    for (int s = 0; s < 4; s++)
      count[s] = 3'((5'(step_taken) + 5'd3 - 5'(distance[s])) >> 2);

  assign pointer_next = up ? pointer + step_taken[1:0] : pointer - step_taken[1:0];

endmodule

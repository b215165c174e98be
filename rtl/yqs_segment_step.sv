// One segment's code update for one tracking step, with its own hitless handover
module yqs_segment_step (
  input  logic [3:0] coarse,
  input  logic [5:0] fine,
  input  logic [2:0] count,       // fine LSBs landing on this segment
  input  logic       up,
  input  logic [6:0] fine_per_coarse,
  output logic [3:0] coarse_next,
  output logic [5:0] fine_next,
  output logic       saturated
);

  localparam logic [3:0] COARSE_TOP = 4'd11;

  logic signed [8:0] sum;
  logic signed [8:0] handed;

  always_comb begin
    sum         = up ? $signed({3'b0, fine}) + $signed({6'b0, count})
                     : $signed({3'b0, fine}) - $signed({6'b0, count});
    handed      = sum;
    coarse_next = coarse;
    saturated   = 1'b0;

    if (sum > 9'sd63) begin
      if (coarse < COARSE_TOP) begin
        coarse_next = coarse + 4'd1;
        handed      = sum - $signed({2'b0, fine_per_coarse});
      end else begin
        saturated = 1'b1;
      end
    end else if (sum < 9'sd0) begin
      if (coarse != 4'd0) begin
        coarse_next = coarse - 4'd1;
        handed      = sum + $signed({2'b0, fine_per_coarse});
      end else begin
        saturated = 1'b1;
      end
    end

    // clamp, also covers an R register far outside the fine range
    if (handed > 9'sd63)
      fine_next = 6'd63;
    else if (handed < 9'sd0)
      fine_next = 6'd0;
    else
      fine_next = handed[5:0];
  end

endmodule

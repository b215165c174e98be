// Lock flag from balanced decision windows, dropped on one-sided runs and saturation
module yqs_lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       update,
  input  logic       early,
  input  logic       saturated,
  input  logic [3:0] window_sel,   // window of 4*(sel+1) updates
  input  logic [3:0] run_sel,      // loss run of 4*(sel+1) decisions
  output logic       locked,
  output logic       lost
);

  logic [5:0]        window_count;
  logic signed [7:0] balance;
  logic [6:0]        run;
  logic              last_early;

  logic [5:0]        window_last;
  logic [6:0]        run_limit;
  logic signed [7:0] balance_next;
  logic [6:0]        run_next;
  logic              window_done;
  logic              balanced;
  logic              one_sided;

  assign window_last  = {window_sel, 2'b11};
  assign run_limit    = {1'b0, run_sel, 2'b00} + 7'd4;
  assign balance_next = balance + (early ? 8'sd1 : -8'sd1);
  assign window_done  = window_count == window_last;
  assign balanced     = balance_next >= -8'sd2 && balance_next <= 8'sd2;
  assign one_sided    = run_next >= run_limit;

  always_comb begin
    if (run != 7'd0 && early == last_early)
      run_next = (run == 7'd127) ? run : run + 7'd1;
    else
      run_next = 7'd1;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      window_count <= '0;
      balance      <= '0;
      run          <= '0;
      last_early   <= 1'b0;
      locked       <= 1'b0;
      lost         <= 1'b0;
    end else if (clear) begin
      window_count <= '0;
      balance      <= '0;
      run          <= '0;
      last_early   <= 1'b0;
      locked       <= 1'b0;
      lost         <= 1'b0;
    end else begin
      lost <= 1'b0;
      if (update) begin
        run        <= run_next;
        last_early <= early;

        if (window_done) begin
          window_count <= '0;
          balance      <= '0;
        end else begin
          window_count <= window_count + 6'd1;
          balance      <= balance_next;
        end

        if (locked && (one_sided || saturated)) begin
          locked <= 1'b0;
          lost   <= 1'b1;
        end else if (!locked && window_done && balanced && !one_sided && !saturated) begin
          locked <= 1'b1;
        end
      end
    end

endmodule

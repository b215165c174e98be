// Lock flag from windows of balanced updates, dropped on one-sided decision runs.
// We count the window in updates, not decisions. With the decision counter at N = 4 a locked line
// dithers between neighbouring codes and its decisions come in runs of four, but its updates
// alternate, so a window in lock balances to zero, or to two where the line drifts slowly, while a
// settling line gives the whole window. The loss run is counted in decisions and its reset value
// (16) is above 2N, since two updates the same way are normal tracking of drift. A fall only
// lowers the flag, and the next balanced window raises it again. A run of 128 decisions, counted
// whether the flag is up or not, is longer than any drift the loop can follow needs, and long
// enough to cross the narrowest late window, so it flags a line heading for two periods.
module yqs_lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       decide,      // a decision counted in tracking
  input  logic       early,
  input  logic       update,
  input  logic       up,
  input  logic [3:0] window_sel,  // window of 4*(sel+1) updates
  input  logic [3:0] run_sel,     // loss run of 4*(sel+1) decisions
  output logic       locked,
  output logic       lost,
  output logic       runaway      // a one-sided run of RUNAWAY_RUN decisions
);

  localparam logic [7:0] RUNAWAY_RUN = 8'd128;


  logic [5:0]        window_count;
  logic signed [7:0] balance;
  logic              spoiled;      // a one-sided run or saturation in this window
  logic [7:0]        run;
  logic              last_early;

  logic [5:0]        window_last;
  logic [7:0]        run_limit;
  logic signed [7:0] balance_next;
  logic [7:0]        run_next;
  logic              window_done;
  logic              balanced;
  logic              one_sided;
  logic              falls;

  assign window_last  = {window_sel, 2'b11};
  assign run_limit    = {2'b0, run_sel, 2'b00} + 8'd4;
  assign balance_next = balance + (up ? 8'sd1 : -8'sd1);
  assign window_done  = update && window_count == window_last;
  assign balanced     = balance_next >= -8'sd2 && balance_next <= 8'sd2;

  always_comb begin
    if (run != 8'd0 && early == last_early)
      run_next = (run == 8'd255) ? run : run + 8'd1;
    else
      run_next = 8'd1;
  end

  assign one_sided = decide && run_next >= run_limit;
  assign falls     = one_sided;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      window_count <= '0;
      balance      <= '0;
      spoiled      <= 1'b0;
      run          <= '0;
      last_early   <= 1'b0;
      locked       <= 1'b0;
      lost         <= 1'b0;
      runaway      <= 1'b0;
    end else if (clear) begin
      window_count <= '0;
      balance      <= '0;
      spoiled      <= 1'b0;
      run          <= '0;
      last_early   <= 1'b0;
      locked       <= 1'b0;
      lost         <= 1'b0;
      runaway      <= 1'b0;
    end else begin
      lost    <= locked && falls;
      runaway <= decide && run_next >= RUNAWAY_RUN;

      if (decide) begin
        run        <= run_next;
        last_early <= early;
      end

      if (window_done) begin
        window_count <= '0;
        balance      <= '0;
        spoiled      <= 1'b0;
      end else begin
        if (update) begin
          window_count <= window_count + 6'd1;
          balance      <= balance_next;
        end
        if (falls)
          spoiled <= 1'b1;
      end

      if (falls)
        locked <= 1'b0;
      else if (window_done && balanced && !spoiled)
        locked <= 1'b1;
    end

endmodule

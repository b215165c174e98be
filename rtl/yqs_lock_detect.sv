// Lock flag from windows of balanced updates, dropped on one-sided decision runs.
// We count the window in updates, not decisions. With the decision counter at N = 4 a locked line
// dithers between neighbouring codes and its decisions come in runs of four, but its updates
// alternate, so a window in lock balances to zero, or to two where the line drifts slowly, while a
// settling line gives the whole window. The loss run is counted in decisions and its reset value
// (16) is above 2N, since two updates the same way are normal tracking of drift. A fall only
// lowers the flag, and the next balanced window raises it again. A run of 128 decisions, counted
// whether the flag is up or not, is longer than any drift the loop can follow needs, and long
// enough to cross the narrowest late window, so it flags a line heading for two periods. The flag
// rises only while the sequencer's estimate of the line's length agrees with REF_PS.
module yqs_lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       estimate_ok,
  input  logic       decide,      // a decision counted in tracking
  input  logic       early,
  input  logic [1:0] update,      // by decision, late then early
  input  logic [1:0] up,          // by decision, late then early
  input  logic [3:0] window_sel,  // window of 4*(sel+1) updates
  input  logic [3:0] run_sel,     // loss run of 4*(sel+1) decisions
  output logic       locked,
  output logic       settled,     // a balanced window has just ended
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

  // next values by decision, late then early
  logic [1:0][5:0]   window_count_next;
  logic [1:0][7:0]   balance_next;
  logic [1:0]        spoiled_next;
  logic [1:0][7:0]   run_next;
  logic [1:0]        last_early_next;
  logic [1:0]        locked_next;
  logic [1:0]        settled_next;
  logic [1:0]        lost_next;
  logic [1:0]        runaway_next;

  assign window_last = {window_sel, 2'b11};
  assign run_limit   = {2'b0, run_sel, 2'b00} + 8'd4;

  // Both outcomes of the decision are worked out from the registers, clear included, so that the
  // decision is the last select before the flops.
  always_comb
    for (int d = 0; d < 2; d++) begin
      logic              reads_early;
      logic signed [7:0] balance_moved;
      logic [7:0]        run_counted;
      logic              window_done;
      logic              balanced;
      logic              falls;
      reads_early   = d == 1;
      balance_moved = balance + (up[d] ? 8'sd1 : -8'sd1);
      window_done   = update[d] && window_count == window_last;
      balanced      = balance_moved >= -8'sd2 && balance_moved <= 8'sd2;
      if (run != 8'd0 && reads_early == last_early)
        run_counted = (run == 8'd255) ? run : run + 8'd1;
      else
        run_counted = 8'd1;
      falls = decide && run_counted >= run_limit;

      window_count_next[d] = window_count;
      balance_next[d]      = balance;
      spoiled_next[d]      = spoiled;
      run_next[d]          = run;
      last_early_next[d]   = last_early;
      locked_next[d]       = locked;
      settled_next[d]      = window_done && balanced && !spoiled && !falls;
      lost_next[d]         = locked && falls;
      runaway_next[d]      = decide && run_counted >= RUNAWAY_RUN;

      if (decide) begin
        run_next[d]        = run_counted;
        last_early_next[d] = reads_early;
      end

      if (window_done) begin
        window_count_next[d] = '0;
        balance_next[d]      = '0;
        spoiled_next[d]      = 1'b0;
      end else begin
        if (update[d]) begin
          window_count_next[d] = window_count + 6'd1;
          balance_next[d]      = balance_moved;
        end
        if (falls)
          spoiled_next[d] = 1'b1;
      end

      if (falls)
        locked_next[d] = 1'b0;
      else if (window_done && balanced && !spoiled && estimate_ok)
        locked_next[d] = 1'b1;

      if (clear) begin
        window_count_next[d] = '0;
        balance_next[d]      = '0;
        spoiled_next[d]      = 1'b0;
        run_next[d]          = '0;
        last_early_next[d]   = 1'b0;
        locked_next[d]       = 1'b0;
        settled_next[d]      = 1'b0;
        lost_next[d]         = 1'b0;
        runaway_next[d]      = 1'b0;
      end
    end

  // decision select, as in the sequencer
  logic [$bits(window_count)-1:0] window_count_selected;
  logic [$bits(balance)-1:0] balance_selected;
  logic [$bits(spoiled)-1:0] spoiled_selected;
  logic [$bits(run)-1:0] run_selected;
  logic [$bits(last_early)-1:0] last_early_selected;
  logic [$bits(locked)-1:0] locked_selected;
  logic [$bits(settled)-1:0] settled_selected;
  logic [$bits(lost)-1:0] lost_selected;
  logic [$bits(runaway)-1:0] runaway_selected;

  yqs_decision_select #(.WIDTH($bits(window_count))) u_window_count_select (
    .decision (early),
    .late     (window_count_next[0]),
    .early    (window_count_next[1]),
    .selected (window_count_selected)
  );

  yqs_decision_select #(.WIDTH($bits(balance))) u_balance_select (
    .decision (early),
    .late     (balance_next[0]),
    .early    (balance_next[1]),
    .selected (balance_selected)
  );

  yqs_decision_select #(.WIDTH($bits(spoiled))) u_spoiled_select (
    .decision (early),
    .late     (spoiled_next[0]),
    .early    (spoiled_next[1]),
    .selected (spoiled_selected)
  );

  yqs_decision_select #(.WIDTH($bits(run))) u_run_select (
    .decision (early),
    .late     (run_next[0]),
    .early    (run_next[1]),
    .selected (run_selected)
  );

  yqs_decision_select #(.WIDTH($bits(last_early))) u_last_early_select (
    .decision (early),
    .late     (last_early_next[0]),
    .early    (last_early_next[1]),
    .selected (last_early_selected)
  );

  yqs_decision_select #(.WIDTH($bits(locked))) u_locked_select (
    .decision (early),
    .late     (locked_next[0]),
    .early    (locked_next[1]),
    .selected (locked_selected)
  );

  yqs_decision_select #(.WIDTH($bits(settled))) u_settled_select (
    .decision (early),
    .late     (settled_next[0]),
    .early    (settled_next[1]),
    .selected (settled_selected)
  );

  yqs_decision_select #(.WIDTH($bits(lost))) u_lost_select (
    .decision (early),
    .late     (lost_next[0]),
    .early    (lost_next[1]),
    .selected (lost_selected)
  );

  yqs_decision_select #(.WIDTH($bits(runaway))) u_runaway_select (
    .decision (early),
    .late     (runaway_next[0]),
    .early    (runaway_next[1]),
    .selected (runaway_selected)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      window_count <= '0;
      balance      <= '0;
      spoiled      <= 1'b0;
      run          <= '0;
      last_early   <= 1'b0;
      locked       <= 1'b0;
      settled      <= 1'b0;
      lost         <= 1'b0;
      runaway      <= 1'b0;
    end else begin
      window_count <= window_count_selected;
      balance      <= balance_selected;
      spoiled      <= spoiled_selected;
      run          <= run_selected;
      last_early   <= last_early_selected;
      locked       <= locked_selected;
      settled      <= settled_selected;
      lost         <= lost_selected;
      runaway      <= runaway_selected;
    end

endmodule

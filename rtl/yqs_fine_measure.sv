// Total fine count F: successive approximation, then the mean of 16 tracking updates with k = 1
module yqs_fine_measure (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       step,
  input  logic       early,
  output logic [7:0] total_next,
  output logic [9:0] mean,       // two fractional bits
  output logic       clamped,
  output logic       done
);

  localparam logic [7:0] TOTAL_TOP = 8'd252;

  logic [7:0]  total;
  logic [7:0]  trial_bit;   // bit under test, one-hot, zero once the approximation is over
  logic [3:0]  updates;
  logic [11:0] sum;

  logic [7:0]  trial_bit_next;
  logic [3:0]  updates_next;
  logic [11:0] sum_next;
  logic        clamped_next;
  logic        done_next;

  // total_next feeds the sequencer's next-state logic and is written once per pass. Written twice,
  // Icarus wakes the two blocks on each other's intermediate values and never leaves the time step.
  always_comb begin
    logic [7:0] kept;
    logic [7:0] total_value;
    total_value    = total;
    trial_bit_next = trial_bit;
    updates_next   = updates;
    sum_next       = sum;
    clamped_next   = clamped;
    done_next      = done;
    kept           = total;

    if (start) begin
      total_value    = 8'd128;
      trial_bit_next = 8'd128;
      updates_next   = '0;
      sum_next       = '0;
      clamped_next   = 1'b0;
      done_next      = 1'b0;
    end else if (step && !done) begin
      if (trial_bit != '0) begin
        // a trial above 252 is never put out, so its bit simply stays clear
        kept           = early ? total : total & ~trial_bit;
        trial_bit_next = trial_bit >> 1;
        total_value    = ((kept | trial_bit_next) <= TOTAL_TOP) ? kept | trial_bit_next : kept;
      end else begin
        if (early && total != TOTAL_TOP)
          total_value = total + 8'd1;
        else if (!early && total != 8'd0)
          total_value = total - 8'd1;
        else
          clamped_next = 1'b1;
        sum_next     = sum + 12'(total_value);
        updates_next = updates + 4'd1;
        done_next    = updates == 4'd15;
      end
    end
    total_next = total_value;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      total     <= '0;
      trial_bit <= '0;
      updates   <= '0;
      sum       <= '0;
      clamped   <= 1'b0;
      done      <= 1'b0;
    end else begin
      total     <= total_next;
      trial_bit <= trial_bit_next;
      updates   <= updates_next;
      sum       <= sum_next;
      clamped   <= clamped_next;
      done      <= done_next;
    end

  assign mean = sum[11:2];

endmodule

// Detector offset calibration: successive approximation of the offset DAC code on decision0
module yqs_offset_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       step,
  input  logic       early,
  input  logic       load,
  input  logic [4:0] preset,
  output logic [4:0] offset,
  output logic       done,
  output logic       at_end
);

  logic [4:0]      trial_bit;   // bit under test, one-hot
  logic            first;
  logic [1:0][4:0] offset_next; // by decision0, late then early

  // Both trial outcomes come from the registers, so that decision0 arrives at the last select
  // before the flops.
  always_comb
    for (int d = 0; d < 2; d++) begin
      offset_next[d] = offset;
      if (load)
        offset_next[d] = preset;
      else if (start)
        offset_next[d] = '0;
      else if (step && !done) begin
        // the first decision after the start shows codes from before it, so it only sets the MSB
        if (first)
          offset_next[d] = 5'b10000;
        else
          offset_next[d] = (d == 1 ? offset : offset & ~trial_bit) | (trial_bit >> 1);
      end
    end

  // decision select, as in the sequencer
  logic [$bits(offset)-1:0] offset_selected;

  yqs_decision_select #(.WIDTH($bits(offset))) u_offset_select (
    .decision (early),
    .late     (offset_next[0]),
    .early    (offset_next[1]),
    .selected (offset_selected)
  );

  // clock gate
  // The registers move only on a load, a start or a step of an unfinished calibration, so the
  // clock stops once the code is set. It also runs in reset, because a simulator applies the reset
  // only on an edge.
  logic offset_clk;

  yqs_clock_gate u_clock_gate (.clk(clk), .enable(load || start || (step && !done) || !rst_n),
                               .gated_clk(offset_clk));

  always_ff @(posedge offset_clk or negedge rst_n)
    if (!rst_n) begin
      offset    <= '0;
      trial_bit <= '0;
      first     <= 1'b0;
      done      <= 1'b0;
    end else begin
      offset <= offset_selected;
      if (load) begin
        trial_bit <= '0;
        first     <= 1'b0;
        done      <= 1'b1;
      end else if (start) begin
        trial_bit <= '0;
        first     <= 1'b1;
        done      <= 1'b0;
      end else if (step && !done) begin
        if (first) begin
          first     <= 1'b0;
          trial_bit <= 5'b10000;
        end else begin
          trial_bit <= trial_bit >> 1;
          done      <= trial_bit[0];
        end
      end
    end

  assign at_end = done && (offset == 5'd0 || offset == 5'd31);

endmodule

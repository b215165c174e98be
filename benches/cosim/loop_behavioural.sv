// Behavioural line, divider and detector around yqs_cosim, for benches/loop_behavioural.sp.
//
// Deck nodes, MSB first:
//   inputs   [ref tap360 rst_n ref_ok]
//   outputs  [tap90 tap180 tap270 tap360 clk_logic win decision locked preset_ok]
//
// The 360 deg tap leaves through a dac_bridge and comes back through an
// adc_bridge, so the detector compares the two analog crossings, as the
// StrongARM does, and the static phase error holds no bridge delay.

`timescale 1ps/1fs

`ifndef YQS_LINE_TABLE
`define YQS_LINE_TABLE "line_table.hex"
`endif
`ifndef YQS_APERTURE_PS
`define YQS_APERTURE_PS 0
`endif
`ifndef YQS_WIN_DELAY_PS
`define YQS_WIN_DELAY_PS 250
`endif

module yqs_behavioural_segment (
  input  logic        in,
  input  logic        win,
  input  logic        rst_n,
  input  logic [10:0] therm,
  input  logic [5:0]  fine,
  output logic        out
);

  // delay per code in fs, index coarse * 64 + fine
  logic [31:0] table_fs [0:767];
  int coarse_code = 0;
  int fine_code = 0;
  real delay_ps;

  initial begin
    out = 1'b0;
    $readmemh(`YQS_LINE_TABLE, table_fs);
    for (int i = 0; i < 768; i++)
      if ($isunknown(table_fs[i]) || table_fs[i] == 0) begin
        $display("ERROR: line table %s entry %0d missing or zero", `YQS_LINE_TABLE, i);
        $finish;
      end
  end

  // code register, loaded on the segment's own rising edge inside the window
  always @(posedge out or negedge rst_n)
    if (!rst_n) begin
      coarse_code <= 0;
      fine_code <= 0;
    end else if (win) begin
      coarse_code <= $countones(therm);
      fine_code <= fine;
    end

  always_comb delay_ps = table_fs[coarse_code * 64 + fine_code] / 1000.0;

  // transport delay, so that both edges of every cycle pass
  always @(in) out <= #(delay_ps) in;

endmodule

module yqs_loop_behavioural (
  input  logic [3:0] in_bits,
  output logic [8:0] out_bits
);

  logic ref_clk, tap_sense, rst_n, ref_ok;
  assign {ref_clk, tap_sense, rst_n, ref_ok} = in_bits;

  // divider and detector
  // cycle n starts at rising reference edge n; the first edge after the start is cycle 0
  logic [2:0] cycle = 3'd7;
  logic       early = 1'b0;
  logic       decision = 1'b0;
  logic       clk_logic = 1'b0;
  logic       win = 1'b0;

  // The transistor detector flips when the tap crosses at the reference edge
  // plus its measured flip point, so the tap is sampled that much later here
  // (or, for a negative flip point, delayed by as much before sampling).
  localparam real APERTURE_PS = `YQS_APERTURE_PS;
  logic tap_seen = 1'b0;
  always @(tap_sense) tap_seen <= #(APERTURE_PS < 0 ? -APERTURE_PS : 0.0) tap_sense;

  always @(posedge ref_clk) begin
    cycle <= cycle + 3'd1;
    if (APERTURE_PS > 0) #(APERTURE_PS) early = tap_seen;
    else early = tap_seen;
  end

  always @(negedge ref_clk) begin
    if (cycle == 3'd0) clk_logic <= 1'b1;
    if (cycle == 3'd4) clk_logic <= 1'b0;
    if (cycle == 3'd4) win <= #(`YQS_WIN_DELAY_PS) 1'b1;
    if (cycle == 3'd6) win <= #(`YQS_WIN_DELAY_PS) 1'b0;
    if (cycle == 3'd7) decision <= early;
  end

  // logic
  logic [21:0] coarse_01, coarse_23;
  logic [23:0] fine_all;
  logic [2:0]  status;

  yqs_cosim logic_side (
    .in_bits({clk_logic, rst_n, decision, ref_ok}),
    .coarse_01(coarse_01),
    .coarse_23(coarse_23),
    .fine_all(fine_all),
    .status(status)
  );

  // line
  logic [4:0] chain;
  logic [3:0][10:0] therm;
  logic [3:0][5:0]  fine;
  assign therm = {coarse_01, coarse_23};
  assign fine = fine_all;
  assign chain[0] = ref_clk;

  for (genvar s = 0; s < 4; s++) begin : g_segment
    yqs_behavioural_segment segment (
      .in(chain[s]),
      .win(win),
      .rst_n(rst_n),
      .therm(therm[3 - s]),
      .fine(fine[3 - s]),
      .out(chain[s + 1])
    );
  end

  assign out_bits = {chain[1], chain[2], chain[3], chain[4], clk_logic, win, decision, status[2], status[0]};

  // update log
  always @(posedge clk_logic)
    $display("update t_ns=%0.3f decision=%0d locked=%0d codes=%0d.%0d %0d.%0d %0d.%0d %0d.%0d",
             $realtime / 1000.0, decision, status[2],
             $countones(therm[3]), fine[3], $countones(therm[2]), fine[2],
             $countones(therm[1]), fine[1], $countones(therm[0]), fine[0]);

endmodule

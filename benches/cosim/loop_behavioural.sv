// Behavioural line, divider and detectors around yqs_cosim, for benches/loop_behavioural.sp.
//
// Deck nodes, MSB first:
//   inputs   [ref rst_n ref_ok]
//   outputs  [ck0 tap90 tap180 tap270 tap360 clk_logic win decision decision0 locked preset_ok]
//
// Every delay comes from the corner's model input file, through the defines and
// the three tables that benches/loop_behavioural.py writes. Both detectors sample
// inside this module, so the bridges' delays reach ck0 and tap360 alike and
// drop out of the measured error.

`timescale 1ps/1fs

`ifndef YQS_SEGMENT_TABLE
`define YQS_SEGMENT_TABLE "segment_table.hex"
`endif
`ifndef YQS_SEGMENT_FALL_TABLE
`define YQS_SEGMENT_FALL_TABLE "segment_fall_table.hex"
`endif
`ifndef YQS_OFFSET_TABLE
`define YQS_OFFSET_TABLE "offset_table.hex"
`endif
`ifndef YQS_FLIP_MAIN_PS
`define YQS_FLIP_MAIN_PS 0.0
`endif
`ifndef YQS_FLIP_ZERO_PS
`define YQS_FLIP_ZERO_PS 0.0
`endif
`ifndef YQS_CK0_SKEW_PS
`define YQS_CK0_SKEW_PS 0.0
`endif
`ifndef YQS_WINDOW_DELAY_PS
`define YQS_WINDOW_DELAY_PS 250.0
`endif
`ifndef YQS_LOGIC_DELAY_PS
`define YQS_LOGIC_DELAY_PS 2000.0
`endif
`ifndef YQS_CAL_LOAD_PS
`define YQS_CAL_LOAD_PS 0.0
`endif

module yqs_behavioural_segment #(
  parameter logic [15:0] START_CODE = 16'd0
) (
  input  logic        in,
  input  logic        win,
  input  logic        rst_n,
  input  logic [6:0]  therm,
  input  logic [5:0]  fine,
  output logic        out
);

  localparam int CODES = 8 * 64;

  // rising and falling delay per code in fs, index coarse * 64 + fine
  logic [31:0] rise_fs [0:CODES-1];
  logic [31:0] fall_fs [0:CODES-1];
  // the registers start at the preset codes, as the transistor run's .ic lines set them
  int coarse_code = START_CODE[3:0];
  int fine_code = START_CODE[13:8];
  real rise_ps, fall_ps;

  initial begin
    out = 1'b0;
    $readmemh(`YQS_SEGMENT_TABLE, rise_fs);
    $readmemh(`YQS_SEGMENT_FALL_TABLE, fall_fs);
    for (int i = 0; i < CODES; i++)
      if ($isunknown(rise_fs[i]) || rise_fs[i] == 0 || $isunknown(fall_fs[i]) || fall_fs[i] == 0) begin
        $display("ERROR: segment table entry %0d missing or zero", i);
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

  always_comb rise_ps = rise_fs[coarse_code * 64 + fine_code] / 1000.0;
  always_comb fall_ps = fall_fs[coarse_code * 64 + fine_code] / 1000.0;

  // Transport delay, one for each edge, so that every pulse carries the measured fall
  // minus rise of its segment.
  always @(posedge in) out <= #(rise_ps) 1'b1;
  always @(negedge in) out <= #(fall_ps) 1'b0;

endmodule

// One StrongARM: early when data is already high at the clock edge plus the
// flip point. A positive flip point delays the clock, a negative one the data.
module yqs_behavioural_detector #(
  parameter real FLIP_PS = 0.0
) (
  input  logic clk,
  input  logic data,
  output logic early
);

  logic clk_seen = 1'b0;
  logic data_seen = 1'b0;
  initial early = 1'b0;

  always @(clk) clk_seen <= #(FLIP_PS > 0 ? FLIP_PS : 0.0) clk;
  always @(data) data_seen <= #(FLIP_PS < 0 ? -FLIP_PS : 0.0) data;
  always @(posedge clk_seen) early <= data_seen;

endmodule

module yqs_loop_behavioural (
  input  logic [2:0]  in_bits,
  output logic [10:0] out_bits
);

  localparam real CK0_SKEW_PS = `YQS_CK0_SKEW_PS;
  localparam real WINDOW_DELAY_PS = `YQS_WINDOW_DELAY_PS;
  localparam real LOGIC_DELAY_PS = `YQS_LOGIC_DELAY_PS;
  localparam real CAL_LOAD_PS = `YQS_CAL_LOAD_PS;
  // common delay of both reference branches, so that a negative skew stays causal
  localparam real BRANCH_PS = 100.0 + (CK0_SKEW_PS < 0 ? -CK0_SKEW_PS : 0.0);

  logic ref_clk, rst_n, ref_ok;
  assign {ref_clk, rst_n, ref_ok} = in_bits;

  // offset DAC, in fs a code
  logic [31:0] offset_fs [0:31];
  initial begin
    $readmemh(`YQS_OFFSET_TABLE, offset_fs);
    for (int i = 0; i < 32; i++)
      if ($isunknown(offset_fs[i])) begin
        $display("ERROR: offset table %s entry %0d missing", `YQS_OFFSET_TABLE, i);
        $finish;
      end
  end

  // reference branches; the calibration load delays the detectors' clock only, not the
  // divider's, which has a branch of its own in ref_buf
  logic ckpd = 1'b0;
  logic ckdet = 1'b0;
  logic ck0 = 1'b0;
  logic [4:0] offset_now;
  logic cal_now;
  real ck0_delay_ps, ckdet_delay_ps;
  always_comb ck0_delay_ps = BRANCH_PS + CK0_SKEW_PS + offset_fs[offset_now] / 1000.0;
  always_comb ckdet_delay_ps = BRANCH_PS + (cal_now === 1'b1 ? CAL_LOAD_PS : 0.0);
  always @(ref_clk) ckpd <= #(BRANCH_PS) ref_clk;
  always @(ref_clk) ckdet <= #(ckdet_delay_ps) ref_clk;
  always @(ref_clk) ck0 <= #(ck0_delay_ps) ref_clk;

  // divider, window and hold flops
  // cycle n starts at rising detector-clock edge n; the first edge after the start is cycle 0
  logic [2:0] cycle = 3'd7;
  logic       decision = 1'b0;
  logic       decision0 = 1'b0;
  logic       clk_logic = 1'b0;
  logic       win = 1'b0;
  logic       early, early0;

  always @(posedge ckpd) cycle <= cycle + 3'd1;

  always @(negedge ckpd) begin
    if (cycle == 3'd0) clk_logic <= 1'b1;
    if (cycle == 3'd4) clk_logic <= 1'b0;
    if (cycle == 3'd4) win <= #(WINDOW_DELAY_PS) 1'b1;
    if (cycle == 3'd6) win <= #(WINDOW_DELAY_PS) 1'b0;
    if (cycle == 3'd7) begin
      decision <= early;
      decision0 <= early0;
    end
  end

  // detectors
  logic [4:0] chain;

  yqs_behavioural_detector #(.FLIP_PS(`YQS_FLIP_MAIN_PS)) detector (
    .clk(ckdet), .data(chain[4]), .early(early));

  yqs_behavioural_detector #(.FLIP_PS(`YQS_FLIP_ZERO_PS)) detector0 (
    .clk(ckdet), .data(ck0), .early(early0));

  // logic
  logic [13:0] coarse_01, coarse_23;
  logic [23:0] fine_all;
  logic [4:0]  offset_code;
  logic [3:0]  status;

  yqs_cosim logic_side (
    .in_bits({clk_logic, rst_n, decision, decision0, ref_ok}),
    .coarse_01(coarse_01),
    .coarse_23(coarse_23),
    .fine_all(fine_all),
    .offset_code(offset_code),
    .status(status)
  );

  // logic outputs at the registers, the DAC and the calibration load
  logic [3:0][6:0] therm;
  logic [3:0][5:0] fine;
  assign #(LOGIC_DELAY_PS) therm = {coarse_01, coarse_23};
  assign #(LOGIC_DELAY_PS) fine = fine_all;
  assign #(LOGIC_DELAY_PS) offset_now = offset_code;
  assign #(LOGIC_DELAY_PS) cal_now = status[3];

  // line
  assign chain[0] = ck0;

  for (genvar s = 0; s < 4; s++) begin : g_segment
    yqs_behavioural_segment #(
      .START_CODE(s == 0 ? `YQS_CODE0 : s == 1 ? `YQS_CODE1 : s == 2 ? `YQS_CODE2 : `YQS_CODE3)
    ) segment (
      .in(chain[s]),
      .win(win),
      .rst_n(rst_n),
      .therm(therm[3 - s]),
      .fine(fine[3 - s]),
      .out(chain[s + 1])
    );
  end

  assign out_bits = {ck0, chain[1], chain[2], chain[3], chain[4], clk_logic, win, decision, decision0,
                     status[2], status[0]};

  // update log
  always @(posedge clk_logic)
    $display("update t_ns=%0.3f decision=%0d locked=%0d offset=%0d codes=%0d.%0d %0d.%0d %0d.%0d %0d.%0d",
             $realtime / 1000.0, decision, status[2], offset_now,
             $countones(therm[3]), fine[3], $countones(therm[2]), fine[2],
             $countones(therm[1]), fine[1], $countones(therm[0]), fine[0]);

endmodule

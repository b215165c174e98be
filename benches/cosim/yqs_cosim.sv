// yqs_logic as seen from an ngspice d_cosim instance (Icarus, simulation="ivlng").
//
// The Icarus shim carries at most 32 bits in one port and keeps the port order
// declared here. The deck lists the nodes port by port, each port from its MSB
// down (benches/cosim/buffers.py writes these lists):
//
//   inputs   [clk_logic rst_n decision decision0 ref_ok]
//   outputs  [th0_7 .. th0_1  th1_7 .. th1_1]          coarse_01 = {seg 0, seg 1}
//            [th2_7 .. th2_1  th3_7 .. th3_1]          coarse_23 = {seg 2, seg 3}
//            [f0_5 .. f0_0  f1_5 .. f1_0  f2_5 .. f2_0  f3_5 .. f3_0]
//            [o4 .. o0]
//            [cal_en locked preset_done preset_ok]
//
// thS_J is coarse_therm[S][J-1] (segment S, coarse code >= J), fS_B is
// fine[S][B] and oB is offset[B].
//
// Before the reference starts, the wrapper runs its own clock to reset the
// logic and write the preset, then keeps clocking until STATUS reads TRACK.
// It then stops its clock low and hands the logic's clock to clk_logic once
// that is low. The deck keeps the reference still until then.

`timescale 1ps/1fs

`ifndef YQS_CONTROL
`define YQS_CONTROL 16'd197
`endif
`ifndef YQS_REF_PS
`define YQS_REF_PS 16'd2000
`endif
`ifndef YQS_R
`define YQS_R 16'd140
`endif
`ifndef YQS_FINE_STEP
`define YQS_FINE_STEP 16'd512
`endif
`ifndef YQS_K
`define YQS_K 16'd4
`endif
`ifndef YQS_OFFSET
`define YQS_OFFSET 16'd0
`endif
`ifndef YQS_CODE0
`define YQS_CODE0 16'h0000
`endif
`ifndef YQS_CODE1
`define YQS_CODE1 16'h0000
`endif
`ifndef YQS_CODE2
`define YQS_CODE2 16'h0000
`endif
`ifndef YQS_CODE3
`define YQS_CODE3 16'h0000
`endif
`ifndef YQS_PRESET_PERIOD_PS
`define YQS_PRESET_PERIOD_PS 500
`endif

module yqs_cosim (
  input  logic [4:0]  in_bits,
  output logic [13:0] coarse_01,
  output logic [13:0] coarse_23,
  output logic [23:0] fine_all,
  output logic [4:0]  offset_code,
  output logic [3:0]  status
);

  localparam logic [3:0] STATE_TRACK = 4'd4;
  localparam int RAMP_LIMIT = 40;
  localparam int WRITES_MAX = 12;

  logic clk_logic, rst_n, decision, decision0, ref_ok;
  assign {clk_logic, rst_n, decision, decision0, ref_ok} = in_bits;

  // preset sequence
  logic [3:0]  writes_addr [0:WRITES_MAX-1];
  logic [15:0] writes_data [0:WRITES_MAX-1];
  int          writes = 0;

  task automatic add_write(input logic [3:0] addr, input logic [15:0] data);
    writes_addr[writes] = addr;
    writes_data[writes] = data;
    writes++;
  endtask

  initial begin
    add_write(4'd0, `YQS_CONTROL);
    add_write(4'd1, `YQS_REF_PS);
    add_write(4'd3, `YQS_R);
    add_write(4'd4, `YQS_FINE_STEP);
    add_write(4'd5, `YQS_K);
    add_write(4'd11, `YQS_OFFSET);
`ifdef YQS_LOWEST
    add_write(4'd12, `YQS_LOWEST);
`endif
    add_write(4'd6, `YQS_CODE0);
    add_write(4'd7, `YQS_CODE1);
    add_write(4'd8, `YQS_CODE2);
    add_write(4'd9, `YQS_CODE3);
    add_write(4'd10, 16'd1);
  end

  logic        preset_clk = 1'b0;
  logic        preset_rst_n = 1'b0;
  logic        preset_done = 1'b0;
  logic        preset_ok = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;

  // Every step is laid out on the falling edge of the wrapper's clock, so the
  // logic samples settled values on the rising edge.
  task automatic preset_cycle();
    #(`YQS_PRESET_PERIOD_PS / 2) preset_clk = 1'b1;
    #(`YQS_PRESET_PERIOD_PS / 2) preset_clk = 1'b0;
  endtask

  initial begin : preset
    int i;
    #(`YQS_PRESET_PERIOD_PS);
    repeat (2) preset_cycle();
    preset_rst_n = 1'b1;
    repeat (2) preset_cycle();

    for (i = 0; i < writes; i++) begin
      reg_addr = writes_addr[i];
      reg_wdata = writes_data[i];
      reg_we = 1'b1;
      preset_cycle();
    end
    reg_we = 1'b0;
    reg_addr = 4'd2;

    // ramp until STATUS shows TRACK
    for (i = 0; i < RAMP_LIMIT && reg_rdata[3:0] != STATE_TRACK; i++)
      preset_cycle();
    preset_ok = (reg_rdata[3:0] == STATE_TRACK);
    if (!preset_ok)
      $display("ERROR: yqs_cosim preset did not reach TRACK, STATUS = %h", reg_rdata);
    // hand over while clk_logic is low, so the logic sees no false edge
    wait (!clk_logic);
    preset_done = 1'b1;
  end

  // logic under test
  logic clk, logic_rst_n, logic_ref_ok;
  logic [3:0][6:0] coarse_therm;
  logic [3:0][5:0] fine;
  logic [4:0]      offset;
  logic            locked;
  logic            cal_en;

  assign clk = preset_done ? clk_logic : preset_clk;
  assign logic_rst_n = rst_n & preset_rst_n;

  // ref_ok is held high while the reference is still kept still for the preset.
  assign logic_ref_ok = ref_ok | ~preset_done;

  yqs_logic logic_core (
    .clk(clk),
    .rst_n(logic_rst_n),
    .decision(decision),
    .decision0(decision0),
    .ref_ok(logic_ref_ok),
    .reg_addr(reg_addr),
    .reg_wdata(reg_wdata),
    .reg_we(reg_we),
    .reg_rdata(reg_rdata),
    .coarse_therm(coarse_therm),
    .fine(fine),
    .offset(offset),
    .locked(locked),
    .cal_en(cal_en)
  );

  // output vectors
  assign coarse_01 = {coarse_therm[0], coarse_therm[1]};
  assign coarse_23 = {coarse_therm[2], coarse_therm[3]};
  assign fine_all = {fine[0], fine[1], fine[2], fine[3]};
  assign offset_code = offset;
  assign status = {cal_en, locked, preset_done, preset_ok};

endmodule

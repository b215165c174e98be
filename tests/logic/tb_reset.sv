`timescale 1ns / 1ps
// Reset test of yqs_logic: no output may be X or Z once rst_n is low
module tb_reset;

  logic             clk = 1'b0;
  logic             rst_n = 1'b1;
  logic             decision = 1'b1;
  logic             decision0 = 1'b1;
  logic             ref_ok = 1'b1;
  logic [3:0]       reg_addr = 4'd0;
  logic [15:0]      reg_wdata = 16'h5a5a;
  logic             reg_we = 1'b0;
  logic [15:0]      reg_rdata;
  logic [3:0][6:0]  coarse_therm;
  logic [3:0][5:0]  fine;
  logic [4:0]       offset;
  logic             locked;
  logic             cal_en;

  yqs_logic dut (.*);

  always #8 clk = ~clk;

  int unknown = 0;

  function automatic int unknown_bits(logic [63:0] value, int width);
    int count = 0;
    for (int i = 0; i < width; i++)
      if ($isunknown(value[i])) count++;
    return count;
  endfunction

  // every address, since reg_rdata is a mux on reg_addr
  task automatic count_unknown(string when);
    int found = 0;
    for (int address = 0; address < 16; address++) begin
      reg_addr = 4'(address);
      #0.1 found += unknown_bits(64'(reg_rdata), 16);
    end
    found += unknown_bits(64'(coarse_therm), 28);
    found += unknown_bits(64'(fine), 24);
    found += unknown_bits(64'(offset), 5);
    found += unknown_bits(64'(locked), 1);
    found += unknown_bits(64'(cal_en), 1);
    $display("%s: %0d unknown output bits", when, found);
    unknown += found;
  endtask

  initial begin
    // the flops power up unknown, so the count must see them before reset
    #10 count_unknown("before reset");
    if (unknown == 0) $fatal(1, "no unknown bits before reset, the count is broken");
    unknown = 0;
    #10 rst_n = 1'b0;
    #1 count_unknown("rst_n asserted");
    @(posedge clk);
    #1 count_unknown("one clock later");
    $display("reset_unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule

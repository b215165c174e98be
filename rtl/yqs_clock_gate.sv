// Integrated clock gate, the kit's latch-and-AND cell in synthesis
module yqs_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 u_gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
`else
  // enable is latched while clk is low, so a change during the high phase cannot cut a pulse
  logic enable_latched;

  always_latch
    if (!clk)
      enable_latched = enable;

  assign gated_clk = clk & enable_latched;
`endif

endmodule

// Kit cells as the equivalence proof reads them
// sat clocks every flop at every step, so the clock gate passes the clock straight through. Its
// enable stays a named wire on both sides, where the proof compares it with the other signals.
module sky130_fd_sc_hd__dlclkp_1 (
  input  logic CLK,
  input  logic GATE,
  output logic GCLK
);
  assign GCLK = CLK;
endmodule

// the Liberty function of the mux cell
module sky130_fd_sc_hd__mux2_1 (
  input  logic A0,
  input  logic A1,
  input  logic S,
  output logic X
);
  assign X = A0 & !S | A1 & S;
endmodule

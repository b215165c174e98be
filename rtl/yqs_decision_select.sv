// Decision select in front of the flops, the kit's mux cell in synthesis
// Synthesis would otherwise put the decision under the next-state logic or fold the select into
// a clock enable, and the decision leaves too little of the period for either.
module yqs_decision_select #(
  parameter int WIDTH = 1
) (
  input  logic             decision,
  input  logic [WIDTH-1:0] late,
  input  logic [WIDTH-1:0] early,
  output logic [WIDTH-1:0] selected
);

`ifdef SYNTHESIS
  for (genvar i = 0; i < WIDTH; i++) begin : g_bit
    sky130_fd_sc_hd__mux2_1 u_mux (.A0(late[i]), .A1(early[i]), .S(decision), .X(selected[i]));
  end
`else
  assign selected = decision ? early : late;
`endif

endmodule

// cell view of rtl/zoom_clock_gate.sv
module zoom_clock_gate (
    input  clk16,
    input  rst_n,
    input  enable,
    output gated
);

  wire gate_clock;

  sg13g2_nor2b_1 invert (.A(clk16), .B_N(rst_n), .Y(gate_clock));
  sg13g2_lgcp_1 gate (.CLK(gate_clock), .GATE(enable), .GCLK(gated));

endmodule

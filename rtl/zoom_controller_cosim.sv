`timescale 1ns / 1ps

// d_cosim's Icarus shim drops bits above 31 of a port and loops on them, so the
// outputs come out as two vectors of at most 32 bits. The a-device fills each
// vector from its most significant bit: in[6] is the first input node, and
// control[23] and therm[31] lead the output node list.
module zoom_controller_cosim (
    input  logic [6:0]  in,
    output logic [23:0] control,
    output logic [31:0] therm
);

  logic       track_req, integ_req, cmp_clk, q_clk, int_rst, bitstream, valid, ovr;
  logic [4:0] trial, k;
  logic [5:0] level;

  zoom_controller controller (
      .clk16(in[6]), .clk2(in[5]), .rst_n(in[4]), .m(in[3:2]), .cmp(in[1]), .qbit(in[0]),
      .track_req, .integ_req, .cmp_clk, .q_clk, .int_rst, .trial, .therm, .level,
      .bitstream, .k, .valid, .ovr);

  assign control = {track_req, integ_req, cmp_clk, q_clk, int_rst, trial, level, bitstream, k,
                    valid, ovr};

endmodule

`timescale 1ns / 1ps

// Passes the low phase of clk16 in the slots whose enable is set. The flow puts the library's
// clock-gating cell here, clocked by a NOR of clk16 and the inverted reset. Reset holds the latch
// open, because with clk16 idle low it would otherwise keep an unknown enable until the first edge.
module zoom_clock_gate (
    input  logic clk16,
    input  logic rst_n,
    input  logic enable,
    output logic gated
);

  logic gate_clock;
  logic enable_latched;

  assign gate_clock = ~clk16 & rst_n;

  always_latch
    if (!gate_clock)
      enable_latched <= enable;

  assign gated = gate_clock & enable_latched;

endmodule

`timescale 1ns/1ps

// Clock gate with an enable latched while the clock is low.
module distal_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gclk
);

`ifdef SYNTHESIS
  OPENROAD_CLKGATE gate (.CK(clk), .E(enable), .GCK(gclk));
`else
  logic enable_latched;

  always_latch
    if (!clk) enable_latched <= enable;

  assign gclk = clk & enable_latched;
`endif

endmodule

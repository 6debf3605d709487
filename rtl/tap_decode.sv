`timescale 1ns/1ps

// Coarse tap code to the group and cell selects of a one-hot tap multiplexer.
module tap_decode (
  input  logic [5:0] code,
  output logic [7:0] hi,   // group, tap = 8 * hi + lo
  output logic [7:0] lo    // cell within the group
);

  assign hi = 8'b1 << code[5:3];
  assign lo = 8'b1 << code[2:0];

endmodule

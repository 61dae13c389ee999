// hv_nor2_1.v  written by char.verilog from hv_cells_typ_3p30V_25C.lib; edit char/, not this file
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module hv_nor2_1 (Y, A, B);
  output Y;
  input  A, B;

  assign Y = ~(A | B);

  specify
    (A => Y) = (0.430, 0.210);
    (B => Y) = (0.437, 0.202);
  endspecify
endmodule

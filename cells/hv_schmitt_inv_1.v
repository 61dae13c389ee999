// hv_schmitt_inv_1.v  written by char.verilog from hv_cells_typ_3p30V_25C.lib; edit char/, not this file
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module hv_schmitt_inv_1 (Y, A);
  output Y;
  input  A;

  assign Y = ~A;

  specify
    (A => Y) = (0.557, 0.384);
  endspecify
endmodule

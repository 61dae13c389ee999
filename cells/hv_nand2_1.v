// ----------------------------------------------------------------------------
// hv_nand2_1.v  functional model of the 3.3 V two-input NAND
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module hv_nand2_1 (Y, A, B);
  output Y;
  input  A, B;

  nand (Y, A, B);
endmodule

// ----------------------------------------------------------------------------
// hv_xor2_1.v  functional model of the 3.3 V two-input XOR
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module hv_xor2_1 (X, A, B);
  output X;
  input  A, B;

  xor (X, A, B);
endmodule

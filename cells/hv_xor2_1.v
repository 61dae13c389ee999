// hv_xor2_1.v  written by char.verilog from hv_cells_typ_3p30V_25C.lib; edit char/, not this file
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module hv_xor2_1 (X, A, B);
  output X;
  input  A, B;

  assign X = A ^ B;

  specify
    (A => X) = (0.631, 0.385);
    (B => X) = (0.616, 0.394);
  endspecify
endmodule

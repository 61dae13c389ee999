// hv_buf_2.v  written by char.verilog from hv_cells_typ_3p30V_25C.lib; edit char/, not this file
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module hv_buf_2 (X, A);
  output X;
  input  A;

  assign X = A;

  specify
    (A => X) = (0.223, 0.243);
  endspecify
endmodule

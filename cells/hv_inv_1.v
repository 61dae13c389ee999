// ----------------------------------------------------------------------------
// hv_inv_1.v  functional model of the 3.3 V inverter
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module hv_inv_1 (Y, A);
  output Y;
  input  A;

  not (Y, A);
endmodule

// ----------------------------------------------------------------------------
// hv_tiehi.v  functional model of the 3.3 V tie to logic one
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module hv_tiehi (L_HI);
  output L_HI;

  buf (L_HI, 1'b1);
endmodule

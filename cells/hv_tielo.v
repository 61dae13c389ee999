// ----------------------------------------------------------------------------
// hv_tielo.v  functional model of the 3.3 V tie to logic zero
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module hv_tielo (L_LO);
  output L_LO;

  buf (L_LO, 1'b0);
endmodule

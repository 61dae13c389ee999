// hv_tielo.v  written by char.verilog from hv_cells_typ_3p30V_25C.lib; edit char/, not this file
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module hv_tielo (L_LO);
  output L_LO;

  assign L_LO = 1'b0;
endmodule

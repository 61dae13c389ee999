// hv_tiehi.v  written by char.verilog from hv_cells_typ_3p30V_25C.lib; edit char/, not this file
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module hv_tiehi (L_HI);
  output L_HI;

  assign L_HI = 1'b1;
endmodule

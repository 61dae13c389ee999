// hv_fill_2.v  written by char.verilog from hv_cells_typ_3p30V_25C.lib; edit char/, not this file
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module hv_fill_2 ();

endmodule

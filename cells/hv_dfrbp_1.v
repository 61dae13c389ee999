// hv_dfrbp_1.v  written by char.verilog from hv_cells_typ_3p30V_25C.lib; edit char/, not this file
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module hv_dfrbp_1 (Q, Q_N, CLK, D, RESET_B);
  output Q, Q_N;
  input  CLK, D, RESET_B;

  reg IQ;

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      IQ <= 1'b0;
    else
      IQ <= D;

  assign Q = IQ;
  assign Q_N = ~IQ;

  specify
    (posedge CLK => (Q : D)) = (0.951, 0.563);
    (negedge RESET_B => (Q : 1'b0)) = (0.374);
    (posedge CLK => (Q_N : D)) = (0.764, 0.658);
    (negedge RESET_B => (Q_N : 1'b1)) = (0.651);
    $width(posedge CLK, 0.476);
    $width(negedge CLK, 0.453);
    $setuphold(posedge CLK, posedge D, 0.341, -0.001);
    $setuphold(posedge CLK, negedge D, 0.262, 0.074);
    $recrem(posedge RESET_B, posedge CLK, 0.346, -0.047);
    $width(negedge RESET_B, 0.280);
  endspecify
endmodule

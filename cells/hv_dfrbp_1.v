// ----------------------------------------------------------------------------
// hv_dfrbp_1.v  functional model of the 3.3 V D flip-flop with reset
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
module hv_dfrbp_1 (Q, Q_N, CLK, D, RESET_B);
  output Q, Q_N;
  input  CLK, D, RESET_B;
  reg    state;

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      state <= 1'b0;
    else
      state <= D;

  assign Q   = state;
  assign Q_N = ~state;
endmodule

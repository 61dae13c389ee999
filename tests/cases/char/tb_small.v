// tb_small.v  truth table of tc_nand2, then load and clear of tc_dfrbp
`timescale 1ns/1ps
module tb_small;
  reg  A, B, CLK, D, RESET_B;
  wire Y, Q, Q_N;
  integer k;

  tc_nand2 gate (.Y(Y), .A(A), .B(B));
  tc_dfrbp flop (.Q(Q), .Q_N(Q_N), .CLK(CLK), .D(D), .RESET_B(RESET_B));

  initial begin
    // gate
    for (k = 0; k < 4; k = k + 1) begin
      {A, B} = k;
      #10 $display("nand %b%b %b", A, B, Y);
    end

    // flop out of clear, loads 1 then 0
    CLK = 0; D = 1; RESET_B = 0;
    #10 $display("clear %b%b", Q, Q_N);
    RESET_B = 1;
    #10 CLK = 1;
    #10 $display("load1 %b%b", Q, Q_N);
    CLK = 0; D = 0;
    #10 CLK = 1;
    #10 $display("load0 %b%b", Q, Q_N);

    // clear without a clock edge
    CLK = 0; D = 1;
    #10 CLK = 1;
    #10 $display("load1 %b%b", Q, Q_N);
    RESET_B = 0;
    #10 $display("clear %b%b", Q, Q_N);
    $finish;
  end
endmodule

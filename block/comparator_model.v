// behavioural model of the release 1 comparator, the reference of the block logic check
`timescale 1ns / 1ps

module comparator_model (A, B, EQ, EQ_N, PAR, PAR_N);
  input [7:0] A;
  input [7:0] B;
  output EQ;
  output EQ_N;
  output PAR;
  output PAR_N;
  assign EQ = A == B;
  assign EQ_N = ~EQ;
  assign PAR = ^(A ^ B);
  assign PAR_N = ~PAR;
endmodule

// etchloop_hv__dand2_1, written by etchloop.views from the cell's function
`timescale 1ns / 1ps

module etchloop_hv__dand2_1 (A, A_N, B, B_N, X, X_N, VGND, VNB, VPB, VPWR);
  input A;
  input A_N;
  input B;
  input B_N;
  output X;
  output X_N;
  inout VGND;
  inout VNB;
  inout VPB;
  inout VPWR;
  wire complementary = (A ^ A_N) & (B ^ B_N);
  assign X = complementary ? A&B : 1'bx;
  assign X_N = complementary ? ~(A&B) : 1'bx;
endmodule

// etchloop_hv__dand2_1, written by etchloop.views from the cell's function and the delays of lib/etchloop_hv__tt_025C_3v30.lib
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
  specify
    (A => X) = (0.288262, 0.444417);
    (A_N => X) = (0.288262, 0.444417);
    (B => X) = (0.283585, 0.4974);
    (B_N => X) = (0.283585, 0.4974);
    (A => X_N) = (0.218429, 0.518801);
    (A_N => X_N) = (0.218429, 0.518801);
    (B => X_N) = (0.218088, 0.516133);
    (B_N => X_N) = (0.218088, 0.516133);
  endspecify
endmodule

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
    (A => X) = (0.333193, 0.408659);
    (A_N => X) = (0.333193, 0.408659);
    (B => X) = (0.328234, 0.456436);
    (B_N => X) = (0.328234, 0.456436);
    (A => X_N) = (0.256162, 0.481843);
    (A_N => X_N) = (0.256162, 0.481843);
    (B => X_N) = (0.256121, 0.478463);
    (B_N => X_N) = (0.256121, 0.478463);
  endspecify
endmodule

// etchloop_hv__dxor2_1, written by etchloop.views from the cell's function and the delays of lib/etchloop_hv__tt_025C_3v30.lib
`timescale 1ns / 1ps

module etchloop_hv__dxor2_1 (A, A_N, B, B_N, X, X_N, VGND, VNB, VPB, VPWR);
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
  assign X = complementary ? A^B : 1'bx;
  assign X_N = complementary ? ~(A^B) : 1'bx;
  specify
    (A => X) = (0.365285, 0.643237);
    (A_N => X) = (0.365285, 0.643237);
    (B => X) = (0.323114, 0.48858);
    (B_N => X) = (0.323114, 0.48858);
    (A => X_N) = (0.377859, 0.649081);
    (A_N => X_N) = (0.377859, 0.649081);
    (B => X_N) = (0.331635, 0.499561);
    (B_N => X_N) = (0.331635, 0.499561);
  endspecify
endmodule

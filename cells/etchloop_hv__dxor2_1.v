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
    (A => X) = (0.301001, 0.681774);
    (A_N => X) = (0.301001, 0.681774);
    (B => X) = (0.270069, 0.52097);
    (B_N => X) = (0.270069, 0.52097);
    (A => X_N) = (0.310371, 0.691861);
    (A_N => X_N) = (0.310371, 0.691861);
    (B => X_N) = (0.276768, 0.535718);
    (B_N => X_N) = (0.276768, 0.535718);
  endspecify
endmodule

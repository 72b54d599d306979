// etchloop_hv__inv_1, written by etchloop.views from the cell's function
`timescale 1ns / 1ps

module etchloop_hv__inv_1 (A, Y, VGND, VNB, VPB, VPWR);
  input A;
  output Y;
  inout VGND;
  inout VNB;
  inout VPB;
  inout VPWR;
  assign Y = ~A;
endmodule

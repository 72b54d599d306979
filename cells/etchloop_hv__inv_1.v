// etchloop_hv__inv_1, written by etchloop.views from the cell's function and the delays of lib/etchloop_hv__tt_025C_3v30.lib
`timescale 1ns / 1ps

module etchloop_hv__inv_1 (A, Y, VGND, VNB, VPB, VPWR);
  input A;
  output Y;
  inout VGND;
  inout VNB;
  inout VPB;
  inout VPWR;
  assign Y = ~A;
  specify
    (A => Y) = (0.156274, 0.111089);
  endspecify
endmodule

// etchloop_hv__fill_2, written by etchloop.views from the cell's function
`timescale 1ns / 1ps

module etchloop_hv__fill_2 (VGND, VNB, VPB, VPWR);
  inout VGND;
  inout VNB;
  inout VPB;
  inout VPWR;
endmodule

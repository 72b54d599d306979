// etchloop_hv__tie_1, written by etchloop.views from the cell's function
`timescale 1ns / 1ps

module etchloop_hv__tie_1 (HI, LO, VGND, VNB, VPB, VPWR);
  output HI;
  output LO;
  inout VGND;
  inout VNB;
  inout VPB;
  inout VPWR;
  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule

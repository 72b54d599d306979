* DCVSL DXOR2 cell, as Magic extracts it, capacitances trimmed to two
.subckt etchloop_hv__dxor2_1 A A_N B B_N VGND VNB VPB VPWR X X_N
X0 leg_a_n B_N node_x_n VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.136 pd=1.17 as=0.136 ps=1.17 w=0.85 l=0.5
X1 X node_x VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.32025 pd=2.71 as=0.18008 ps=1.45 w=1.05 l=0.5
X2 node_x node_x_n VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.1281 pd=1.45 as=0.18008 ps=1.45 w=0.42 l=0.5
X3 leg_a A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.136 pd=1.17 as=0.25925 ps=2.31 w=0.85 l=0.5
X4 VPWR node_x_n X_N VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.18008 pd=1.45 as=0.32025 ps=2.71 w=1.05 l=0.5
X5 leg_a_n B node_x VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.25925 pd=2.31 as=0.136 ps=1.17 w=0.85 l=0.5
X6 node_x B_N leg_a VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.136 pd=1.17 as=0.136 ps=1.17 w=0.85 l=0.5
X7 VPWR node_x node_x_n VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.18008 pd=1.45 as=0.1281 ps=1.45 w=0.42 l=0.5
X8 X node_x VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.22875 pd=2.11 as=0.22875 ps=2.11 w=0.75 l=0.5
X9 VGND node_x_n X_N VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.22875 pd=2.11 as=0.22875 ps=2.11 w=0.75 l=0.5
X10 node_x_n B leg_a VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.136 pd=1.17 as=0.25925 ps=2.31 w=0.85 l=0.5
X11 VGND A_N leg_a_n VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.25925 pd=2.31 as=0.136 ps=1.17 w=0.85 l=0.5
Cw0 A B_N 7.495e-17
Cw1 A VGND 4.62e-17
.ends etchloop_hv__dxor2_1

* etchloop_hv__dand2_1 cut short in the middle of a device line
.subckt etchloop_hv__dand2_1 A A_N B B_N VGND VNB VPB VPWR X X_N
Xx_a node_x A stack VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=0.5
Xx_b stack B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=0.5
Xx_n_a node_x_n A_N

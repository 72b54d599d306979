* etchloop_hv__dand2_1, written by etchloop.schematic from the topology and cells/sizes.toml
.subckt etchloop_hv__dand2_1 A A_N B B_N VGND VNB VPB VPWR X X_N
Xx_a node_x A stack VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=0.5
Xx_b stack B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=0.5
Xx_n_a node_x_n A_N VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=0.5
Xx_n_b node_x_n B_N VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=0.5
Xload_x node_x node_x_n VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5
Xload_x_n node_x_n node_x VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5
Xx_down X node_x VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5
Xx_up X node_x VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=0.5
Xx_n_down X_N node_x_n VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.55 l=0.5
Xx_n_up X_N node_x_n VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=0.5
.ends

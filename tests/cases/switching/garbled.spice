* etchloop_hv__dand2_1 whose .subckt line lost its name and ports
.subckt
Xx_a node_x A stack VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=0.5
Xx_b stack B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.85 l=0.5
.ends

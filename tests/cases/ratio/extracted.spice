* etchloop_hv__dand2_1 in the form that signoff extract writes: flat, devices renumbered,
* some drains and sources exchanged, diffusion areas and wiring capacitors. Written for the
* ratio bench's tests from the schematic, not extracted from a layout.
.subckt etchloop_hv__dand2_1 A A_N B B_N VGND VNB VPB VPWR X X_N
X0 VGND B stack VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.24225 pd=2.27 as=0.12325 ps=1.14 w=0.85 l=0.5
X1 stack A node_x VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.12325 pd=1.14 as=0.24225 ps=2.27 w=0.85 l=0.5
X2 node_x_n A_N VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.24225 pd=2.27 as=0.24225 ps=2.27 w=0.85 l=0.5
X3 VGND B_N node_x_n VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.24225 pd=2.27 as=0.24225 ps=2.27 w=0.85 l=0.5
X4 VPWR node_x_n node_x VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.5
X5 node_x_n node_x VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.5
X6 X node_x VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.22875 pd=2.11 as=0.22875 ps=2.11 w=0.75 l=0.5
X7 VPWR node_x X VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.32025 pd=2.71 as=0.32025 ps=2.71 w=1.05 l=0.5
X8 VGND node_x_n X_N VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.22875 pd=2.11 as=0.22875 ps=2.11 w=0.75 l=0.5
X9 X_N node_x_n VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.32025 pd=2.71
+ as=0.32025 ps=2.71 w=1.05 l=0.5
Cw0 A VNB 2.2379e-16
Cw1 A node_x 4.1e-17
Cw2 A_N VNB 2.03e-16
Cw3 B VNB 2.11e-16
Cw4 B stack 3.2e-17
Cw5 B_N VNB 1.98e-16
Cw6 VGND VNB 6.652e-16
Cw7 VNB VPB 1.1342e-15
Cw8 VNB node_x 3.127e-16
Cw9 VNB node_x_n 3.348e-16
Cw10 VNB stack 9.6e-17
Cw11 VPB node_x 1.844e-16
Cw12 VPB node_x_n 1.912e-16
Cw13 VPWR node_x 8.7e-17
Cw14 VPWR node_x_n 9.1e-17
Cw15 X node_x 1.24e-16
Cw16 X_N node_x_n 1.24e-16
Cw17 node_x node_x_n 5.3e-17
.ends etchloop_hv__dand2_1

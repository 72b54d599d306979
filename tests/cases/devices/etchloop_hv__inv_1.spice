* inverter-like cell, as Magic extracts it
.subckt etchloop_hv__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.22875 pd=2.11 as=0.22875 ps=2.11 w=0.75 l=0.5
X1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.32025 pd=2.71 as=0.32025 ps=2.71 w=1.05 l=0.5
Cw0 A VGND 4.6e-17
Cw1 A Y 1.06e-16
.ends etchloop_hv__inv_1

* etchloop_hv__inv_1 without its pull-up, so that Y never leaves VGND
.subckt etchloop_hv__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
Cw0 A Y 1.2408e-16
.ends etchloop_hv__inv_1

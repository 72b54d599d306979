* etchloop_hv__inv_1 whose PMOS names a model that the kit does not have
.subckt etchloop_hv__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X1 Y A VPWR VPB nokit_pfet w=1.05 l=0.5
.ends etchloop_hv__inv_1

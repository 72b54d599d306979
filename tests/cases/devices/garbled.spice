* a netlist cut off in the middle of its first device
.subckt etchloop_hv__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_g5v

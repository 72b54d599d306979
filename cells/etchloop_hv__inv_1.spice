* etchloop_hv__inv_1, written by etchloop.schematic from the topology and cells/sizes.toml
.subckt etchloop_hv__inv_1 A VGND VNB VPB VPWR Y
Xn Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.5
Xp Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.9 l=0.5
.ends

* etchloop_hv__tie_1, written by etchloop.schematic from the topology and cells/sizes.toml
.subckt etchloop_hv__tie_1 VGND VNB VPB VPWR HI LO
Xdrive_lo LO lo_gate VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
Xhold_low hi_gate hi_gate VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
Xhold_high lo_gate lo_gate VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.65 l=0.5
Xdrive_hi_0 HI hi_gate VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.65 l=0.5
Xdrive_hi_1 HI hi_gate VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.65 l=0.5
.ends

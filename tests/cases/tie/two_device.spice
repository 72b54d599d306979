* two-device tie, in which each driver takes its gate from the other output
.subckt etchloop_hv__tie_1 VGND VNB VPB VPWR HI LO
Xdrive_lo LO HI VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=0.5
Xdrive_hi_0 HI LO VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.65 l=0.5
Xdrive_hi_1 HI LO VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.65 l=0.5
.ends

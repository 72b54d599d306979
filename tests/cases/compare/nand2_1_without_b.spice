* sky130_fd_sc_hvl__nand2_1 whose port B is missing
.subckt sky130_fd_sc_hvl__nand2_1 A VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5e+06u l=500000u
X1 VGND A Y VNB sky130_fd_pr__nfet_g5v0d10v5 w=750000u l=500000u
.ends

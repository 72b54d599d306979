* tie-like cell: fingers in shared diffusion, one line a finger, some with
* drain and source the other way round from the schematic
.subckt etchloop_hv__tie_1 VGND VNB VPB VPWR HI LO
X0 HI hi_gate VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.104 pd=0.97 as=0.104 ps=0.97 w=0.65 l=0.5
X1 VPWR lo_gate lo_gate VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.104 pd=0.97 as=0.21125 ps=1.95 w=0.65 l=0.5
X2 VPWR hi_gate HI VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.21125 pd=1.95 as=0.104 ps=0.97 w=0.65 l=0.5
X3 hi_gate hi_gate VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.21125 pd=1.95 as=0.104 ps=0.97 w=0.65 l=0.5
X4 VGND lo_gate LO VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.104 pd=0.97 as=0.21125 ps=1.95 w=0.65 l=0.5
Cw0 HI VPWR 8.0e-17
Cw1 LO VGND 3.7e-17
.ends etchloop_hv__tie_1

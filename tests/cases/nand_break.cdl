* Two NMOS that share no diffusion node: the generator does not draw diffusion breaks yet.
.SUBCKT broken A B VGND VNB VPB VPWR Y Z
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XN2 Z B VPWR VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
XP2 Z B VGND VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
.ENDS

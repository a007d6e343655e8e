* Two inverters whose NMOS differ in width: they cannot share their VGND node (one diffusion width a
* run), so the NMOS row needs a diffusion break while the PMOS row may share VPWR. Different widths
* and lengths in one row, and a break, drawn by the same generator as the library cells.
.SUBCKT swalt_break_mixed A B VGND VNB VPB VPWR Y Z
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XN2 Z B VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
XP2 Z B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.8 l=0.15
.ENDS

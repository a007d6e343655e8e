* func.py damage case: a buffer (two inverters) named swalt_inv_1, so Y = A, not ~A: the logic gate
* (LOGIC_DC, LOGIC_TRAN) must fail (and the swing, measured the wrong way round). Written by us.
.subckt swalt_inv_1 A VGND VNB VPB VPWR Y
XN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
XN2 Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XP2 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
.ends

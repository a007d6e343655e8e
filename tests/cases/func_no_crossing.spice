* func.py damage case: as func_weak_swing.spice with 50 Mohm, so Y(A=0) stays below VLOW/2: no VDD/2
* crossing on any curve (the crossing-count gate) and a short swing. Written by us for the tests.
.subckt swalt_inv_1 A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
RL Y VGND 5e7
.ends

* func.py damage case: as func_weak_swing.spice with 1 Gohm, so Y(A=0) stays below VLOW/2 (~0.12 V at
* tt): no VDD/2 crossing on any curve (the crossing-count gate) and a short swing. Written for the tests.
.subckt swalt_inv_1 A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.25 as=0.25 pd=2.5 ps=2.5
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22 ad=0.3 as=0.3 pd=2.9 ps=2.9
RL Y VGND 1e9
.ends

* func.py damage case: a classical 6T Schmitt trigger named swalt_inv_1. Logic passes at 1.8 V; at
* 350 mV the ramp shows ~60 mV of hysteresis (HYST_MAX). The plain DC up sweep hops onto the down
* branch (TOOL-FACTS), so DC and ramp disagree on the up point too (METHOD_MAX). Written by us.
.subckt swalt_inv_1 A VGND VNB VPB VPWR Y
XP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
XP2 Y A p1 VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
XN2 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* feedback: P3 pulls the PMOS stack's middle node to VGND, N3 the NMOS stack's to VPWR, gated by Y
XP3 VGND Y p1 VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
XN3 VPWR Y n1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends

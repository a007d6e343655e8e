* func.py damage case: a classical 6T Schmitt trigger named swalt_inv_1, stacks of inv_1's unit devices
* (N 1/0.22, P 1.2/0.22), feedback devices m=3 (mult=3 as bench.py writes it). Logic passes at 1.8 V; at
* 350 mV the ramp shows ~94 mV of hysteresis (HYST_MAX). The plain DC up sweep hops onto the down branch
* (TOOL-FACTS), so DC and ramp disagree on the up point too (METHOD_MAX). With feedback m=2 or m=6 the DC
* sweeps hop back and forth (9 and 7 VDD/2 crossings at tt), which the crossing gate catches first, so
* they do not reach the hysteresis gate this case is for. Written for the tests.
.subckt swalt_inv_1 A VGND VNB VPB VPWR Y
XP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22 ad=0.3 as=0.3 pd=2.9 ps=2.9
XP2 Y A p1 VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22 ad=0.3 as=0.3 pd=2.9 ps=2.9
XN2 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.25 as=0.25 pd=2.5 ps=2.5
XN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.25 as=0.25 pd=2.5 ps=2.5
* feedback: P3 pulls the PMOS stack's middle node to VGND, N3 the NMOS stack's to VPWR, gated by Y
XP3 VGND Y p1 VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22 ad=0.3 as=0.3 pd=2.9 ps=2.9 m=3 mult=3
XN3 VPWR Y n1 VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.25 as=0.25 pd=2.5 ps=2.5 m=3 mult=3
.ends

* func.py damage case: a buffer (two inverters) named swalt_inv_1, so Y = A, not ~A: the logic gate
* (LOGIC_DC, LOGIC_TRAN) must fail (and the swing, measured the wrong way round). Each inverter is the
* unit pair of inv_1 (N 1/0.22, P 1.2/0.22; ad/as/pd/ps as bench.py writes them). Written for the tests.
.subckt swalt_inv_1 A VGND VNB VPB VPWR Y
XN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.25 as=0.25 pd=2.5 ps=2.5
XP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22 ad=0.3 as=0.3 pd=2.9 ps=2.9
XN2 Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.25 as=0.25 pd=2.5 ps=2.5
XP2 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22 ad=0.3 as=0.3 pd=2.9 ps=2.9
.ends

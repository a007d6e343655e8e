* SWALT test case (written for the tests): an inverter with nodes that have no DC path, as a layout with dead
* li1 would extract (li_10_20#: capacitors only), plus a node that reaches the cell through a MOS gate
* only (gate_only) and one behind a resistor (a.t1, which has a path).
.subckt swalt_inv_1 A VGND VNB VPB VPWR Y
X0 Y a.t1 VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.348 pd=2.98 as=0.342 ps=2.97 w=1.2 l=0.22
X1 Y a.t1 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.285 ps=2.57 w=1 l=0.22
X2 VGND gate_only VGND VNB sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.285 ps=2.57 w=1 l=0.22
R0 A a.t1 120.5
C0 li_10_20# Y 0.1f
C1 li_10_20# VGND 0.05f
C2 gate_only Y 0.02f
.ends

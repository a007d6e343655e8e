* func.py damage case: inv_1's devices (N 1/0.22, P 1.2/0.22) with Y pulled to VGND by 2 Gohm. At 1.8 V
* the PMOS swamps it (logic passes); at 350 mV the PMOS carries about 0.1 nA and Y(A=0) reaches only
* ~0.22 V at tt: the swing gate (SWING_MIN, 0.315 V) must fail while gain and the single crossing still
* pass (Y(A=0) stays above VLOW/2). Written for the tests.
.subckt swalt_inv_1 A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.25 as=0.25 pd=2.5 ps=2.5
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22 ad=0.3 as=0.3 pd=2.9 ps=2.9
RL Y VGND 2e9
.ends

* func.py damage case: inv_1's devices with Y pulled to VGND by 100 Mohm. At 1.8 V the PMOS swamps it
* (logic passes); at 350 mV the PMOS carries a few nA and Y(A=0) reaches only ~0.25 V: the swing gate
* (SWING_MIN) must fail while gain and the single crossing still pass. Written by us for the tests.
.subckt swalt_inv_1 A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
RL Y VGND 1e8
.ends

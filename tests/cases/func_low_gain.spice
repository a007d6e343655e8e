* func.py damage case: inv_1's devices (N 1/0.22, P 1.2/0.22) with a 2 Mohm / 2 Mohm divider on Y.
* At 1.8 V the FETs swamp it (logic passes: Y(A=0) 1.796 V); at 350 mV the divider holds Y near VLOW/2:
* peak gain < 1 (GAIN_MIN, 0.006 at tt) and a short swing. Written for the tests.
.subckt swalt_inv_1 A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.25 as=0.25 pd=2.5 ps=2.5
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22 ad=0.3 as=0.3 pd=2.9 ps=2.9
RL Y VGND 2e6
RH Y VPWR 2e6
.ends

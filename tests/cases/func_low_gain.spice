* func.py damage case: inv_1's devices with a 2 Mohm / 2 Mohm divider on Y. At 1.8 V the FETs swamp it
* (logic passes); at 350 mV the divider holds Y near VLOW/2: peak gain < 1 (GAIN_MIN) and a short swing.
* Written by us for the tests.
.subckt swalt_inv_1 A VGND VNB VPB VPWR Y
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
RL Y VGND 2e6
RH Y VPWR 2e6
.ends

* SWALT st6: the classical six-transistor inverting Schmitt trigger (Fernandes et al., Fig. 1). A -> Y.
* Schematic written as source (the LVS reference; never derived from layout).
* Stacks: MN1/MN2 (VGND - ZN - Y) and MP1/MP2 (VPWR - ZP - Y), gates on A, one unit device each.
* Feedback: MN3 pulls ZN towards VPWR and MP3 pulls ZP towards VGND, gates on Y, each twice the
* strength of a stack device (m=2 of the unit): of the ratios 1/2, 1, 2 and 3 swept by `make sizing`,
* 2 gives the lowest onset of hysteresis (science/reports/sizing.md).
.SUBCKT swalt_st6 A VGND VNB VPB VPWR Y
XMN1 ZN A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMN2 Y A ZN VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMN3 VPWR Y ZN VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22 m=2
XMP1 ZP A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
XMP2 Y A ZP VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
XMP3 VGND Y ZP VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22 m=2
.ENDS

* SWALT buf_2: non-inverting buffer, schematic written as source (the LVS reference; never derived from layout).
* A unit inverter (inner node AN) drives an output inverter of twice the unit (m=2, drawn as two
* fingers), the same generator and spine as every other cell. Unit devices as swalt_inv_1.
.SUBCKT swalt_buf_2 A VGND VNB VPB VPWR X
XMN1 AN A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMP1 AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
XMN2 X AN VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22 m=2
XMP2 X AN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22 m=2
.ENDS

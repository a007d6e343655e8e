* SWALT nor2_1: two-input NOR, schematic written as source (the LVS reference; never derived from layout).
* The dual of swalt_nand2_1: two parallel NMOS and a series PMOS stack (inner node P1, no contact).
* Unit devices as swalt_inv_1 (L = 0.22 um, N 1.0 um, P 1.2 um).
.SUBCKT swalt_nor2_1 A B VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMP1 P1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
XMP2 Y B P1 VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
.ENDS

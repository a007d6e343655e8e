* SWALT nand2_1: two-input NAND, schematic written as source (the LVS reference; never derived from layout).
* The next logic cell of the library, drawn by the same generator as the Schmitt cells with no cell
* code of its own: a series NMOS stack (inner node N1, no contact) and two parallel PMOS. Unit devices
* as swalt_inv_1 (L = 0.22 um, N 1.0 um, P 1.2 um).
.SUBCKT swalt_nand2_1 A B VGND VNB VPB VPWR Y
XMN1 Y A N1 VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMN2 N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
.ENDS

* Written for the tests: a five-input NAND. Its 10 signal nets are more than a cell drawn whole may have,
* and its devices are one channel-connected group of 5 fingers a row, more than a part may hold: the
* generator must refuse it, naming why, and write nothing.
.SUBCKT swalt_parts_one_group A B C D E VGND VNB VPB VPWR Y
XMN1 Y A N1 VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMN2 N1 B N2 VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMN3 N2 C N3 VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMN4 N3 D N4 VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMN5 N4 E VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
XMP3 Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
XMP4 Y D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
XMP5 Y E VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
.ENDS

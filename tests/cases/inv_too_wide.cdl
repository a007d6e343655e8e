* An inverter whose NMOS cannot fit below the nwell edge of the 4.08 um template: unsatisfiable.
.SUBCKT wide_inv A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
.ENDS

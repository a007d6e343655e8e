* SWALT inv_1: hand-written schematic (the LVS reference; never derived from layout)
* Sizes chosen for 2 contacts on each diffusion node: W >= 0.59 um at the 0.34 um contact pitch.
.SUBCKT swalt_inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
.ENDS
* SWALT tap: well tie to VPWR, substrate tie to VGND. No devices.
.SUBCKT swalt_tap VGND VPWR
.ENDS

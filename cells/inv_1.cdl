* SWALT inv_1: schematic written as source (the LVS reference; never derived from layout)
* The unit inverter of the Schmitt experiment: one unit NMOS and one unit PMOS, L = 0.22 um, sized by
* `make sizing` (science/reports/sizing.md) to put VM at VDD/2 at 60 mV. Each device fits the
* template's diffusion rows with 2 contacts on every diffusion node.
.SUBCKT swalt_inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
.ENDS

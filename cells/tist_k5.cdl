* SWALT tist_k5: three-inverter Schmitt trigger (TI-ST, Fernandes et al., Fig. 2), K = 5, J = 1.
* Schematic written as source (the LVS reference; never derived from layout). Non-inverting: A -> X.
* Inverter 1: A -> Z. Inverter 2: Z -> X. Inverter 3 (feedback): X -> Z. K = S3/S1, J = S2/S1;
* inverter 3 (feedback) is five unit inverters in parallel.
* Every device is the unit NMOS (1/0.22) or unit PMOS (1.2/0.22) of swalt_inv_1;
* ratios come from the multiplicity m, never from width (the binned models change current per um with W).
.SUBCKT swalt_tist_k5 A VGND VNB VPB VPWR X
XMN1 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMP1 Z A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
XMN2 X Z VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMP2 X Z VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
XMN3 Z X VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22 m=5
XMP3 Z X VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22 m=5
.ENDS

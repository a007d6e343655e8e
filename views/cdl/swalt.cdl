* SWALT inv_1: schematic written as source (the LVS reference; never derived from layout)
* The unit inverter of the Schmitt experiment: one unit NMOS and one unit PMOS, L = 0.22 um, sized by
* `make sizing` (science/reports/sizing.md) to put VM at VDD/2 at 60 mV. Each device fits the
* template's diffusion rows with 2 contacts on every diffusion node.
.SUBCKT swalt_inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
.ENDS
* SWALT tap: well tie to VPWR, substrate tie to VGND. No devices.
.SUBCKT swalt_tap VGND VPWR
.ENDS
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
* SWALT tist_k1: three-inverter Schmitt trigger (TI-ST, Fernandes et al., Fig. 2), K = 1, J = 1.
* Schematic written as source (the LVS reference; never derived from layout). Non-inverting: A -> X.
* Inverter 1: A -> Z. Inverter 2: Z -> X. Inverter 3 (feedback): X -> Z. K = S3/S1, J = S2/S1;
* all three inverters are unit inverters.
* Every device is the unit NMOS (1/0.22) or unit PMOS (1.2/0.22) of swalt_inv_1;
* ratios come from the multiplicity m, never from width (the binned models change current per um with W).
.SUBCKT swalt_tist_k1 A VGND VNB VPB VPWR X
XMN1 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMP1 Z A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
XMN2 X Z VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMP2 X Z VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
XMN3 Z X VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMP3 Z X VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
.ENDS
* SWALT tist_k1o5: three-inverter Schmitt trigger (TI-ST, Fernandes et al., Fig. 2), K = 1/5, J = 1.
* Schematic written as source (the LVS reference; never derived from layout). Non-inverting: A -> X.
* Inverter 1: A -> Z. Inverter 2: Z -> X. Inverter 3 (feedback): X -> Z. K = S3/S1, J = S2/S1;
* inverter 1 (input) is five unit inverters in parallel.
* Every device is the unit NMOS (1/0.22) or unit PMOS (1.2/0.22) of swalt_inv_1;
* ratios come from the multiplicity m, never from width (the binned models change current per um with W).
.SUBCKT swalt_tist_k1o5 A VGND VNB VPB VPWR X
XMN1 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22 m=5
XMP1 Z A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22 m=5
XMN2 X Z VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMP2 X Z VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
XMN3 Z X VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMP3 Z X VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
.ENDS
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
* SWALT nor2_1: two-input NOR, schematic written as source (the LVS reference; never derived from layout).
* The dual of swalt_nand2_1: two parallel NMOS and a series PMOS stack (inner node P1, no contact).
* Unit devices as swalt_inv_1 (L = 0.22 um, N 1.0 um, P 1.2 um).
.SUBCKT swalt_nor2_1 A B VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMP1 P1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
XMP2 Y B P1 VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
.ENDS
* SWALT buf_2: non-inverting buffer, schematic written as source (the LVS reference; never derived from layout).
* A unit inverter (inner node AN) drives an output inverter of twice the unit (m=2, drawn as two
* fingers), the same generator and spine as every other cell. Unit devices as swalt_inv_1.
.SUBCKT swalt_buf_2 A VGND VNB VPB VPWR X
XMN1 AN A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMP1 AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
XMN2 X AN VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22 m=2
XMP2 X AN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22 m=2
.ENDS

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
* SWALT ring: a ring oscillator of the library's unit inverters with an enable (use case 2 of the request).
* Schematic written as source (the LVS reference; never derived from layout).
* Stage 0 is a NAND2 (the ring's last node R6, and EN): EN low holds R0 high and every node at a rail, so
* the ring starts from a known state and draws only leakage; EN high closes the loop (tied high from the start,
* the ring also starts: record osc/swalt_ring_enstart). Stages 1..6 are unit
* inverters: 7 inverting stages in all. At 60-70 mV a unit inverter's gain is small and a ring oscillates
* only while its loop gain beats its phase condition (1/cos(pi/N) for N stages), which more stages ease: in a
* design study on the schematics (a session's scratch runs, not a make target) 7 stages kept half the supply
* of swing 5-10 mV lower than 5 stages at ss and ff, for 25 % less frequency at 1.8 V.
* The NAND's two series NMOS are m=2, so that R0 falls as strongly as the inverters' nodes: with single ones
* the ring stopped at 80 mV at ff in that study. An output inverter buffers R6, so a pin's load never loads
* the ring. What the extracted cell does: `make oscillators` (oscillators/report.md).
* Unit devices as swalt_inv_1 (N 1/0.22, P 1.2/0.22).
.SUBCKT swalt_ring EN VGND VNB VPB VPWR Y
XMN0A R0 R6 N0 VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22 m=2
XMN0B N0 EN VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22 m=2
XMP0A R0 R6 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
XMP0B R0 EN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
XMN1 R1 R0 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMP1 R1 R0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
XMN2 R2 R1 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMP2 R2 R1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
XMN3 R3 R2 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMP3 R3 R2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
XMN4 R4 R3 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMP4 R4 R3 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
XMN5 R5 R4 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMP5 R5 R4 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
XMN6 R6 R5 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMP6 R6 R5 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
XMN7 Y R6 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMP7 Y R6 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
.ENDS
* SWALT relosc: the relaxation oscillator of the three-inverter Schmitt trigger paper (Section IV, Fig. 14)
* as one cell: a TI-ST, a two-inverter current source and an on-cell MOS capacitor (use case 2).
* Schematic written as source (the LVS reference; never derived from layout).
* The TI-ST (inverter 1 A->Z, inverter 2 Z->X, feedback inverter 3 X->Z) senses the capacitor node A. Its
* inner node Z is A inverted with the TI-ST's hysteresis; the loop needs one inversion in all, so the
* two-inverter current source (a NAND2 with EN, then an inverter) is driven from Z and drives A.
* Changed from the paper, for reasons measured in a design study on the schematics (a session's scratch runs,
* not a make target; what the extracted cell does: `make oscillators`, oscillators/report.md):
* - Inverter 3 pulls Z only through series devices on A (XMN4, XMP4): at the rail A is heading for, the
*   feedback is cut, so the TI-ST always flips. The plain K=1 TI-ST's window is wider than the supply above
*   a few hundred mV (the paper's own oscillator stopped above 180 mV): it does not oscillate at 1.8 V.
*   XMN4/XMP4 are m=4, so that the feedback still wins near the trip point, where they are half on.
* - The NAND's two series NMOS are m=2, so that B falls as strongly as it rises: with single ones A could
*   not reach the TI-ST's upper threshold below 80 mV.
* EN low holds B high, A low and the TI-ST in one state: the cell starts from a known state and draws only
* leakage; EN high starts the oscillation. With EN tied high from the start the cell also leaves its DC
* equilibrium and oscillates, at 1.8 V and 100 mV at tt (record osc/swalt_relosc_enstart,
* oscillators/report.md): EN is for the standby state and a known first edge, not needed to start. An output inverter on B buffers the pin: Y = Z and EN.
* Capacitor: NMOS gate on A to VGND and PMOS gate on A to VPWR, L = 0.8 um, 8.8 um^2 of gate in all (the N
* and P rows' widest devices, 4 fingers each). L = 1 um made the cell 33 sites, wider than half the span two
* taps may have (2 x latchup.max): two of them could not abut between taps.
.SUBCKT swalt_relosc EN VGND VNB VPB VPWR Y
XMN1 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMP1 Z A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
XMN3 Z X N3 VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMN4 N3 A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22 m=4
XMP3 Z X P3 VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
XMP4 P3 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22 m=4
XMN2 X Z VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMP2 X Z VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
XMN7 A B VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMP7 A B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
XMN8 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22
XMP8 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
XMN5 B Z N5 VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22 m=2
XMN6 N5 EN VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22 m=2
XMP5 B Z VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
XMP6 B EN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22
XMC1 VGND A VGND VNB sky130_fd_pr__nfet_01v8 w=1.2 l=0.8 m=4
XMC2 VPWR A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.8 m=4
.ENDS

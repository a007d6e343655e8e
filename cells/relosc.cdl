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

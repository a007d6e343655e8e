* A bench netlist of swalt_relosc (cells/relosc.cdl with ad/as/pd/ps by characterisation/bench.py): the input that tests/test_oscillators.py garbles, and hands to a stand-in ngspice
* SWALT relosc: the relaxation oscillator of the three-inverter Schmitt trigger paper (Section IV, Fig. 14)
* as one cell: a TI-ST, a two-inverter current source and an on-cell MOS capacitor (use case 2).
* Schematic written as source (the LVS reference; never derived from layout).
* The TI-ST (inverter 1 A->Z, inverter 2 Z->X, feedback inverter 3 X->Z) senses the capacitor node A. Its
* inner node Z is A inverted with the TI-ST's hysteresis; the loop needs one inversion in all, so the
* two-inverter current source (a NAND2 with EN, then an inverter) is driven from Z and drives A.
* Changed from the paper, with the reasons measured on the schematics (the oscillator design study of
* `make oscillators`, oscillators/README.md):
* - Inverter 3 pulls Z only through series devices on A (XMN4, XMP4): at the rail A is heading for, the
*   feedback is cut, so the TI-ST always flips. The plain K=1 TI-ST's window is wider than the supply above
*   a few hundred mV (the paper's own oscillator stopped above 180 mV): it does not oscillate at 1.8 V.
*   XMN4/XMP4 are m=4, so that the feedback still wins near the trip point, where they are half on.
* - The NAND's two series NMOS are m=2, so that B falls as strongly as it rises: with single ones A could
*   not reach the TI-ST's upper threshold below 80 mV.
* EN low holds B high, A low and the TI-ST in one state: the cell starts from a known state and draws only
* leakage; EN high starts the oscillation. An output inverter on B buffers the pin: Y = Z and EN.
* Capacitor: NMOS gate on A to VGND and PMOS gate on A to VPWR, L = 1 um, 11.0 um^2 of gate in all.
.SUBCKT swalt_relosc EN VGND VNB VPB VPWR Y
XMN1 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.25 as=0.25 pd=2.5 ps=2.5
XMP1 Z A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22 ad=0.3 as=0.3 pd=2.9 ps=2.9
XMN3 Z X N3 VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.25 as=0.25 pd=2.5 ps=2.5
XMN4 N3 A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22 m=4 ad=0.25 as=0.25 pd=2.5 ps=2.5 mult=4
XMP3 Z X P3 VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22 ad=0.3 as=0.3 pd=2.9 ps=2.9
XMP4 P3 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22 m=4 ad=0.3 as=0.3 pd=2.9 ps=2.9 mult=4
XMN2 X Z VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.25 as=0.25 pd=2.5 ps=2.5
XMP2 X Z VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22 ad=0.3 as=0.3 pd=2.9 ps=2.9
XMN7 A B VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.25 as=0.25 pd=2.5 ps=2.5
XMP7 A B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22 ad=0.3 as=0.3 pd=2.9 ps=2.9
XMN8 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.25 as=0.25 pd=2.5 ps=2.5
XMP8 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22 ad=0.3 as=0.3 pd=2.9 ps=2.9
XMN5 B Z N5 VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22 m=2 ad=0.25 as=0.25 pd=2.5 ps=2.5 mult=2
XMN6 N5 EN VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.22 m=2 ad=0.25 as=0.25 pd=2.5 ps=2.5 mult=2
XMP5 B Z VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22 ad=0.3 as=0.3 pd=2.9 ps=2.9
XMP6 B EN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.22 ad=0.3 as=0.3 pd=2.9 ps=2.9
XMC1 VGND A VGND VNB sky130_fd_pr__nfet_01v8 w=1.2 l=1 m=4 ad=0.3 as=0.3 pd=2.9 ps=2.9 mult=4
XMC2 VPWR A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=1 m=4 ad=0.3875 as=0.3875 pd=3.6 ps=3.6 mult=4
.ENDS

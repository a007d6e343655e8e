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

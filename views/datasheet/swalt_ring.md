# swalt_ring

Ring oscillator of the unit inverters with an enable: a NAND2 stage (EN, the last node), then unit inverters, an odd number of inverting stages in all (cells/ring.cdl says how many and why), and an output inverter; EN = 0 holds every node at a rail. Function: an oscillator, output Y: EN = 1 runs it; EN = 0 stops it with Y = 0 and every stage output at a rail.

Schematic (cells/ring.cdl): a loop of 7 stages (EN into one of them); Y through a stage outside the loop.

| size (views/lef/swalt.lef) | pins |
|---|---|
| 19 sites: 8.74 µm x 4.08 µm = 35.6592 µm² | in EN; out Y; power VGND, VNB, VPB, VPWR |

## Oscillation

RC-extracted netlist build/signoff/swalt_ring.pex.spice at 25 °C, records osc/swalt_ring_<corner> of `make oscillators`: each frequency over at least 5 periods; swing of Y, peak to peak, as a fraction of VDD, the least from the lowest VDD up; lowest VDD and swing bound as the stage states them (below it each VDD is measured, not judged); IDD the mean supply current, oscillating.

| corner | lowest VDD | frequency at lowest VDD | frequency at 1.800 V | least swing (at VDD) | swing bound | no oscillation at | IDD at 0.060 V | IDD at 0.100 V | IDD at 1.800 V |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.060 V | 4.45 Hz | 823 MHz | 67.5 % (0.060 V) | 50.0 % | - | 73.9 fA | 121 fA | 111 µA |
| ss | 0.065 V | 1.95 Hz | 725 MHz | 57.6 % (0.065 V) | 50.0 % | - | 33.8 fA | 52.3 fA | 98.1 µA |
| ff | 0.060 V | 11.0 Hz | 937 MHz | 52.8 % (0.060 V) | 50.0 % | - | 185 fA | 299 fA | 127 µA |

![frequency against VDD](swalt_ring_frequency.png) ![swing against VDD](swalt_ring_swing.png)

## Input capacitance and leakage, EN = 0

Per Liberty corner (views/lib); dont_use at each, swalt_noswitch "oscillator: an unclocked source, no timing arcs (make oscillators gives its frequency)".

| corner | EN capacitance | Y at EN = 0 | leakage (EN = 0) |
|---|---|---|---|
| tt_025C_1v80 | 6.88 fF | 0 | 1.07 pW |
| ss_100C_1v60 | 6.71 fF | 0 | 56.9 pW |
| ff_n40C_1v95 | 7.00 fF | 0 | 3.88 pW |
| tt_025C_0v40 | 4.87 fF | 0 | 30.7 fW |
| ss_025C_0v40 | 4.78 fF | 0 | 14.1 fW |
| tt_025C_0v20 | 4.88 fF | 0 | 13.1 fW |
| tt_025C_0v06 | 4.65 fF | 0 (at most 14 % of VDD) | 3.45 fW |

# swalt_relosc

Relaxation oscillator of the three-inverter Schmitt trigger paper (Section IV, Fig. 14): a TI-ST, a two-inverter current source and an on-cell MOS capacitor, the current source enabled through a NAND2; EN = 0 holds the capacitor at 0. Function: an oscillator, output Y: EN = 1 runs it; EN = 0 stops it with Y = 0 and every stage output at a rail.

Schematic (cells/relosc.cdl): a loop of 3 stages (through the MOS capacitor's node, EN into one of them) and one of 2 stages; Y through a stage outside the loops.

| size (views/lef/swalt.lef) | pins |
|---|---|
| 31 sites: 14.26 µm x 4.08 µm = 58.1808 µm² | in EN; out Y; power VGND, VNB, VPB, VPWR |

## Oscillation

RC-extracted netlist build/signoff/swalt_relosc.pex.spice at 25 °C, records osc/swalt_relosc_<corner> of `make oscillators`: each frequency over at least 6 periods; swing of Y, peak to peak, as a fraction of VDD, the least from the lowest VDD up; lowest VDD and swing bound as the stage states them (below it each VDD is measured, not judged); IDD the mean supply current, oscillating.

| corner | lowest VDD | frequency at lowest VDD | frequency at 1.800 V | least swing (at VDD) | swing bound | no oscillation at | IDD at 0.060 V | IDD at 0.100 V | IDD at 1.800 V |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.070 V | 3.52 Hz | 544 MHz | 65.1 % (0.070 V) | 50.0 % | 0.060 V, 0.062 V | 60.0 fA | 117 fA | 113 µA |
| ss | 0.080 V | 1.68 Hz | 480 MHz | 69.9 % (0.080 V) | 50.0 % | 0.060 V, 0.062 V, 0.065 V, 0.070 V | 24.9 fA | 45.9 fA | 99.6 µA |
| ff | 0.080 V | 10.6 Hz | 618 MHz | 79.9 % (0.080 V) | 50.0 % | 0.060 V, 0.062 V, 0.065 V, 0.070 V | 142 fA | 282 fA | 129 µA |

![frequency against VDD](swalt_relosc_frequency.png) ![swing against VDD](swalt_relosc_swing.png)

## Capacitor

MOS capacitor on node A: gate area 8.80 µm² (nfet 3.84 µm², pfet 4.96 µm²). Capacitance by AC with EN low (the loop open), build/signoff/swalt_relosc.pex.spice at 25 °C, record osc/swalt_relosc_cap: the capacitor's devices alone and the whole node A, each the charge-average over V(A) from 0 to VDD, against VDD.

| | 0.060 V | 0.100 V | 0.200 V | 0.300 V | 0.400 V | 0.600 V | 0.800 V | 1.000 V | 1.200 V | 1.500 V | 1.800 V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| capacitor, tt | 24.6 fF | 24.2 fF | 23.4 fF | 23.1 fF | 23.4 fF | 25.7 fF | 29.5 fF | 34.1 fF | 38.8 fF | 44.7 fF | 48.9 fF |
| capacitor, ss | 24.7 fF | 24.3 fF | 23.4 fF | 23.0 fF | 23.1 fF | 25.2 fF | 28.8 fF | 33.4 fF | 38.2 fF | 44.0 fF | 48.3 fF |
| capacitor, ff | 24.4 fF | 24.1 fF | 23.4 fF | 23.2 fF | 23.6 fF | 26.3 fF | 30.1 fF | 34.8 fF | 39.5 fF | 45.3 fF | 49.4 fF |
| node A, tt | 45.8 fF | 45.3 fF | 44.4 fF | 43.9 fF | 44.5 fF | 54.4 fF | 62.5 fF | 63.9 fF | 68.6 fF | 75.0 fF | 79.7 fF |
| node A, ss | 46.0 fF | 45.5 fF | 44.4 fF | 43.8 fF | 44.0 fF | 53.5 fF | 62.6 fF | 63.0 fF | 67.6 fF | 74.1 fF | 78.9 fF |
| node A, ff | 45.6 fF | 45.2 fF | 44.4 fF | 44.1 fF | 45.4 fF | 56.4 fF | 62.1 fF | 64.8 fF | 69.6 fF | 75.9 fF | 80.5 fF |

## Input capacitance and leakage, EN = 0

Per Liberty corner (views/lib); dont_use at each, swalt_noswitch "oscillator: an unclocked source, no timing arcs (make oscillators gives its frequency)".

| corner | EN capacitance | Y at EN = 0 | leakage (EN = 0) |
|---|---|---|---|
| tt_025C_1v80 | 7.40 fF | 0 | 789 fW |
| ss_100C_1v60 | 7.22 fF | 0 | 36.2 pW |
| ff_n40C_1v95 | 7.52 fF | 0 | 2.91 pW |
| tt_025C_0v40 | 5.37 fF | 0 | 22.0 fW |
| ss_025C_0v40 | 5.28 fF | 0 | 9.70 fW |
| tt_025C_0v20 | 5.35 fF | 0 | 9.42 fW |
| tt_025C_0v06 | 5.12 fF | 0 (at most 13 % of VDD) | 2.44 fW |

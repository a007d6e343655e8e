# Mismatch: extracted netlists beside the schematic, tt_mm at 27 C, 200 samples a cell

Netlists: swalt_tist_k5.pex.spice, swalt_tist_k1.pex.spice. Sample k of a cell: `setseed`, `reset`, then the hysteresis bench's DC sweeps up and down at each VDD; tt_mm draws one Vth offset per device instance, in netlist order, each cell in a circuit of its own:

- swalt_tist_k5: seeds 1..200; instances X0, X1, X2, X3, X4, X5, X6, X7, X8, X9, X10, X11, X12, X13
- swalt_tist_k1: seeds 201..400; instances X0, X1, X2, X3, X4, X5
- schematic (mismatch_schematic_x1.csv): seeds 1..200, both cells in one circuit.

| cell | VDD (mV) | hysteresis | amplifier | stuck | noswitch | erratic | fraction | 95 % interval | schematic fraction | schematic 95 % interval | median width (mV) | sd of rising threshold (mV), extracted / schematic (samples that cross) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| swalt_tist_k5 | 50 | 9 | 183 | 0 | 8 | 0 | 0.045 | 0.021..0.084 | 0.000 | 0.000..0.018 | 1.5 | 14.49 (of 77) / 13.92 (of 82) |
| swalt_tist_k5 | 55 | 73 | 100 | 7 | 20 | 0 | 0.365 | 0.298..0.436 | 0.370 | 0.303..0.441 | 11.8 | 14.45 (of 79) / 13.08 (of 82) |
| swalt_tist_k5 | 60 | 43 | 74 | 40 | 43 | 0 | 0.215 | 0.160..0.278 | 0.320 | 0.256..0.390 | 29.4 | 11.51 (of 60) / 10.80 (of 73) |
| swalt_tist_k1 | 50 | 0 | 200 | 0 | 0 | 0 | 0.000 | 0.000..0.018 | 0.000 | 0.000..0.018 |  | 12.33 (of 142) / 12.10 (of 141) |
| swalt_tist_k1 | 55 | 2 | 198 | 0 | 0 | 0 | 0.010 | 0.001..0.036 | 0.010 | 0.001..0.036 | 4.7 | 13.63 (of 159) / 12.88 (of 158) |
| swalt_tist_k1 | 60 | 53 | 146 | 1 | 0 | 0 | 0.265 | 0.205..0.332 | 0.220 | 0.165..0.284 | 2.6 | 14.56 (of 173) / 13.66 (of 173) |

Where both runs have 20 or more rising thresholds, their spreads agree within a factor 1.5 (gate).

The mismatch acts on every instance: each instance's offset varies across the samples and no two samples draw alike. Spread of the offsets (delvto) per kit device, W, L (um) and mult, pooled over the instances, beside the schematic's (gate: ratio within 1/1.15..1.15):

| device | W | L | mult | instances | sd (mV) | schematic instances | schematic sd (mV) | ratio |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 1 | 0.22 | 1 | 10 | 14.565 | 5 | 14.528 | 1.003 |
| sky130_fd_pr__pfet_01v8 | 1.2 | 0.22 | 1 | 10 | 11.304 | 5 | 11.780 | 0.960 |

Sweeps that stepped against the cell's sense by more than 0.02 mV (a point that is no equilibrium), swept again in the same sample by the DC bench's rule (another input step; pivrel=1 if still needed): 6 of 1200; swalt_tist_k5 at 50 mV: 1 (samples 159), swalt_tist_k5 at 55 mV: 3 (samples 16, 27, 159), swalt_tist_k5 at 60 mV: 2 (samples 16, 150); steps back up to 25.223 mV before, 0.000 mV after.

Aim (at least 95% of swalt_tist_k5 samples with hysteresis at 60 mV or less): not met.

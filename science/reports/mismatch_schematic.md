# Mismatch: schematic netlist, tt_mm at 27 C, 200 samples (seeds 1..200), devices x1

| cell | VDD (mV) | hysteresis | amplifier | stuck | noswitch | erratic | fraction | 95 % interval | median width (mV) |
|---|---|---|---|---|---|---|---|---|---|
| swalt_tist_k5 | 50 | 0 | 191 | 0 | 9 | 0 | 0.000 | 0.000..0.018 |  |
| swalt_tist_k5 | 55 | 74 | 104 | 4 | 18 | 0 | 0.370 | 0.303..0.441 | 8.7 |
| swalt_tist_k5 | 60 | 64 | 79 | 20 | 37 | 0 | 0.320 | 0.256..0.389 | 27.0 |
| swalt_tist_k1 | 50 | 0 | 199 | 0 | 1 | 0 | 0.000 | 0.000..0.018 |  |
| swalt_tist_k1 | 55 | 2 | 196 | 0 | 2 | 0 | 0.010 | 0.001..0.036 | 4.3 |
| swalt_tist_k1 | 60 | 44 | 154 | 0 | 2 | 0 | 0.220 | 0.165..0.284 | 3.2 |

Sweeps that stepped against the cell's sense by more than 0.02 mV (a point that is no equilibrium), swept again in the same sample by the DC bench's rule (another input step; pivrel=1 if still needed): 0 of 1200.

Aim (at least 95% of swalt_tist_k5 samples with hysteresis at 60 mV or less): not met.

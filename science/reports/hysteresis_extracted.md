# Hysteresis onsets on the extracted cells, tt_027C

RC-extracted netlists (sign-off's pex, the Liberty's): DC bench (hysteresis.py, one ngspice session, coarse grid 30..250 mV in 5 mV steps, every change of state bisected to 0.25 mV) and ramp transient (hystramp.py, its own bench, grid 30:250:5, each onset's bracket refined to 0.25 mV). Onset: the lowest VDD with hysteresis (window > 1 mV inside the supply) from which every higher VDD is hysteresis or stuck. Predicted: eq. (6) with n = 1.327 (gm/Id at tt), eq. (1) for swalt_st6; never a pass mark. Schematic: the DC bench on the CDLs written as source at tt.

| cell | onset DC (mV) | onset ramp (mV) | DC - ramp (mV) | schematic onset (mV) | predicted (mV) | width at 100 mV | width at 200 mV | stuck (mV) |
|---|---|---|---|---|---|---|---|---|
| swalt_tist_k5 | 51.75 | 50.75 | +1.00 | 51.5 | 46.4 | stuck | stuck | 65.5..250 |
| swalt_tist_k1 | 60.25 | 60.25 | +0.00 | 60.75 | 54.7 | 57.3 | 182.8 | 248.25..250 |
| swalt_tist_k1o5 | 82.75 | 82.75 | +0.00 | 83.5 | 74.9 | 7.3 | 78.2 | - |
| swalt_st6 | 114.75 | 114.75 | +0.00 | 114 | 74.7 | amplifier | 31.6 | - |
| swalt_inv_1 | none | none | - | none | - | amplifier | amplifier | - |

Acceptance on the extracted sweep (K5 < K1 < K1/5, st6 above K5, no hysteresis on swalt_inv_1): PASS

VDDs swept: DC 251, ramp 253 (cell-VDDs; each run's CPU seconds are in its record, data.cpu_s). DC sweeps swept again with another input step (a step against the cell's sense): none. DC states seen at one VDD alone, swept at every input step (the state most sweeps show stands): none.

# Hysteresis onsets on the extracted cells, ss_027C

RC-extracted netlists (sign-off's pex, the Liberty's): DC bench (hysteresis.py, one ngspice session, coarse grid 30..250 mV in 5 mV steps, every change of state bisected to 0.25 mV) and ramp transient (hystramp.py, its own bench, grid 30:250:5, each onset's bracket refined to 0.25 mV). Onset: the lowest VDD with hysteresis (window > 1 mV inside the supply) from which every higher VDD is hysteresis or stuck. Predicted: eq. (6) with n = 1.336 (gm/Id at ss), eq. (1) for swalt_st6; never a pass mark. Schematic: the DC bench on the CDLs written as source at ss.

| cell | onset DC (mV) | onset ramp (mV) | DC - ramp (mV) | schematic onset (mV) | predicted (mV) | width at 100 mV | width at 200 mV | stuck (mV) |
|---|---|---|---|---|---|---|---|---|
| swalt_tist_k5 | 57.5 | 57.25 | +0.25 | 58.75 | 46.6 | stuck | stuck | 65.5..250 |
| swalt_tist_k1 | 66.75 | 66.5 | +0.25 | 68 | 54.9 | 51.0 | stuck | 119.75..250 |
| swalt_tist_k1o5 | 89.25 | 88.75 | +0.50 | 90.25 | 75.1 | 4.1 | 78.0 | - |
| swalt_st6 | 120 | 119.25 | +0.75 | 118 | 74.7 | amplifier | 30.4 | - |
| swalt_inv_1 | none | none | - | none | - | amplifier | amplifier | - |

Acceptance on the extracted sweep (K5 < K1 < K1/5, st6 above K5, no hysteresis on swalt_inv_1): PASS

VDDs swept: DC 251, ramp 253 (cell-VDDs; each run's CPU seconds are in its record, data.cpu_s). DC sweeps swept again with another input step (a step against the cell's sense): swalt_tist_k5 125 mV (1020 steps), swalt_tist_k5 165 mV (1020 steps). DC states seen at one VDD alone, swept at every input step (the state most sweeps show stands): none.

# Hysteresis onsets on the extracted cells, ff_027C

RC-extracted netlists (sign-off's pex, the Liberty's): DC bench (hysteresis.py, one ngspice session, coarse grid 30..250 mV in 5 mV steps, every change of state bisected to 0.25 mV) and ramp transient (hystramp.py, its own bench, grid 30:250:5, each onset's bracket refined to 0.25 mV). Onset: the lowest VDD with hysteresis (window > 1 mV inside the supply) from which every higher VDD is hysteresis or stuck. Predicted: eq. (6) with n = 1.316 (gm/Id at ff), eq. (1) for swalt_st6; never a pass mark. Schematic: the DC bench on the CDLs written as source at ff.

| cell | onset DC (mV) | onset ramp (mV) | DC - ramp (mV) | schematic onset (mV) | predicted (mV) | width at 100 mV | width at 200 mV | stuck (mV) |
|---|---|---|---|---|---|---|---|---|
| swalt_tist_k5 | 55.25 | 55.25 | +0.00 | 55.5 | 46.2 | stuck | stuck | 63.75..250 |
| swalt_tist_k1 | 64.75 | 64.75 | +0.00 | 65 | 54.4 | 52.6 | stuck | 124..250 |
| swalt_tist_k1o5 | 87.25 | 87.5 | -0.25 | 87.75 | 74.5 | 5.7 | 76.4 | - |
| swalt_st6 | 114 | 113.75 | +0.25 | 113.75 | 74.7 | amplifier | 31.8 | - |
| swalt_inv_1 | none | none | - | none | - | amplifier | amplifier | - |

Acceptance on the extracted sweep (K5 < K1 < K1/5, st6 above K5, no hysteresis on swalt_inv_1): PASS

VDDs swept: DC 257, ramp 253 (cell-VDDs; each run's CPU seconds are in its record, data.cpu_s). DC sweeps swept again with another input step (a step against the cell's sense): swalt_tist_k5 195 mV (1020 steps), swalt_tist_k1 124 mV (1020 steps). DC states seen at one VDD alone, swept at every input step (the state most sweeps show stands): swalt_tist_k5 80 mV (hysteresis, stuck, stuck).

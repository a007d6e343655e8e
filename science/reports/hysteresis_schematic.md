# Hysteresis onsets: schematic netlist, tt_027C

One ngspice session, each cell in a circuit of its own, DC sweeps up and down, VDD 30..250 mV in 5 mV steps, every change of state bisected to 0.25 mV or finer, input step VDD/1000; hysteresis = window > 1 mV inside the supply. Predicted: eq. (6) with n = 1.327 (mean of the unit NMOS and PMOS, gm/Id), eq. (1) for swalt_st6; reported, never a pass mark.

| cell | onset (mV) | predicted (mV) | width at 100 mV | width at 200 mV | stuck (mV) | VDDs |
|---|---|---|---|---|---|---|
| swalt_tist_k5 | 51.5 | 46.430 | stuck | stuck | 66.25..250 | 53 |
| swalt_tist_k1 | 60.75 | 54.658 | 57.0 | 182.8 | 248.25..250 | 55 |
| swalt_tist_k1o5 | 83.5 | 74.853 | 7.0 | 78.2 | - | 50 |
| swalt_st6 | 114 | 74.679 | amplifier | 32.0 | - | 49 |
| swalt_inv_1 | none | - | amplifier | amplifier | - | 45 |

Sweeps swept again with another input step (a step against the cell's sense): none. States seen at one VDD alone, swept at every input step (the state most sweeps show stands): none.

Acceptance (K5 < K1 < K1/5, st6 above K5, no hysteresis on swalt_inv_1): PASS

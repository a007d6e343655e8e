# Oscillators: frequency, swing and supply current against VDD

Written by `make oscillators` (oscillators/osc.py, oscillators/report.py) from its records; every figure names its record, `build/record/osc/<item>.json`. The cells' extracted (R+C) netlists, models build/models/sky130_<corner>.spice, 25 C. One ngspice session a cell and corner: EN low at the operating point, EN raised, the first two crossings of VDD/2 of Y skipped, then the frequency over at least 5 full periods (both edges of Y), the swing of Y (max - min over those periods) and the mean supply current over them; Y drives one unit inverter on a supply of its own. 'EN low' is the supply current at the operating point with EN low. A point that does not oscillate shows the mean current over the second half of its last transient.

## Summary

| cell | corner | record | verdict | stated lowest VDD (mV) | lowest with the swing bound, measured (mV) | swing bound | frequency at 1.8 V | supply current, EN high, at 60 mV | at 100 mV | at 1.8 V | EN low at 60 mV | EN low at 1.8 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| swalt_relosc | tt | osc/swalt_relosc_tt | pass | 70 | 70 | 0.5 | 543.9 MHz | 59.98 fA (no oscillation) | 117.3 fA | 113 uA | 41.13 fA | 466 fA |
| swalt_relosc | ss | osc/swalt_relosc_ss | pass | 80 | 80 | 0.5 | 480.1 MHz | 24.86 fA (no oscillation) | 45.95 fA | 99.62 uA | 20.86 fA | 298.6 fA |
| swalt_relosc | ff | osc/swalt_relosc_ff | pass | 80 | 80 | 0.5 | 617.8 MHz | 141.6 fA (no oscillation) | 282.1 fA | 128.6 uA | 99.02 fA | 846.7 fA |
| swalt_ring | tt | osc/swalt_ring_tt | pass | 60 | 60 | 0.5 | 823.3 MHz | 73.91 fA | 121.3 fA | 111.4 uA | 57.89 fA | 605.3 fA |
| swalt_ring | ss | osc/swalt_ring_ss | pass | 65 | 65 | 0.5 | 725.2 MHz | 33.84 fA | 52.26 fA | 98.12 uA | 29.81 fA | 392.8 fA |
| swalt_ring | ff | osc/swalt_ring_ff | pass | 60 | 60 | 0.5 | 937.3 MHz | 185.4 fA | 298.7 fA | 126.7 uA | 138.9 fA | 1.135 pA |

## The enable: does each cell start without an EN edge?

At tt, 1800 mV and 100 mV: the DC operating point with EN high, then a transient from it with EN high throughout (no EN edge), its length by the bench's rule for the stated period at that VDD (9 stated periods after the half period and the 20th that a point with an EN edge gives EN's delay and rise, four times longer up to 4 more times while fewer than 5 periods are seen); the cell starts when Y gives at least 5 full periods after the first 2 crossings of VDD/2. 'leaves' is the first time Y is a tenth of VDD away from its DC value.

### swalt_relosc (record osc/swalt_relosc_enstart: pass)

swalt_relosc starts without an EN edge: with EN high from the start (no EN edge), at 1800 mV it leaves its DC operating point (Y 714.2 mV, A 714.1 mV, Z 755.5 mV, X 1627 mV, B 785.4 mV) after 8.09 ns (4.4 periods) and oscillates (10 periods at 543.9 MHz in 28.89 ns); at 100 mV it leaves its DC operating point (Y 39.9 mV, A 39.89 mV, Z 42.71 mV, X 71.25 mV, B 51.14 mV) after 349.8 ms (2.52 periods) and oscillates (6 periods at 7.221 Hz in 1.326 s). That DC point is an unstable equilibrium, which the solver's numerical error leaves as noise would on silicon, so EN is not needed to start the cell; EN low holds it in a known standby state, the loop stopped and Y at a rail.

| VDD (mV) | DC point with EN high (mV) | supply current there | starts | periods | leaves after | Y moved at most | transient |
|---|---|---|---|---|---|---|---|
| 1800 | Y 714.2, A 714.1, Z 755.5, X 1627, B 785.4 | 39.86 uA | yes | 10 | 8.09 ns | 1.175 V | 28.89 ns |
| 100 | Y 39.9, A 39.89, Z 42.71, X 71.25, B 51.14 | 132.8 fA | yes | 6 | 349.8 ms | 57.79 mV | 1.326 s |

### swalt_ring (record osc/swalt_ring_enstart: pass)

swalt_ring starts without an EN edge: with EN high from the start (no EN edge), at 1800 mV it leaves its DC operating point (Y 1618 mV, R0 782.4 mV, R1 782.4 mV, R2 782.4 mV, R3 782.4 mV, R4 783.3 mV, R5 784 mV, R6 756.5 mV) after 1.966 ns (1.62 periods) and oscillates (6 periods at 823.3 MHz in 11.6 ns); at 100 mV it leaves its DC operating point (Y 69.89 mV, R0 48.98 mV, R1 48.99 mV, R2 48.97 mV, R3 49.05 mV, R4 48.69 mV, R5 50.3 mV, R6 43.26 mV) after 104.4 ms (1.06 periods) and oscillates (7 periods at 10.11 Hz in 944.8 ms). That DC point is an unstable equilibrium, which the solver's numerical error leaves as noise would on silicon, so EN is not needed to start the cell; EN low holds it in a known standby state, the loop stopped and Y at a rail.

| VDD (mV) | DC point with EN high (mV) | supply current there | starts | periods | leaves after | Y moved at most | transient |
|---|---|---|---|---|---|---|---|
| 1800 | Y 1618, R0 782.4, R1 782.4, R2 782.4, R3 782.4, R4 783.3, R5 784, R6 756.5 | 54.37 uA | yes | 6 | 1.966 ns | 1.74 V | 11.6 ns |
| 100 | Y 69.89, R0 48.98, R1 48.99, R2 48.97, R3 49.05, R4 48.69, R5 50.3, R6 43.26 | 180.8 fA | yes | 7 | 104.4 ms | 68.19 mV | 944.8 ms |

## The capacitor of swalt_relosc (record osc/swalt_relosc_cap: pass)

Netlist `build/signoff/swalt_relosc.pex.spice`. Capacitor devices (gate on node A, drain and source on one supply): 4 x nfet w=1.2 l=0.8, 4 x pfet w=1.55 l=0.8; gate area 8.8 um^2 (nfet 3.84, pfet 4.96).

C of node A by AC at 1e+06 Hz with A forced and EN low (the loop open), at 9 levels of A from 0 to VDD; 'mean' is the charge over 0..VDD divided by VDD. 'node A' is the whole node in the cell (the capacitor, the gates and drains on it, the wiring); 'capacitor' its devices alone.

| VDD (V) | tt: node A mean (fF) | tt: capacitor mean (fF) | tt: capacitor at A = 0 / VDD/2 / VDD (fF) | ss: node A mean (fF) | ss: capacitor mean (fF) | ss: capacitor at A = 0 / VDD/2 / VDD (fF) | ff: node A mean (fF) | ff: capacitor mean (fF) | ff: capacitor at A = 0 / VDD/2 / VDD (fF) |
|---|---|---|---|---|---|---|---|---|---|
| 1.8 | 79.7 | 48.86 | 48.93 / 52.55 / 46.66 | 78.91 | 48.33 | 48.85 / 51.55 / 46.81 | 80.48 | 49.4 | 49.03 / 53.55 / 46.54 |
| 1.5 | 74.97 | 44.65 | 48.1 / 43.23 / 46.38 | 74.07 | 44.05 | 47.99 / 42.25 / 46.52 | 75.86 | 45.27 | 48.23 / 44.2 / 46.26 |
| 1.2 | 68.63 | 38.85 | 45.18 / 35.31 / 45.92 | 67.63 | 38.16 | 44.85 / 34.25 / 46.03 | 69.62 | 39.55 | 45.5 / 36.34 / 45.82 |
| 1 | 63.9 | 34.1 | 38.52 / 30.19 / 45.3 | 63 | 33.4 | 37.82 / 29.07 / 45.36 | 64.83 | 34.82 | 39.22 / 31.31 / 45.24 |
| 0.8 | 62.49 | 29.46 | 27.81 / 25.63 / 43.7 | 62.63 | 28.83 | 27.15 / 24.71 / 43.58 | 62.09 | 30.12 | 28.52 / 26.6 / 43.8 |
| 0.6 | 54.44 | 25.7 | 21.76 / 22.88 / 38.88 | 53.49 | 25.18 | 21.53 / 22.37 / 38.26 | 56.38 | 26.25 | 22.02 / 23.46 / 39.45 |
| 0.4 | 44.51 | 23.35 | 20.91 / 22.26 / 30.03 | 43.96 | 23.11 | 20.88 / 22.1 / 29.37 | 45.4 | 23.65 | 20.97 / 22.48 / 30.76 |
| 0.3 | 43.93 | 23.09 | 21.38 / 22.58 / 26.82 | 43.83 | 23.01 | 21.39 / 22.53 / 26.52 | 44.07 | 23.21 | 21.38 / 22.67 / 27.21 |
| 0.2 | 44.39 | 23.4 | 22.21 / 23.21 / 25.37 | 44.43 | 23.45 | 22.27 / 23.25 / 25.37 | 44.35 | 23.4 | 22.17 / 23.19 / 25.44 |
| 0.1 | 45.33 | 24.17 | 23.46 / 24.12 / 25.07 | 45.49 | 24.3 | 23.57 / 24.25 / 25.22 | 45.18 | 24.06 | 23.36 / 24.02 / 24.96 |
| 0.06 | 45.82 | 24.58 | 24.11 / 24.56 / 25.12 | 46.02 | 24.75 | 24.26 / 24.73 / 25.31 | 45.63 | 24.44 | 23.98 / 24.42 / 24.98 |

## Frequency, swing and current against VDD

### swalt_relosc at tt (record osc/swalt_relosc_tt: pass)

Netlist `build/signoff/swalt_relosc.pex.spice`; stated lowest VDD 70 mV, swing bound 0.5 of VDD, frequency band x/÷ 1.25 of the stated frequency (oscillators/stated.toml). Points below the stated lowest VDD are measured, not judged.

| VDD (mV) | judged | periods | frequency | swing (mV) | swing / VDD | supply current | EN low |
|---|---|---|---|---|---|---|---|
| 1800 | yes | 7 | 543.9 MHz | 1978 | 1.099 | 113 uA | 466 fA |
| 1700 | yes | 7 | 484.5 MHz | 1889 | 1.111 | 94.31 uA | 265.3 fA |
| 1600 | yes | 7 | 422.9 MHz | 1800 | 1.125 | 76.87 uA | 174.7 fA |
| 1500 | yes | 7 | 359.6 MHz | 1708 | 1.139 | 60.8 uA | 131.5 fA |
| 1400 | yes | 7 | 295.5 MHz | 1613 | 1.152 | 46.19 uA | 116.1 fA |
| 1300 | yes | 7 | 231.3 MHz | 1513 | 1.164 | 33.19 uA | 108.1 fA |
| 1200 | yes | 7 | 168.6 MHz | 1408 | 1.173 | 21.99 uA | 105.8 fA |
| 1100 | yes | 7 | 109.8 MHz | 1299 | 1.181 | 12.87 uA | 103.9 fA |
| 1000 | yes | 7 | 59.05 MHz | 1183 | 1.183 | 6.127 uA | 91.41 fA |
| 900 | yes | 6 | 23.18 MHz | 1056 | 1.173 | 2.088 uA | 86.05 fA |
| 800 | yes | 6 | 6.312 MHz | 924.6 | 1.156 | 483.3 nA | 78.91 fA |
| 700 | yes | 7 | 1.476 MHz | 799.2 | 1.142 | 95.56 nA | 75.33 fA |
| 600 | yes | 9 | 340.1 kHz | 682.7 | 1.138 | 18.71 nA | 71.75 fA |
| 500 | yes | 11 | 68.96 kHz | 569.4 | 1.139 | 3.174 nA | 64.62 fA |
| 400 | yes | 10 | 9.619 kHz | 451.6 | 1.129 | 354 pA | 60.15 fA |
| 300 | yes | 8 | 894.4 Hz | 327.7 | 1.092 | 24.53 pA | 55.68 fA |
| 200 | yes | 8 | 74.86 Hz | 205.3 | 1.027 | 1.405 pA | 49 fA |
| 100 | yes | 8 | 7.204 Hz | 95.73 | 0.957 | 117.3 fA | 44.66 fA |
| 90 | yes | 7 | 5.734 Hz | 83.41 | 0.927 | 97.88 fA | 43.64 fA |
| 80 | yes | 7 | 4.544 Hz | 68.82 | 0.860 | 86.87 fA | 43.5 fA |
| 70 | yes | 7 | 3.517 Hz | 45.59 | 0.651 | 72.72 fA | 42.67 fA |
| 65 | no | 7 | 3.01 Hz | 23.47 | 0.361 | 64.45 fA | 41.91 fA |
| 62 | no | 0 | does not oscillate | - | - | 63.03 fA | 41.75 fA |
| 60 | no | 0 | does not oscillate | - | - | 59.98 fA | 41.13 fA |

### swalt_relosc at ss (record osc/swalt_relosc_ss: pass)

Netlist `build/signoff/swalt_relosc.pex.spice`; stated lowest VDD 80 mV, swing bound 0.5 of VDD, frequency band x/÷ 1.25 of the stated frequency (oscillators/stated.toml). Points below the stated lowest VDD are measured, not judged.

| VDD (mV) | judged | periods | frequency | swing (mV) | swing / VDD | supply current | EN low |
|---|---|---|---|---|---|---|---|
| 1800 | yes | 7 | 480.1 MHz | 1991 | 1.106 | 99.62 uA | 298.6 fA |
| 1700 | yes | 7 | 425 MHz | 1901 | 1.118 | 82.66 uA | 166.3 fA |
| 1600 | yes | 7 | 368.1 MHz | 1812 | 1.132 | 66.91 uA | 100.1 fA |
| 1500 | yes | 7 | 310.1 MHz | 1717 | 1.145 | 52.41 uA | 73.66 fA |
| 1400 | yes | 7 | 251.6 MHz | 1620 | 1.157 | 39.29 uA | 68.75 fA |
| 1300 | yes | 7 | 193.4 MHz | 1519 | 1.169 | 27.7 uA | 54.59 fA |
| 1200 | yes | 7 | 137.2 MHz | 1410 | 1.175 | 17.83 uA | 59.53 fA |
| 1100 | yes | 7 | 85.37 MHz | 1299 | 1.181 | 9.949 uA | 54.14 fA |
| 1000 | yes | 7 | 42.51 MHz | 1180 | 1.180 | 4.373 uA | 48.77 fA |
| 900 | yes | 6 | 14.9 MHz | 1051 | 1.168 | 1.327 uA | 48.74 fA |
| 800 | yes | 6 | 3.763 MHz | 920.9 | 1.151 | 285 nA | 45.16 fA |
| 700 | yes | 8 | 867.7 kHz | 797.3 | 1.139 | 55.93 nA | 41.58 fA |
| 600 | yes | 10 | 191.9 kHz | 684.1 | 1.140 | 10.54 nA | 38 fA |
| 500 | yes | 11 | 34.15 kHz | 569.9 | 1.140 | 1.567 nA | 36.2 fA |
| 400 | yes | 9 | 3.962 kHz | 449.4 | 1.124 | 144.7 pA | 33.5 fA |
| 300 | yes | 8 | 335.5 Hz | 325 | 1.083 | 9.12 pA | 29.93 fA |
| 200 | yes | 8 | 27.88 Hz | 203.9 | 1.020 | 515.6 fA | 27.24 fA |
| 100 | yes | 7 | 2.709 Hz | 92.97 | 0.930 | 45.95 fA | 23.85 fA |
| 90 | yes | 7 | 2.148 Hz | 78.73 | 0.875 | 40.34 fA | 23.53 fA |
| 80 | yes | 7 | 1.678 Hz | 55.91 | 0.699 | 37.73 fA | 23.19 fA |
| 70 | no | 0 | does not oscillate | - | - | 31.02 fA | 22.6 fA |
| 65 | no | 0 | does not oscillate | - | - | 27.61 fA | 21.85 fA |
| 62 | no | 0 | does not oscillate | - | - | 26.14 fA | 21.26 fA |
| 60 | no | 0 | does not oscillate | - | - | 24.86 fA | 20.86 fA |

### swalt_relosc at ff (record osc/swalt_relosc_ff: pass)

Netlist `build/signoff/swalt_relosc.pex.spice`; stated lowest VDD 80 mV, swing bound 0.5 of VDD, frequency band x/÷ 1.25 of the stated frequency (oscillators/stated.toml). Points below the stated lowest VDD are measured, not judged.

| VDD (mV) | judged | periods | frequency | swing (mV) | swing / VDD | supply current | EN low |
|---|---|---|---|---|---|---|---|
| 1800 | yes | 8 | 617.8 MHz | 1963 | 1.090 | 128.6 uA | 846.7 fA |
| 1700 | yes | 7 | 553.9 MHz | 1875 | 1.103 | 107.8 uA | 554.5 fA |
| 1600 | yes | 7 | 487.1 MHz | 1786 | 1.116 | 88.48 uA | 405 fA |
| 1500 | yes | 7 | 418.2 MHz | 1696 | 1.131 | 70.63 uA | 336.7 fA |
| 1400 | yes | 7 | 347.8 MHz | 1604 | 1.145 | 54.34 uA | 303.8 fA |
| 1300 | yes | 7 | 277 MHz | 1506 | 1.158 | 39.76 uA | 275.8 fA |
| 1200 | yes | 7 | 207.1 MHz | 1402 | 1.169 | 27.08 uA | 258.6 fA |
| 1100 | yes | 7 | 140.6 MHz | 1297 | 1.179 | 16.54 uA | 242.4 fA |
| 1000 | yes | 7 | 81.19 MHz | 1186 | 1.186 | 8.478 uA | 226.4 fA |
| 900 | yes | 6 | 35.7 MHz | 1061 | 1.179 | 3.25 uA | 210.4 fA |
| 800 | yes | 6 | 10.8 MHz | 929.2 | 1.162 | 836.6 nA | 196.2 fA |
| 700 | yes | 7 | 2.583 MHz | 801.1 | 1.144 | 168.3 nA | 180.1 fA |
| 600 | yes | 9 | 606 kHz | 681.7 | 1.136 | 33.33 nA | 167.7 fA |
| 500 | yes | 11 | 133.9 kHz | 567.2 | 1.134 | 6.162 nA | 155.2 fA |
| 400 | yes | 11 | 22.03 kHz | 451.7 | 1.129 | 813.9 pA | 142.7 fA |
| 300 | yes | 8 | 2.273 kHz | 328.1 | 1.094 | 62.32 pA | 129.4 fA |
| 200 | yes | 8 | 191.2 Hz | 205.3 | 1.027 | 3.531 pA | 118.3 fA |
| 100 | yes | 7 | 17.56 Hz | 94.81 | 0.948 | 282.1 fA | 106.3 fA |
| 90 | yes | 7 | 13.79 Hz | 81.67 | 0.907 | 238.6 fA | 105.5 fA |
| 80 | yes | 7 | 10.61 Hz | 63.93 | 0.799 | 207.6 fA | 104 fA |
| 70 | no | 0 | does not oscillate | - | - | 179.6 fA | 102.3 fA |
| 65 | no | 0 | does not oscillate | - | - | 160.1 fA | 101.1 fA |
| 62 | no | 0 | does not oscillate | - | - | 148.5 fA | 100.2 fA |
| 60 | no | 0 | does not oscillate | - | - | 141.6 fA | 99.02 fA |

### swalt_ring at tt (record osc/swalt_ring_tt: pass)

Netlist `build/signoff/swalt_ring.pex.spice`; stated lowest VDD 60 mV, swing bound 0.5 of VDD, frequency band x/÷ 1.25 of the stated frequency (oscillators/stated.toml). Points below the stated lowest VDD are measured, not judged.

| VDD (mV) | judged | periods | frequency | swing (mV) | swing / VDD | supply current | EN low |
|---|---|---|---|---|---|---|---|
| 1800 | yes | 5 | 823.3 MHz | 2034 | 1.130 | 111.4 uA | 605.3 fA |
| 1700 | yes | 7 | 730.3 MHz | 1944 | 1.144 | 92.96 uA | 337.8 fA |
| 1600 | yes | 7 | 634.5 MHz | 1855 | 1.159 | 75.71 uA | 224.2 fA |
| 1500 | yes | 7 | 536.8 MHz | 1764 | 1.176 | 59.75 uA | 174.9 fA |
| 1400 | yes | 7 | 438.3 MHz | 1671 | 1.194 | 45.25 uA | 155.1 fA |
| 1300 | yes | 7 | 340.8 MHz | 1574 | 1.211 | 32.39 uA | 145.1 fA |
| 1200 | yes | 7 | 246.2 MHz | 1472 | 1.226 | 21.36 uA | 135.2 fA |
| 1100 | yes | 7 | 158.7 MHz | 1363 | 1.239 | 12.44 uA | 126.8 fA |
| 1000 | yes | 6 | 84.35 MHz | 1245 | 1.245 | 5.891 uA | 120.3 fA |
| 900 | yes | 6 | 32.59 MHz | 1118 | 1.242 | 1.997 uA | 112.1 fA |
| 800 | yes | 6 | 8.72 MHz | 982 | 1.228 | 461.2 nA | 104.7 fA |
| 700 | yes | 7 | 2.016 MHz | 850.7 | 1.215 | 90.86 nA | 100 fA |
| 600 | yes | 9 | 462.7 kHz | 725.9 | 1.210 | 17.57 nA | 92.18 fA |
| 500 | yes | 11 | 93.66 kHz | 601.6 | 1.203 | 2.937 nA | 85.69 fA |
| 400 | yes | 10 | 13.02 kHz | 474.3 | 1.186 | 325.2 pA | 78.74 fA |
| 300 | yes | 8 | 1.205 kHz | 342.5 | 1.142 | 22.53 pA | 72.48 fA |
| 200 | yes | 8 | 100.7 Hz | 213.4 | 1.067 | 1.306 pA | 66.67 fA |
| 100 | yes | 7 | 10.11 Hz | 96.27 | 0.963 | 121.3 fA | 60.93 fA |
| 90 | yes | 7 | 8.191 Hz | 84.66 | 0.941 | 101.5 fA | 60.45 fA |
| 80 | yes | 7 | 6.661 Hz | 72.26 | 0.903 | 89.65 fA | 59.74 fA |
| 70 | yes | 7 | 5.437 Hz | 58.34 | 0.833 | 79.7 fA | 59.18 fA |
| 65 | yes | 7 | 4.919 Hz | 50.25 | 0.773 | 76.89 fA | 58.65 fA |
| 62 | yes | 7 | 4.634 Hz | 44.69 | 0.721 | 75.13 fA | 58.35 fA |
| 60 | yes | 7 | 4.454 Hz | 40.47 | 0.675 | 73.91 fA | 57.89 fA |

### swalt_ring at ss (record osc/swalt_ring_ss: pass)

Netlist `build/signoff/swalt_ring.pex.spice`; stated lowest VDD 65 mV, swing bound 0.5 of VDD, frequency band x/÷ 1.25 of the stated frequency (oscillators/stated.toml). Points below the stated lowest VDD are measured, not judged.

| VDD (mV) | judged | periods | frequency | swing (mV) | swing / VDD | supply current | EN low |
|---|---|---|---|---|---|---|---|
| 1800 | yes | 5 | 725.2 MHz | 2046 | 1.137 | 98.12 uA | 392.8 fA |
| 1700 | yes | 7 | 639.2 MHz | 1958 | 1.152 | 81.37 uA | 201.1 fA |
| 1600 | yes | 7 | 551 MHz | 1869 | 1.168 | 65.74 uA | 121.8 fA |
| 1500 | yes | 7 | 461.7 MHz | 1777 | 1.185 | 51.36 uA | 92.52 fA |
| 1400 | yes | 7 | 372.2 MHz | 1682 | 1.201 | 38.37 uA | 77.14 fA |
| 1300 | yes | 7 | 284 MHz | 1583 | 1.217 | 26.93 uA | 75.52 fA |
| 1200 | yes | 7 | 199.6 MHz | 1477 | 1.231 | 17.26 uA | 70.32 fA |
| 1100 | yes | 6 | 122.9 MHz | 1364 | 1.240 | 9.583 uA | 65.55 fA |
| 1000 | yes | 6 | 60.35 MHz | 1242 | 1.242 | 4.189 uA | 62.62 fA |
| 900 | yes | 6 | 20.79 MHz | 1113 | 1.236 | 1.265 uA | 59.68 fA |
| 800 | yes | 6 | 5.157 MHz | 978.4 | 1.223 | 271.2 nA | 54.97 fA |
| 700 | yes | 7 | 1.176 MHz | 849.2 | 1.213 | 52.9 nA | 51.15 fA |
| 600 | yes | 9 | 258.8 kHz | 726 | 1.210 | 9.838 nA | 48.66 fA |
| 500 | yes | 10 | 45.87 kHz | 602.1 | 1.204 | 1.443 nA | 45.72 fA |
| 400 | yes | 9 | 5.291 kHz | 473.5 | 1.184 | 132.6 pA | 41.88 fA |
| 300 | yes | 8 | 445.4 Hz | 340.6 | 1.135 | 8.383 pA | 39.18 fA |
| 200 | yes | 8 | 36.92 Hz | 212.2 | 1.061 | 490.3 fA | 36.25 fA |
| 100 | yes | 8 | 3.828 Hz | 93.77 | 0.938 | 52.26 fA | 33.06 fA |
| 90 | yes | 7 | 3.122 Hz | 81.14 | 0.902 | 46.39 fA | 32.64 fA |
| 80 | yes | 7 | 2.563 Hz | 67.06 | 0.838 | 38.24 fA | 32.13 fA |
| 70 | yes | 7 | 2.125 Hz | 49.7 | 0.710 | 35.89 fA | 31.51 fA |
| 65 | yes | 7 | 1.95 Hz | 37.42 | 0.576 | 34.83 fA | 30.81 fA |
| 62 | no | 7 | 1.861 Hz | 26.25 | 0.423 | 34.16 fA | 30.26 fA |
| 60 | no | 5 | 1.765 Hz | 15.46 | 0.258 | 33.84 fA | 29.81 fA |

### swalt_ring at ff (record osc/swalt_ring_ff: pass)

Netlist `build/signoff/swalt_ring.pex.spice`; stated lowest VDD 60 mV, swing bound 0.5 of VDD, frequency band x/÷ 1.25 of the stated frequency (oscillators/stated.toml). Points below the stated lowest VDD are measured, not judged.

| VDD (mV) | judged | periods | frequency | swing (mV) | swing / VDD | supply current | EN low |
|---|---|---|---|---|---|---|---|
| 1800 | yes | 6 | 937.3 MHz | 2020 | 1.122 | 126.7 uA | 1.135 pA |
| 1700 | yes | 7 | 836.8 MHz | 1930 | 1.135 | 106.4 uA | 731.8 fA |
| 1600 | yes | 7 | 732.7 MHz | 1841 | 1.150 | 87.32 uA | 541.9 fA |
| 1500 | yes | 7 | 625.9 MHz | 1751 | 1.167 | 69.61 uA | 454.4 fA |
| 1400 | yes | 7 | 517.6 MHz | 1659 | 1.185 | 53.42 uA | 402.3 fA |
| 1300 | yes | 7 | 409.5 MHz | 1565 | 1.204 | 38.95 uA | 373.4 fA |
| 1200 | yes | 7 | 303.8 MHz | 1465 | 1.221 | 26.41 uA | 348.5 fA |
| 1100 | yes | 7 | 204.2 MHz | 1359 | 1.236 | 16.05 uA | 326.7 fA |
| 1000 | yes | 6 | 116.7 MHz | 1246 | 1.246 | 8.189 uA | 304.2 fA |
| 900 | yes | 6 | 50.59 MHz | 1121 | 1.246 | 3.119 uA | 284.4 fA |
| 800 | yes | 6 | 15.05 MHz | 987.5 | 1.234 | 800.5 nA | 262.8 fA |
| 700 | yes | 6 | 3.556 MHz | 852.8 | 1.218 | 160.7 nA | 243.9 fA |
| 600 | yes | 8 | 831.4 kHz | 725.6 | 1.209 | 31.51 nA | 226.3 fA |
| 500 | yes | 11 | 183.8 kHz | 599.6 | 1.199 | 5.737 nA | 207.8 fA |
| 400 | yes | 10 | 30.25 kHz | 473.9 | 1.185 | 750.8 pA | 191.1 fA |
| 300 | yes | 8 | 3.094 kHz | 342.8 | 1.143 | 57.4 pA | 174.2 fA |
| 200 | yes | 7 | 256.9 Hz | 214 | 1.070 | 3.299 pA | 158.1 fA |
| 100 | yes | 7 | 24.8 Hz | 95.55 | 0.955 | 298.7 fA | 143.8 fA |
| 90 | yes | 7 | 20.01 Hz | 83.6 | 0.929 | 256.3 fA | 143.1 fA |
| 80 | yes | 7 | 16.23 Hz | 70.64 | 0.883 | 223.9 fA | 141.9 fA |
| 70 | yes | 7 | 13.24 Hz | 55.61 | 0.794 | 202.1 fA | 141.3 fA |
| 65 | yes | 7 | 12.02 Hz | 46.18 | 0.710 | 191 fA | 140.4 fA |
| 62 | yes | 7 | 11.37 Hz | 38.71 | 0.624 | 187.2 fA | 139.8 fA |
| 60 | yes | 7 | 10.99 Hz | 31.66 | 0.528 | 185.4 fA | 138.9 fA |

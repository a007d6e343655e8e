# swalt_tist_k5

Three-inverter Schmitt trigger, K = 5, non-inverting (TI-ST paper, Fig. 2). Function: X = A.

| size | pins | input capacitance (tt_025C_1v80) |
|---|---|---|
| 9 sites: 4.14 µm x 4.08 µm = 16.8912 µm² | in A; out X; power VGND, VNB, VPB, VPWR | A 4.28 fF |

## Hysteresis

RC-extracted cell, science/'s DC bench (VDD 30..250 mV) and ramp. Onset: the lowest VDD with hysteresis from which every higher VDD is hysteresis or stuck (window past a rail). Predicted: eq. (6) with the corner's n (gm/Id); never a pass mark.

| corner | onset DC | onset ramp | predicted, eq. (6) | n | width at 100 mV | width at 200 mV | stuck |
|---|---|---|---|---|---|---|---|
| tt_027C | 51.75 mV | 50.75 mV | 46.4 mV | 1.327 | stuck | stuck | 65.50..250.00 mV |
| ss_027C | 57.50 mV | 57.25 mV | 46.6 mV | 1.336 | stuck | stuck | 65.50..250.00 mV |
| ff_027C | 55.25 mV | 55.25 mV | 46.2 mV | 1.316 | stuck | stuck | 63.75..250.00 mV |

![window width against VDD](swalt_tist_k5_hysteresis.png)

## Operating range and leakage

Per Liberty corner (views/lib): switches, or dont_use with the measured reason (swalt_noswitch) listed below; leakage per state, supply side. Reduced swing: the band the output states it reaches at that corner (swalt_swing_low..swalt_swing_high, % of VDD); without it, full swing.

| corner | switches | leakage min (state) | leakage max (state) | leakage mean |
|---|---|---|---|---|
| tt_025C_1v80 | no, below | 450 fW (!A&!X) | 591 µW (A&!X) | 202 µW |
| ss_100C_1v60 | no, below | 24.0 pW (!A&!X) | 318 µW (A&!X) | 112 µW |
| ff_n40C_1v95 | no, below | 971 fW (!A&!X) | 933 µW (A&!X) | 313 µW |
| tt_025C_0v40 | no, below | 20.7 fW (A&X) | 435 pW (A&!X) | 153 pW |
| ss_025C_0v40 | no, below | 6.68 fW (A&X) | 187 pW (A&!X) | 63.8 pW |
| tt_025C_0v20 | no, below | 8.85 fW (A&X) | 512 fW (A&!X) | 235 fW |
| tt_025C_0v06 | yes, reduced swing: X 13..86 % of VDD | 2.56 fW (A) | 2.64 fW (!A) | 2.60 fW |

- tt_025C_1v80: stuck: window wider than the supply, unbounded in the sweeps at 1.8 V: both levels of X hold for every A from 0 to 1.8 V (A thresholds: up 2.32 V, down none down to -1.8 V)
- ss_100C_1v60: stuck: window wider than the supply, unbounded in the sweeps at 1.6 V: both levels of X hold for every A from 0 to 1.6 V (A thresholds: up 2.14 V, down none down to -1.6 V)
- ff_n40C_1v95: stuck: window wider than the supply, unbounded in the sweeps at 1.95 V: both levels of X hold for every A from 0 to 1.95 V (A thresholds: up 2.46 V, down none down to -1.95 V)
- tt_025C_0v40: stuck: window wider than the supply, 0.544 V at 0.4 V: both levels of X hold for every A from 0 to 0.4 V (A thresholds: up 0.422 V, down -0.122 V)
- ss_025C_0v40: stuck: window wider than the supply, 0.528 V at 0.4 V: both levels of X hold for every A from 0 to 0.4 V (A thresholds: up 0.418 V, down -0.11 V)
- tt_025C_0v20: stuck: window wider than the supply, 0.294 V at 0.2 V: both levels of X hold for every A from 0 to 0.2 V (A thresholds: up 0.24 V, down -0.054 V)

## Delay and internal energy

Every table read at index_1[2] (input slew) and index_2[1] (load), the point of the Verilog model's delays; energy: rise_power / fall_power, internal, per output transition.

| corner | arc | slew | load | delay rise | delay fall | energy rise | energy fall |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | does not switch | - | - | - | - | - | - |
| tt_025C_0v40 | does not switch | - | - | - | - | - | - |
| tt_025C_0v20 | does not switch | - | - | - | - | - | - |
| tt_025C_0v06 | A → X | 75.0 ms | 420 aF | 270 ms | 320 ms | 493 aJ | 543 aJ |

![delay against VDD](swalt_tist_k5_delay.png)

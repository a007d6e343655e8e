# swalt_tist_k1

Three-inverter Schmitt trigger, K = 1, non-inverting. Function: X = A.

| size | pins | input capacitance (tt_025C_1v80) |
|---|---|---|
| 5 sites: 2.30 µm x 4.08 µm = 9.3840 µm² | in A; out X; power VGND, VNB, VPB, VPWR | A 4.13 fF |

## Hysteresis

RC-extracted cell, science/'s DC bench (VDD 30..250 mV) and ramp. Onset: the lowest VDD with hysteresis from which every higher VDD is hysteresis or stuck (window past a rail). Predicted: eq. (6) with the corner's n (gm/Id); never a pass mark.

| corner | onset DC | onset ramp | predicted, eq. (6) | n | width at 100 mV | width at 200 mV | stuck |
|---|---|---|---|---|---|---|---|
| tt_027C | 60.25 mV | 60.25 mV | 54.7 mV | 1.327 | 57.3 mV | 182.8 mV | 248.25..250.00 mV |
| ss_027C | 66.75 mV | 66.50 mV | 54.9 mV | 1.336 | 51.0 mV | stuck | 119.75..250.00 mV |
| ff_027C | 64.75 mV | 64.75 mV | 54.4 mV | 1.316 | 52.6 mV | stuck | 124.00..250.00 mV |

![window width against VDD](swalt_tist_k1_hysteresis.png)

## Operating range and leakage

Per Liberty corner (views/lib): switches, or dont_use with the measured reason (swalt_noswitch) listed below; leakage per state, supply side. Reduced swing: the band the output states it reaches at that corner (swalt_swing_low..swalt_swing_high, % of VDD); without it, full swing.

| corner | switches | leakage min (state) | leakage max (state) | leakage mean |
|---|---|---|---|---|
| tt_025C_1v80 | no, below | 297 fW (!A&!X) | 212 µW (!A&X) | 70.6 µW |
| ss_100C_1v60 | no, below | 12.9 pW (!A&!X) | 128 µW (!A&X) | 42.6 µW |
| ff_n40C_1v95 | no, below | 970 fW (!A&!X) | 314 µW (!A&X) | 105 µW |
| tt_025C_0v40 | no, below | 9.36 fW (A) | 175 pW (!A&X) | 58.4 pW |
| ss_025C_0v40 | no, below | 3.52 fW (A) | 67.7 pW (!A&X) | 22.6 pW |
| tt_025C_0v20 | yes | 3.97 fW (A) | 4.16 fW (!A) | 4.06 fW |
| tt_025C_0v06 | yes, reduced swing: X 12..87 % of VDD | 1.06 fW (A) | 1.08 fW (!A) | 1.07 fW |

- tt_025C_1v80: stuck at X = VDD once there: the down threshold lies past the 0 V rail (window unbounded in the sweeps at 1.8 V; A thresholds: up 1.22 V, down none down to -1.8 V)
- ss_100C_1v60: stuck at X = VDD once there: the down threshold lies past the 0 V rail (window 2.03 V at 1.6 V; A thresholds: up 1.16 V, down -0.872 V)
- ff_n40C_1v95: stuck at X = VDD once there: the down threshold lies past the 0 V rail (window unbounded in the sweeps at 1.95 V; A thresholds: up 1.25 V, down none down to -1.95 V)
- tt_025C_0v40: stuck at X = VDD once there: the down threshold lies past the 0 V rail (window 0.4 V at 0.4 V; A thresholds: up 0.366 V, down -0.034 V)
- ss_025C_0v40: stuck at X = VDD once there: the down threshold lies past the 0 V rail (window 0.398 V at 0.4 V; A thresholds: up 0.364 V, down -0.034 V)

## Delay and internal energy

Every table read at index_1[2] (input slew) and index_2[1] (load), the point of the Verilog model's delays; energy: rise_power / fall_power, internal, per output transition.

| corner | arc | slew | load | delay rise | delay fall | energy rise | energy fall |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | does not switch | - | - | - | - | - | - |
| tt_025C_0v40 | does not switch | - | - | - | - | - | - |
| tt_025C_0v20 | A → X | 3.00 ms | 2.00 fF | 4.52 ms | 8.65 ms | 1.14 fJ | 2.62 fJ |
| tt_025C_0v06 | A → X | 75.0 ms | 2.00 fF | 52.5 ms | 54.3 ms | 50.0 aJ | 56.0 aJ |

![delay against VDD](swalt_tist_k1_delay.png)

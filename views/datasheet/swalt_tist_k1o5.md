# swalt_tist_k1o5

Three-inverter Schmitt trigger, K = 1/5, non-inverting. Function: X = A.

| size | pins | input capacitance (tt_025C_1v80) |
|---|---|---|
| 9 sites: 4.14 µm x 4.08 µm = 16.8912 µm² | in A; out X; power VGND, VNB, VPB, VPWR | A 21.6 fF |

## Hysteresis

RC-extracted cell, science/'s DC bench (VDD 30..250 mV) and ramp. Onset: the lowest VDD with hysteresis from which every higher VDD is hysteresis or stuck (window past a rail). Predicted: eq. (6) with the corner's n (gm/Id); never a pass mark.

| corner | onset DC | onset ramp | predicted, eq. (6) | n | width at 100 mV | width at 200 mV | stuck |
|---|---|---|---|---|---|---|---|
| tt_027C | 82.75 mV | 82.75 mV | 74.9 mV | 1.327 | 7.3 mV | 78.2 mV | - |
| ss_027C | 89.25 mV | 88.75 mV | 75.1 mV | 1.336 | 4.1 mV | 78.0 mV | - |
| ff_027C | 87.25 mV | 87.50 mV | 74.5 mV | 1.316 | 5.7 mV | 76.4 mV | - |

![window width against VDD](swalt_tist_k1o5_hysteresis.png)

## Operating range and leakage

Per Liberty corner (views/lib): switches, or dont_use with the measured reason (swalt_noswitch) listed below; leakage per state, supply side. Reduced swing: the band the output states it reaches at that corner (swalt_swing_low..swalt_swing_high, % of VDD); without it, full swing.

| corner | switches | leakage min (state) | leakage max (state) | leakage mean |
|---|---|---|---|---|
| tt_025C_1v80 | yes | 450 fW (!A) | 1.36 pW (A) | 904 fW |
| ss_100C_1v60 | yes | 24.0 pW (!A) | 34.5 pW (A) | 29.3 pW |
| ff_n40C_1v95 | yes | 971 fW (!A) | 5.82 pW (A) | 3.39 pW |
| tt_025C_0v40 | yes | 20.7 fW (A) | 23.7 fW (!A) | 22.2 fW |
| ss_025C_0v40 | yes | 6.68 fW (A) | 11.2 fW (!A) | 8.94 fW |
| tt_025C_0v20 | yes | 8.83 fW (A) | 9.78 fW (!A) | 9.30 fW |
| tt_025C_0v06 | yes, reduced swing: X 12..87 % of VDD | 2.24 fW (A) | 2.35 fW (!A) | 2.29 fW |

## Delay and internal energy

Every table read at index_1[2] (input slew) and index_2[1] (load), the point of the Verilog model's delays; energy: rise_power / fall_power, internal, per output transition.

| corner | arc | slew | load | delay rise | delay fall | energy rise | energy fall |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | A → X | 150 ps | 2.00 fF | 186 ps | 243 ps | 35.9 fJ | 156 fJ |
| tt_025C_0v40 | A → X | 15.0 µs | 2.00 fF | 17.8 µs | 38.1 µs | 2.57 fJ | 20.5 fJ |
| tt_025C_0v20 | A → X | 3.00 ms | 2.00 fF | 2.68 ms | 2.79 ms | 947 aJ | 1.55 fJ |
| tt_025C_0v06 | A → X | 75.0 ms | 2.00 fF | 32.6 ms | 33.9 ms | 98.5 aJ | 145 aJ |

![delay against VDD](swalt_tist_k1o5_delay.png)

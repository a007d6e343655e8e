# swalt_inv_1

Inverter, the unit devices of the library. Function: Y = !A.

| size | pins | input capacitance (tt_025C_1v80) |
|---|---|---|
| 3 sites: 1.38 µm x 4.08 µm = 5.6304 µm² | in A; out Y; power VGND, VNB, VPB, VPWR | A 4.31 fF |

## Hysteresis

RC-extracted cell, science/'s DC bench (VDD 30..250 mV) and ramp. Onset: the lowest VDD with hysteresis from which every higher VDD is hysteresis or stuck (window past a rail). Predicted: none; never a pass mark.

| corner | onset DC | onset ramp | predicted, none | n | width at 100 mV | width at 200 mV | stuck |
|---|---|---|---|---|---|---|---|
| tt_027C | none | none | - | 1.327 | amplifier | amplifier | - |
| ss_027C | none | none | - | 1.336 | amplifier | amplifier | - |
| ff_027C | none | none | - | 1.316 | amplifier | amplifier | - |

![window width against VDD](swalt_inv_1_hysteresis.png)

## Operating range and leakage

Per Liberty corner (views/lib): switches, or dont_use with the measured reason (swalt_noswitch) listed below; leakage per state, supply side.

| corner | switches | leakage min (state) | leakage max (state) | leakage mean |
|---|---|---|---|---|
| tt_025C_1v80 | yes | 39.2 fW (!A) | 221 fW (A) | 130 fW |
| ss_100C_1v60 | yes | 4.82 pW (!A) | 7.33 pW (A) | 6.07 pW |
| ff_n40C_1v95 | yes | 187 aW (!A) | 970 fW (A) | 485 fW |
| tt_025C_0v40 | yes | 3.09 fW (A) | 3.69 fW (!A) | 3.39 fW |
| ss_025C_0v40 | yes | 1.05 fW (A) | 1.94 fW (!A) | 1.49 fW |
| tt_025C_0v20 | yes | 1.34 fW (A) | 1.53 fW (!A) | 1.44 fW |
| tt_025C_0v06 | yes | 327 aW (A) | 348 aW (!A) | 337 aW |

## Delay and internal energy

Every table read at index_1[2] (input slew) and index_2[1] (load), the point of the Verilog model's delays; energy: rise_power / fall_power, internal, per output transition.

| corner | arc | slew | load | delay rise | delay fall | energy rise | energy fall |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | A → Y | 150 ps | 2.00 fF | 113 ps | 54.8 ps | 13.7 fJ | -6.36 fJ |
| tt_025C_0v40 | A → Y | 15.0 µs | 2.00 fF | 12.1 µs | 10.7 µs | 578 aJ | -217 aJ |
| tt_025C_0v20 | A → Y | 3.00 ms | 2.00 fF | 1.53 ms | 1.39 ms | 158 aJ | -40.9 aJ |
| tt_025C_0v06 | A → Y | 75.0 ms | 2.00 fF | 13.6 ms | 8.79 ms | 22.8 aJ | 6.44 aJ |

![delay against VDD](swalt_inv_1_delay.png)

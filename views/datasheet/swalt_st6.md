# swalt_st6

Classical six-transistor inverting Schmitt trigger (TI-ST paper, Fig. 1). Function: Y = !A.

| size | pins | input capacitance (tt_025C_1v80) |
|---|---|---|
| 6 sites: 2.76 µm x 4.08 µm = 11.2608 µm² | in A; out Y; power VGND, VNB, VPB, VPWR | A 9.44 fF |

## Hysteresis

RC-extracted cell, science/'s DC bench (VDD 30..250 mV) and ramp. Onset: the lowest VDD with hysteresis from which every higher VDD is hysteresis or stuck (window past a rail). Predicted: eq. (1), the classical limit (no n); never a pass mark.

| corner | onset DC | onset ramp | predicted, eq. (1) | n | width at 100 mV | width at 200 mV | stuck |
|---|---|---|---|---|---|---|---|
| tt_027C | 114.75 mV | 114.75 mV | 74.7 mV | 1.327 | amplifier | 31.6 mV | - |
| ss_027C | 120.00 mV | 119.25 mV | 74.7 mV | 1.336 | amplifier | 30.4 mV | - |
| ff_027C | 114.00 mV | 113.75 mV | 74.7 mV | 1.316 | amplifier | 31.8 mV | - |

![window width against VDD](swalt_st6_hysteresis.png)

## Operating range and leakage

Per Liberty corner (views/lib): switches, or dont_use with the measured reason (swalt_noswitch) listed below; leakage per state, supply side.

| corner | switches | leakage min (state) | leakage max (state) | leakage mean |
|---|---|---|---|---|
| tt_025C_1v80 | yes | 308 fW (A) | 477 fW (!A) | 392 fW |
| ss_100C_1v60 | yes | 15.2 pW (A) | 20.4 pW (!A) | 17.8 pW |
| ff_n40C_1v95 | yes | 999 fW (A) | 1.94 pW (!A) | 1.47 pW |
| tt_025C_0v40 | yes | 9.83 fW (!A) | 10.1 fW (A) | 9.97 fW |
| ss_025C_0v40 | yes | 4.12 fW (!A) | 4.69 fW (A) | 4.41 fW |
| tt_025C_0v20 | yes | 4.25 fW (!A) | 4.26 fW (A) | 4.25 fW |
| tt_025C_0v06 | no, below | 920 aW (A) | 942 aW (!A) | 931 aW |

- tt_025C_0v06: transition: Y follows the function at reduced swing (17%..81% of VDD), but with the input at max_transition 7.5e+08 ns its slowest transition at the smallest load index, 0.0005 pF, is 1.066e+09 ns, past max_transition: no load keeps it within

## Delay and internal energy

Every table read at index_1[2] (input slew) and index_2[1] (load), the point of the Verilog model's delays; energy: rise_power / fall_power, internal, per output transition.

| corner | arc | slew | load | delay rise | delay fall | energy rise | energy fall |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | A → Y | 150 ps | 1.22 fF | 317 ps | 178 ps | 42.5 fJ | 32.8 fJ |
| tt_025C_0v40 | A → Y | 15.0 µs | 2.00 fF | 25.0 µs | 17.2 µs | 2.02 fJ | 662 aJ |
| tt_025C_0v20 | A → Y | 3.00 ms | 2.00 fF | 3.46 ms | 3.21 ms | 580 aJ | 266 aJ |
| tt_025C_0v06 | does not switch | - | - | - | - | - | - |

![delay against VDD](swalt_st6_delay.png)

# swalt_buf_2

Non-inverting buffer, output stage twice the unit. Function: X = A.

| size | pins | input capacitance (tt_025C_1v80) |
|---|---|---|
| 5 sites: 2.30 µm x 4.08 µm = 9.3840 µm² | in A; out X; power VGND, VNB, VPB, VPWR | A 4.79 fF |

## Operating range and leakage

Per Liberty corner (views/lib): switches, or dont_use with the measured reason (swalt_noswitch) listed below; leakage per state, supply side. Reduced swing: the band the output states it reaches at that corner (swalt_swing_low..swalt_swing_high, % of VDD); without it, full swing.

| corner | switches | leakage min (state) | leakage max (state) | leakage mean |
|---|---|---|---|---|
| tt_025C_1v80 | yes | 297 fW (A) | 479 fW (!A) | 388 fW |
| ss_100C_1v60 | yes | 12.9 pW (A) | 14.7 pW (!A) | 13.8 pW |
| ff_n40C_1v95 | yes | 970 fW (A) | 1.94 pW (!A) | 1.45 pW |
| tt_025C_0v40 | yes | 9.36 fW (!A) | 9.97 fW (A) | 9.66 fW |
| ss_025C_0v40 | yes | 3.52 fW (!A) | 4.43 fW (A) | 3.98 fW |
| tt_025C_0v20 | yes | 3.97 fW (!A) | 4.16 fW (A) | 4.06 fW |
| tt_025C_0v06 | yes, reduced swing: X 11..88 % of VDD | 1.04 fW (!A) | 1.05 fW (A) | 1.04 fW |

## Delay and internal energy

Every table read at index_1[2] (input slew) and index_2[1] (load), the point of the Verilog model's delays; energy: rise_power / fall_power, internal, per output transition.

| corner | arc | slew | load | delay rise | delay fall | energy rise | energy fall |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | A → X | 150 ps | 2.00 fF | 148 ps | 211 ps | 21.9 fJ | 31.1 fJ |
| tt_025C_0v40 | A → X | 15.0 µs | 2.00 fF | 15.6 µs | 18.8 µs | 983 aJ | 1.21 fJ |
| tt_025C_0v20 | A → X | 3.00 ms | 2.00 fF | 2.51 ms | 2.61 ms | 253 aJ | 313 aJ |
| tt_025C_0v06 | A → X | 75.0 ms | 2.00 fF | 29.3 ms | 30.3 ms | 39.8 aJ | 47.6 aJ |

![delay against VDD](swalt_buf_2_delay.png)

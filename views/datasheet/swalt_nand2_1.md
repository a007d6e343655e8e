# swalt_nand2_1

Two-input NAND; A drives the NMOS next to Y, B the one next to VGND. Function: Y = !(A&B).

| size | pins | input capacitance (tt_025C_1v80) |
|---|---|---|
| 4 sites: 1.84 µm x 4.08 µm = 7.5072 µm² | in A, B; out Y; power VGND, VNB, VPB, VPWR | A 4.42 fF, B 4.29 fF |

## Operating range and leakage

Per Liberty corner (views/lib): switches, or dont_use with the measured reason (swalt_noswitch) listed below; leakage per state, supply side.

| corner | switches | leakage min (state) | leakage max (state) | leakage mean |
|---|---|---|---|---|
| tt_025C_1v80 | yes | 10.3 fW (!A&!B) | 439 fW (A&B) | 131 fW |
| ss_100C_1v60 | yes | 4.03 pW (!A&!B) | 9.90 pW (A&B) | 6.32 pW |
| ff_n40C_1v95 | yes | 27.5 aW (!A&!B) | 1.94 pW (A&B) | 485 fW |
| tt_025C_0v40 | yes | 1.76 fW (!A&!B) | 5.67 fW (A&B) | 3.69 fW |
| ss_025C_0v40 | yes | 1.06 fW (!A&!B) | 2.03 fW (A&!B) | 1.66 fW |
| tt_025C_0v20 | yes | 814 aW (!A&!B) | 2.43 fW (A&B) | 1.58 fW |
| tt_025C_0v06 | no, below | 203 aW (!A&!B) | 535 aW (A&B) | 341 aW |

- tt_025C_0v06: A->Y (B): swing: Y spans 0.0193 to 0.0558 V in the sweeps; at the input rails its low level, 0.0193 V, stays above 20 % of 0.06 V, so Y does not cross the slew thresholds (20/80 %, the reduced-swing band) (A thresholds: up 0.0231 V, down 0.06 V); B->Y (A): swing: Y spans 0.0193 to 0.0555 V in the sweeps; at the input rails its low level, 0.0193 V, stays above 20 % of 0.06 V, so Y does not cross the slew thresholds (20/80 %, the reduced-swing band) (B thresholds: up 0.0222 V, down 0.06 V)

## Delay and internal energy

Every table read at index_1[2] (input slew) and index_2[1] (load), the point of the Verilog model's delays; energy: rise_power / fall_power, internal, per output transition.

| corner | arc | slew | load | delay rise | delay fall | energy rise | energy fall |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | A → Y | 150 ps | 2.00 fF | 120 ps | 73.7 ps | 14.7 fJ | -5.21 fJ |
| tt_025C_1v80 | B → Y | 150 ps | 2.00 fF | 143 ps | 78.1 ps | 20.6 fJ | -5.11 fJ |
| tt_025C_0v40 | A → Y | 15.0 µs | 2.00 fF | 12.5 µs | 11.7 µs | 626 aJ | -154 aJ |
| tt_025C_0v40 | B → Y | 15.0 µs | 2.00 fF | 12.8 µs | 12.8 µs | 780 aJ | -149 aJ |
| tt_025C_0v20 | A → Y | 3.00 ms | 2.00 fF | 1.61 ms | 1.67 ms | 168 aJ | -27.7 aJ |
| tt_025C_0v20 | B → Y | 3.00 ms | 2.00 fF | 1.73 ms | 1.87 ms | 206 aJ | -36.4 aJ |
| tt_025C_0v06 | does not switch | - | - | - | - | - | - |

![delay against VDD](swalt_nand2_1_delay.png)

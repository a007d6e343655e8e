# swalt_nor2_1

Two-input NOR; A drives the PMOS next to VPWR, B the one next to Y. Function: Y = !(A|B).

| size | pins | input capacitance (tt_025C_1v80) |
|---|---|---|
| 4 sites: 1.84 µm x 4.08 µm = 7.5072 µm² | in A, B; out Y; power VGND, VNB, VPB, VPWR | A 4.46 fF, B 4.45 fF |

## Operating range and leakage

Per Liberty corner (views/lib): switches, or dont_use with the measured reason (swalt_noswitch) listed below; leakage per state, supply side.

| corner | switches | leakage min (state) | leakage max (state) | leakage mean |
|---|---|---|---|---|
| tt_025C_1v80 | yes | 32.1 fW (A&!B) | 221 fW (!A&B) | 132 fW |
| ss_100C_1v60 | yes | 4.63 pW (A&B) | 7.72 pW (A&!B) | 6.31 pW |
| ff_n40C_1v95 | yes | 374 aW (!A&!B) | 970 fW (!A&B) | 488 fW |
| tt_025C_0v40 | yes | 1.54 fW (A&B) | 6.88 fW (!A&!B) | 3.63 fW |
| ss_025C_0v40 | yes | 652 aW (A&B) | 3.38 fW (!A&!B) | 1.54 fW |
| tt_025C_0v20 | yes | 723 aW (A&B) | 2.81 fW (!A&!B) | 1.55 fW |
| tt_025C_0v06 | no, below | 185 aW (A&B) | 552 aW (!A&!B) | 329 aW |

- tt_025C_0v06: A->Y (!B): swing: Y spans 0.00374 to 0.0373 V in the sweeps; at the input rails its high level, 0.0373 V, stays below 80 % of 0.06 V, so Y does not cross the slew thresholds (20/80 %, the reduced-swing band) (A thresholds: up 0 V, down 0.0342 V); B->Y (!A): swing: Y spans 0.00355 to 0.0373 V in the sweeps; at the input rails its high level, 0.0373 V, stays below 80 % of 0.06 V, so Y does not cross the slew thresholds (20/80 %, the reduced-swing band) (B thresholds: up 0 V, down 0.0336 V)

## Delay and internal energy

Every table read at index_1[2] (input slew) and index_2[1] (load), the point of the Verilog model's delays; energy: rise_power / fall_power, internal, per output transition.

| corner | arc | slew | load | delay rise | delay fall | energy rise | energy fall |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | A → Y | 150 ps | 1.30 fF | 164 ps | 68.2 ps | 17.5 fJ | -2.39 fJ |
| tt_025C_1v80 | B → Y | 150 ps | 1.30 fF | 142 ps | 55.6 ps | 14.2 fJ | -4.77 fJ |
| tt_025C_0v40 | A → Y | 15.0 µs | 2.00 fF | 15.3 µs | 11.2 µs | 694 aJ | -108 aJ |
| tt_025C_0v40 | B → Y | 15.0 µs | 2.00 fF | 14.0 µs | 10.9 µs | 673 aJ | -210 aJ |
| tt_025C_0v20 | A → Y | 3.00 ms | 2.00 fF | 1.95 ms | 1.56 ms | 174 aJ | -15.7 aJ |
| tt_025C_0v20 | B → Y | 3.00 ms | 2.00 fF | 1.81 ms | 1.46 ms | 179 aJ | -41.4 aJ |
| tt_025C_0v06 | does not switch | - | - | - | - | - | - |

![delay against VDD](swalt_nor2_1_delay.png)

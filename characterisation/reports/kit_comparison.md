# The SWALT cells beside the kit's (sky130_fd_sc_hd)

Made by `make kit-comparison` (characterisation/kitcmp.py, kitreport.py; records kitcmp/*): do not edit. tt models (`combined`, through characterisation/models.py), 25 C; every cell extracted by our own Magic run from its GDS; ratios are ours / kit. The bench and its sanity check are described below the tables.

## swalt_inv_1 beside sky130_fd_sc_hd__inv_1

| quantity | VDD | swalt_inv_1 | sky130_fd_sc_hd__inv_1 | ours/kit |
|---|---|---|---|---|
| area (LEF SIZE) | | 5.63 µm² (1.38 x 4.08) | 3.75 µm² (1.38 x 2.72) | 1.50 |
| FO4 delay, output rise | 1.8 V | 199 ps | 118 ps | 1.68 |
| FO4 delay, output fall | 1.8 V | 132 ps | 82.9 ps | 1.60 |
| FO4 delay, mean | 1.8 V | 166 ps | 101 ps | 1.65 |
| energy per transition (cycle / 2) | 1.8 V | 32.5 fJ | 18.8 fJ | 1.73 |
|   of it without the static power | 1.8 V | 32.5 fJ | 18.8 fJ | 1.73 |
| leakage (mean over A = 0, 1) | 1.8 V | 130 fW | 1.46 pW | 0.0893 |
| FO4 delay, output rise | 0.4 V | 8.97 µs | 18.7 µs | 0.481 |
| FO4 delay, output fall | 0.4 V | 9.34 µs | 19.9 µs | 0.469 |
| FO4 delay, mean | 0.4 V | 9.16 µs | 19.3 µs | 0.475 |
| energy per transition (cycle / 2) | 0.4 V | 1.14 fJ | 709 aJ | 1.61 |
|   of it without the static power | 0.4 V | 1.14 fJ | 706 aJ | 1.61 |
| leakage (mean over A = 0, 1) | 0.4 V | 3.39 fW | 4.53 fW | 0.748 |
| FO4 delay, output rise | 0.2 V | 1.45 ms | 4.58 ms | 0.317 |
| FO4 delay, output fall | 0.2 V | 1.34 ms | 1.91 ms | 0.702 |
| FO4 delay, mean | 0.2 V | 1.40 ms | 3.25 ms | 0.431 |
| energy per transition (cycle / 2) | 0.2 V | 516 aJ | 418 aJ | 1.24 |
|   of it without the static power | 0.2 V | 285 aJ | 170 aJ | 1.68 |
| leakage (mean over A = 0, 1) | 0.2 V | 1.44 fW | 1.50 fW | 0.956 |

At 0.4 and 0.2 V the kit's pull-up is its hvt PMOS, which draws 2.6 to 4.1 times as much current in the older ngspice models as in `combined` (the models section below): its figures and the ratios there are those of `combined`.

Bench figures (the report's bench section defines them):

| VDD | cycle | input transition at the cell, for the output rise / fall (ours; kit) | measured FO4 load (ours; kit) | static share of the cycle's energy (ours; kit) |
|---|---|---|---|---|
| 1.8 V | 5.76 ns | 64.1 ps / 207 ps; 50.7 ps / 121 ps | 17.2 fF; 9.70 fF | < 0.01 %; < 0.01 % |
| 0.4 V | 1.39 ms | 4.22 µs / 7.68 µs; 4.79 µs / 21.9 µs | 11.8 fF; 7.03 fF | 0.21 %; 0.45 % |
| 0.2 V | 321 ms | 1.72 ms / 1.74 ms; 2.06 ms / 5.79 ms | 11.8 fF; 6.98 fF | 45 %; 59 % |

## swalt_buf_2 beside sky130_fd_sc_hd__buf_2

| quantity | VDD | swalt_buf_2 | sky130_fd_sc_hd__buf_2 | ours/kit |
|---|---|---|---|---|
| area (LEF SIZE) | | 9.38 µm² (2.3 x 4.08) | 5.00 µm² (1.84 x 2.72) | 1.88 |
| FO4 delay, output rise | 1.8 V | 216 ps | 125 ps | 1.73 |
| FO4 delay, output fall | 1.8 V | 215 ps | 145 ps | 1.48 |
| FO4 delay, mean | 1.8 V | 216 ps | 135 ps | 1.60 |
| energy per transition (cycle / 2) | 1.8 V | 59.1 fJ | 26.8 fJ | 2.20 |
|   of it without the static power | 1.8 V | 59.1 fJ | 26.8 fJ | 2.20 |
| leakage (mean over A = 0, 1) | 1.8 V | 388 fW | 4.23 pW | 0.0917 |
| FO4 delay, output rise | 0.4 V | 12.8 µs | 26.2 µs | 0.487 |
| FO4 delay, output fall | 0.4 V | 12.8 µs | 16.2 µs | 0.792 |
| FO4 delay, mean | 0.4 V | 12.8 µs | 21.2 µs | 0.603 |
| energy per transition (cycle / 2) | 0.4 V | 2.25 fJ | 1.08 fJ | 2.07 |
|   of it without the static power | 0.4 V | 2.24 fJ | 1.08 fJ | 2.08 |
| leakage (mean over A = 0, 1) | 0.4 V | 9.66 fW | 10.2 fW | 0.946 |
| FO4 delay, output rise | 0.2 V | 1.66 ms | 4.81 ms | 0.346 |
| FO4 delay, output fall | 0.2 V | 1.67 ms | 2.39 ms | 0.699 |
| FO4 delay, mean | 0.2 V | 1.67 ms | 3.60 ms | 0.463 |
| energy per transition (cycle / 2) | 0.2 V | 1.21 fJ | 798 aJ | 1.51 |
|   of it without the static power | 0.2 V | 554 aJ | 258 aJ | 2.15 |
| leakage (mean over A = 0, 1) | 0.2 V | 4.06 fW | 3.37 fW | 1.21 |

At 0.4 and 0.2 V the kit's pull-up is its hvt PMOS, which draws 2.6 to 4.1 times as much current in the older ngspice models as in `combined` (the models section below): its figures and the ratios there are those of `combined`.

Bench figures (the report's bench section defines them):

| VDD | cycle | input transition at the cell, for the output rise / fall (ours; kit) | measured FO4 load (ours; kit) | static share of the cycle's energy (ours; kit) |
|---|---|---|---|---|
| 1.8 V | 5.76 ns | 136 ps / 59.7 ps; 56.2 ps / 38.9 ps | 19.2 fF; 7.69 fF | < 0.01 %; < 0.01 % |
| 0.4 V | 1.39 ms | 4.86 µs / 2.82 µs; 10.4 µs / 3.35 µs | 13.7 fF; 5.93 fF | 0.30 %; 0.65 % |
| 0.2 V | 321 ms | 691 µs / 634 µs; 2.45 ms / 843 µs | 13.8 fF; 5.89 fF | 54 %; 68 % |

## The models: the kit's hvt PMOS in the combined and the older model sets

The kit's cells use `sky130_fd_pr__pfet_01v8_hvt` for their PMOS, ours `pfet_01v8` and `nfet_01v8`. Every deck here loads the kit's `combined` models through characterisation/models.py (section tt, which keeps the hvt device: its entry includes the continuous models that define it, and the runs below read it from there). Drain current at |Vgs| = |Vds| = V, source and body at 0, 25 C, each device at our unit W/L and the kit's (the devices of each side's inv_1, their extracted diffusion areas), in `combined` (models.py, tt) and in the older `$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice` tt (loaded as a new user would):

| device | W/L (µm) | V | combined | older ngspice | older / combined |
|---|---|---|---|---|---|
| nfet_01v8 | 1/0.22 (ours) | 1.8 | 364 µA | 380 µA | 1.04 |
| nfet_01v8 | 1/0.22 (ours) | 0.4 | 1.11 nA | 1.11 nA | 1.00 |
| nfet_01v8 | 1/0.22 (ours) | 0.2 | 2.54 pA | 2.54 pA | 1.00 |
| nfet_01v8 | 0.65/0.15 (kit) | 1.8 | 296 µA | 336 µA | 1.13 |
| nfet_01v8 | 0.65/0.15 (kit) | 0.4 | 942 pA | 1.09 nA | 1.16 |
| nfet_01v8 | 0.65/0.15 (kit) | 0.2 | 2.95 pA | 2.93 pA | 0.994 |
| pfet_01v8 | 1.2/0.22 (ours) | 1.8 | 131 µA | 137 µA | 1.04 |
| pfet_01v8 | 1.2/0.22 (ours) | 0.4 | 444 pA | 479 pA | 1.08 |
| pfet_01v8 | 1.2/0.22 (ours) | 0.2 | 2.02 pA | 2.25 pA | 1.11 |
| pfet_01v8 | 1/0.15 (kit) | 1.8 | 183 µA | 200 µA | 1.10 |
| pfet_01v8 | 1/0.15 (kit) | 0.4 | 9.50 nA | 9.50 nA | 1.00 |
| pfet_01v8 | 1/0.15 (kit) | 0.2 | 286 pA | 286 pA | 1.00 |
| pfet_01v8_hvt | 1.2/0.22 (ours) | 1.8 | 111 µA | 117 µA | 1.06 |
| pfet_01v8_hvt | 1.2/0.22 (ours) | 0.4 | 6.05 pA | 9.78 pA | 1.62 |
| pfet_01v8_hvt | 1.2/0.22 (ours) | 0.2 | 16.5 fA | 29.0 fA | 1.76 |
| pfet_01v8_hvt | 1/0.15 (kit) | 1.8 | 134 µA | 148 µA | 1.11 |
| pfet_01v8_hvt | 1/0.15 (kit) | 0.4 | 121 pA | 319 pA | 2.64 |
| pfet_01v8_hvt | 1/0.15 (kit) | 0.2 | 261 fA | 1.08 pA | 4.11 |

At 0.2 and 0.4 V the kit's hvt PMOS (at its W/L) draws 2.6 to 4.1 times as much current in the older models as in `combined`; our devices at our W/L differ by at most 11 % between the two. The kit's pull-up is that device: its figures at 0.4 and 0.2 V above, and the ratios there, are those of the `combined` models.

## The bench

- Extraction: each of the four cells extracted by our own Magic run from its GDS (ours: the GDS sign-off's drc step wrote; the kit's: `libs.ref/sky130_fd_sc_hd/gds`), sign-off's recipe (signoff/pex.py `extract`: R+C by extresist, run on the .ext with its capacitors sorted so that every run and folder gives the same netlists; the coupling it counts twice taken off, capacitors in one order). The kit's netlists stay under build/.
- Area: the LEF SIZE (ours views/lef/swalt.lef, the kit's `libs.ref/sky130_fd_sc_hd/lef`).
- FO4: a ramp drives a copy of the cell (the shaping copy), which drives the cell under test and three more copies; the cell under test drives four copies of itself through a 0 V source (the charge into them gives the measured FO4 load); each of those seven copies drives four copies (the C-only netlist extracted with the cell) with open outputs, so each load's input sees an FO4 stage's Miller charge. Delays 50 % to 50 % from the cell's input to its output, input transitions 20-80 % at the cell's input. tt models, 25 C.
- Energy per transition: the energy drawn from the DUT's supplies (VPWR and VPB, its own sources) over one full input cycle (rise, hold, fall, hold), halved. Beside it, the same less the static power of each input level (the DUT's supply power late in that level's hold, settled) over the time it is held (from the input's 50 % crossings); the bench rows give the static share. The decks sit VDD lower (ground rail at -VDD, supplies at 0 V), where the supply currents resolve fA.
- Leakage: supply power (VPWR and VPB) of the cell alone with its input at each rail, operating point at gmin 1e-22 S (the deck shifted VDD down, as the characteriser's), mean of the two input levels.
- Time scales with the supply: t_u = 1 fF x VDD / I_weak, I_weak the smallest drain current of the pair's devices (the table above, `combined`) at |Vgs| = |Vds| = VDD. Both cells of a pair share t_u, so they run one input cycle: the input ramp lasts 10 t_u, each hold 200 t_u, the longest time step is 0.2 t_u. The FO4 delays came out at 1.8 to 16 t_u. When the bench was set up, holds of 50 t_u failed the settle gate (our cells at 1.8 V), and a quarter of the step moved the delays by less than 0.2 %, the cycle's charge by less than 0.12 % and the input transitions by less than 2 %. The settle gate: at the end of each hold the cell's output lies within 0.1 % of VDD of its operating point at that input (computed in the same deck), and the operating points within 10 % of VDD of the rails. Transients at gmin 1e-18 S (1e-15 S moved the low-VDD cycles' charge by up to 1.2 %), abstol 1e-15 A at 1.8 V, 1e-17 A at 0.4 and 0.2 V.

| pair | t_u at 1.8 V | t_u at 0.4 V | t_u at 0.2 V |
|---|---|---|---|
| inv_1 | 13.7 ps | 3.30 µs | 765 µs |
| buf_2 | 13.7 ps | 3.30 µs | 765 µs |

## Sanity check of the bench against the Liberty files

The mean of the rise and fall FO4 delays must lie within 20 % of the mean the file gives at the same input transitions and load (each table read bilinearly at the transition measured at the cell's input and the load 4 x the file's capacitance of the cell's input for that edge, rise_capacitance for the output rising, fall_capacitance for falling; no wiring, the bench has none). The kit's cells against its tt_025C_1v80 file; ours against views/lib at every supply a file is there for. Each edge's ratio is given beside the mean's.

- swalt_inv_1 at 1.8 V against swalt_tt_025C_1v80.lib: rise 199 ps against 199 ps (1.00), fall 132 ps against 130 ps (1.02), at input transitions 64.1 ps / 207 ps and loads 17.2 fF / 17.2 fF; mean 1.01: pass (gate 0.8 to 1.2)
- swalt_inv_1 at 0.4 V against swalt_tt_025C_0v40.lib: rise 8.97 µs against 9.86 µs (0.910), fall 9.34 µs against 8.20 µs (1.14), at input transitions 4.22 µs / 7.68 µs and loads 11.8 fF / 11.8 fF; mean 1.01: pass (gate 0.8 to 1.2)
- swalt_inv_1 at 0.2 V against swalt_tt_025C_0v20.lib: rise 1.45 ms against 1.69 ms (0.861), fall 1.34 ms against 1.54 ms (0.871), at input transitions 1.72 ms / 1.74 ms and loads 11.8 fF / 11.8 fF; mean 0.866: pass (gate 0.8 to 1.2)
- sky130_fd_sc_hd__inv_1 at 1.8 V against sky130_fd_sc_hd__tt_025C_1v80.lib: rise 118 ps against 89.6 ps (1.32), fall 82.9 ps against 83.3 ps (0.996), at input transitions 50.7 ps / 121 ps and loads 9.56 fF / 8.86 fF; mean 1.17: pass (gate 0.8 to 1.2)
- swalt_buf_2 at 1.8 V against swalt_tt_025C_1v80.lib: rise 216 ps against 217 ps (0.995), fall 215 ps against 212 ps (1.02), at input transitions 136 ps / 59.7 ps and loads 19.2 fF / 19.2 fF; mean 1.00: pass (gate 0.8 to 1.2)
- swalt_buf_2 at 0.4 V against swalt_tt_025C_0v40.lib: rise 12.8 µs against 11.6 µs (1.10), fall 12.8 µs against 12.4 µs (1.04), at input transitions 4.86 µs / 2.82 µs and loads 13.8 fF / 13.7 fF; mean 1.07: pass (gate 0.8 to 1.2)
- swalt_buf_2 at 0.2 V against swalt_tt_025C_0v20.lib: rise 1.66 ms against 1.60 ms (1.04), fall 1.67 ms against 1.62 ms (1.03), at input transitions 691 µs / 634 µs and loads 13.8 fF / 13.8 fF; mean 1.04: pass (gate 0.8 to 1.2)
- sky130_fd_sc_hd__buf_2 at 1.8 V against sky130_fd_sc_hd__tt_025C_1v80.lib: rise 125 ps against 112 ps (1.12), fall 145 ps against 122 ps (1.19), at input transitions 56.2 ps / 38.9 ps and loads 7.23 fF / 6.59 fF; mean 1.15: pass (gate 0.8 to 1.2)

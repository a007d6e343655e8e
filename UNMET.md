| figure | target | measured | issue |
|---|---|---|---|
| Unit inverter sized for low VDD | N/P ratio from an ngspice sweep puts VM at VDD/2 at a stated low VDD (50-100 mV) | inv_1 sized for 1.8 V (N 0.64 / P 0.96 um); no switching at 100 mV; lowest stated supply 350 mV | #6 |
| Eq. (6) and eq. (1) in code, unit test | 46 mV for n = 1.3, K = 5; 75 mV classical limit | not coded | #6 |
| Slope factor n of the unit devices | n by gm/Id per device and corner, checked by subthreshold swing | not extracted | #6 |
| Schmitt schematics | CDL of swalt_tist_k5, swalt_tist_k1, swalt_tist_k1o5, swalt_st6 | none | #6 |
| Hysteresis bench, two methods | onsets of every cell agree within 2 mV between two methods | no bench | #6 |
| Mismatch fraction (`make mismatch`) | fraction of samples with hysteresis, 95 % interval; aim: >= 95 % of K5 at <= 60 mV | no target | #6 |
| Schmitt cells drawn | swalt_tist_k5, _k1, _k1o5, swalt_st6: DRC 0 (Magic, KLayout), LVS match, extracted, no-copy, LEF | not drawn | #7 |
| Generator generality | swalt_nand2_1, swalt_nor2_1, swalt_buf_2 from CDL, no per-cell code, clean through the spine | not drawn (one diffusion strip, no breaks) | #7 |
| Contact report vs independent count | per-node licon count from extraction equals the generator's report | no independent count | #7 |
| Onset order on extracted netlists | one ngspice session: K5 < K1 < K1/5, st6 above K5, no hysteresis on inv | not run | #8 |
| Inner-node fault | feedback-inverter output cut in layout: hysteresis vanishes, acceptance fails | not built | #8 |
| Liberty at low-supply spec corners | tt_025C_0v40, ss_025C_0v40, tt_025C_0v20 shipped and independently checked | not shipped (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95 shipped) | #8 |
| Datasheets | half a page per cell, hysteresis width vs VDD with plots | none | #8 |
| First-five block | TI-ST K5, TI-ST K1, st6, inv_1, tap placed, routed, timed at 3 corners, DRC/LVS clean | block holds inv_1 and tap only | #8 |
| Kit comparison | swalt_inv_1 / buf_2 beside sky130_fd_sc_hd__inv_1 / buf_2: area, FO4 delay, energy | none | #8 |
| Remaining core cells | inv_2, inv_4, buf_2, relaxation-oscillator cell, transmission-gate select, nand2, nor2, nand3, tie high/low, fill 1/2/4, decap | none drawn | not filed |
| Oscillators | ring and relaxation oscillator oscillate on extracted netlists at 1.8 V and at the lowest stated VDD; frequency per corner | none | not filed |
| Addressable array | decoder + transmission-gate select, DUT rows on own rails from met4 straps; Icarus address sweep, routed block, unselected cells isolated in ngspice | none | not filed |

| figure | target | measured | issue |
|---|---|---|---|
| Mismatch fraction (`make mismatch`) | >= 95 % of swalt_tist_k5 samples with hysteresis at <= 60 mV (tt_mm, 200 samples) | 37 % at 55 mV (95 % interval 30..44 %), 32 % at 60 mV (26..39 %); the unit devices' sigma(VM) is 9 mV at 60 mV. Same cell with every device x16 (`make mismatch MM_SCALE=16`): 92 % at 56 mV (87..95 %); x64: 100 % at 52 and 56 mV (98..100 %). The aim needs 16-64x the unit's gate area, beyond the template's diffusion rows (the kit's PMOS balances the NMOS only near L = 0.22 um, so longer L is no way out) | not filed |
| Onset order on extracted netlists | one ngspice session: K5 < K1 < K1/5, st6 above K5, no hysteresis on inv | not run | #8 |
| Inner-node fault | feedback-inverter output cut in layout: hysteresis vanishes, acceptance fails | cut in the schematic copy: hysteresis vanishes and the acceptance fails (tests/test_hysteresis.py); the layout cut is not built | #8 |
| Liberty at low-supply spec corners | tt_025C_0v40, ss_025C_0v40, tt_025C_0v20 shipped and independently checked | not shipped (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95 shipped) | #8 |
| Liberty and Verilog of every drawn cell | swalt_tist_k5, _k1, _k1o5, swalt_st6, swalt_nand2_1, swalt_nor2_1, swalt_buf_2 characterised at every spec lib_corner, checked by the independent bench | drawn, signed off, LEF and CDL shipped; Liberty and Verilog hold swalt_inv_1 and swalt_tap only | #8 |
| Datasheets | half a page per cell, hysteresis width vs VDD with plots | none | #8 |
| First-five block | TI-ST K5, TI-ST K1, st6, inv_1, tap placed, routed, timed at 3 corners, DRC/LVS clean | block holds inv_1 and tap only | #8 |
| Kit comparison | swalt_inv_1 / buf_2 beside sky130_fd_sc_hd__inv_1 / buf_2: area, FO4 delay, energy | none | #8 |
| Remaining core cells | inv_2, inv_4, buf_2, relaxation-oscillator cell, transmission-gate select, nand2, nor2, nand3, tie high/low, fill 1/2/4, decap | drawn and signed off: nand2_1, nor2_1, buf_2 (layout, LEF, CDL; no Liberty yet, see the Liberty row); not drawn: inv_2, inv_4, relaxation-oscillator cell, transmission-gate select, nand3, tie high/low, fill 1/2/4, decap | not filed |
| Oscillators | ring and relaxation oscillator oscillate on extracted netlists at 1.8 V and at the lowest stated VDD; frequency per corner | none | not filed |
| Addressable array | decoder + transmission-gate select, DUT rows on own rails from met4 straps; Icarus address sweep, routed block, unselected cells isolated in ngspice | none | not filed |

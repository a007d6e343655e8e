# swalt_first5: figures

Written by `make -C block first5-report` (block/scripts/first5_report.py) from the records of the block's make steps, build/record/<step>/<item>.json; each row names its record (item swalt_first5 unless given).

| figure | value | record |
|---|---|---|
| die area | 1313.76 um^2 | block-flow |
| row area (2 logic rows, 2 DUT rows) | 600.58 um^2 | block-flow |
| cell area (the design's cells and taps; fillers not counted) | 118.24 um^2 | block-flow |
| utilisation (cell area / row area) | 19.7 % | block-flow |
| wire length (detailed router) | 97 um | block-flow |
| router DRC errors / antenna nets | 0 / 0 | block-flow |
| taps | 16 | block-flow |
| widest in-row tap distance, all rows / latch-up limit | 14.72 um / 30.19 um | block-flow |
| cells on VPWR / on VDD_DUT (taps and fillers included) | 144 / 141 | block-domains |
| STA worst setup / hold slack, tt_025C_1v80 | 11.256 ns / 8.469 ns | block-sta/swalt_first5.tt_025C_1v80 |
| STA worst setup / hold slack, ss_100C_1v60 | 11.040 ns / 8.676 ns | block-sta/swalt_first5.ss_100C_1v60 |
| STA worst setup / hold slack, ff_n40C_1v95 | 11.387 ns / 8.337 ns | block-sta/swalt_first5.ff_n40C_1v95 |
| current between VPWR and VDD_DUT (VDD_DUT 60 mV, VPWR 60 mV to 1.8 V), DUT inputs low / high | 0 A / 0 A (bound 5e-16 A) | block-supply |
| tist_k5 output at VDD_DUT 60 mV, VPWR 1.8 V: start / input high / end | 7.3 mV / 51.9 mV / 7.3 mV | block-supply |
| tist_k1 output at VDD_DUT 60 mV, VPWR 1.8 V: start / input high / end | 6.9 mV / 52.4 mV / 6.9 mV | block-supply |
| inv_1 output at VDD_DUT 60 mV, VPWR 1.8 V: start / input high / end | 54.4 mV / 4.8 mV / 54.4 mV | block-supply |
| st6 output at VDD_DUT 60 mV, VPWR 1.8 V: start / input high / end (dont_use at 60 mV: not judged) | 49.0 mV / 9.8 mV / 49.0 mV | block-supply |

Checks (each passed in the run its record names):

- block-domains: every instance kept, in its region, on its supply
- block-kitcheck: no kit cell in netlists, DEF, GDS, platform
- block-drc-magic: Magic drc(full) on the merged GDS
- block-drc-klayout: KLayout sky130A_mr.drc on the merged GDS
- block-lvs: Magic extraction vs the flow's netlist (netgen), three supplies
- block-sim: Icarus: RTL and routed netlist with our models
- block-supply: ngspice on the extracted block: supplies apart, DUTs switching at 60 mV

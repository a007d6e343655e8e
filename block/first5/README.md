# block/first5: the first five cells on a supply of their own

`swalt_first5` puts the request's first five cells in a routed block: `swalt_tist_k5`, `swalt_tist_k1`,
`swalt_st6` and `swalt_inv_1` as devices under test (DUTs) on the supply `VDD_DUT` / `VGND`, the tap in
every row, beside a chain of eight `swalt_inv_1` on the 1.8 V `VPWR` / `VGND`. The DUTs cannot share the
1.8 V rows: tist_k5 and tist_k1 are stuck at every block corner (dont_use in those Liberty files), and
on the chip they are measured at tens of millivolts.

Run it alone with `make -C block first5` (after `make cells`); each step is its own target, listed in
`first5.mk`, and writes one record `build/record/<step>/swalt_first5*.json`. The figures are in
`report.md`, written from those records by `make -C block first5-report`.

## The design
- `swalt_first5.v`: every instance instantiated in the source, none chosen by synthesis. Pins `in` -> `out` (the chain u0..u7); each DUT has an
  input and an output pin of its own (`k5_a`/`k5_x`, `k1_a`/`k1_x`, `st6_a`/`st6_y`, `inv_a`/`inv_y`),
  so each is driven and read on its own supply from outside the block. No shared probe line yet: the
  select gates that would share one come with the array.
- `floorplan_pre.tcl`: all instances `dont_touch` through ORFS's floorplan step (its `remove_buffers`
  takes tist_k5 and tist_k1 for buffers), and the DUT voltage domain over the DUT rows.
- `floorplan_post.tcl`: the rows made again with a one-row gap around the domain, so rows 0 and 1 are
  logic, row 2 does not exist, rows 3 and 4 are the DUT region; the DUTs join the region (and its group,
  which global placement reads).
- `pdn.tcl`, `pdn_post.tcl`: a grid per domain, met1 rails and met4 straps at the platform's width and
  pitch. The DUT grid's VGND straps sit at the core grid's VGND offset and are joined to them across the
  empty row (one VGND); its VDD_DUT straps a quarter pitch over, where the core grid has no strap, so a
  VDD_DUT strap never ends facing a VPWR one (at the same offset they would end 0.255 um apart, under
  met4's 0.3 um spacing).
- `supplies.tcl`, `place_post.tcl`: every cell's VPWR and VPB pin on `VDD_DUT` when it lies in the DUT
  region, on `VPWR` elsewhere, set after placement and again before the final report (for the fillers).
  `global_connect`'s region rules reach only the region's members, not the taps and fillers placed there.
- `constraint.sdc`: the spec's values on the logic ports; the DUT ports are not timed. OpenSTA times
  only `in` -> `out`; it finds the eight DUT ports untimed (check_setup lists them as ports without
  input or output delay and as unconstrained endpoints), and `block/scripts/sta_check.py` requires
  exactly them. It still computes delays through swalt_st6 and swalt_inv_1 with the block corner's
  Liberty (1.6 to 1.95 V, not VDD_DUT) but checks those paths against no clock; swalt_tist_k5 and
  swalt_tist_k1 have no arc at the block corners, so the paths from k5_a and k1_a end at the cells'
  inputs and nothing reaches k5_x and k1_x. The max transition, capacitance and fanout limits still
  apply to every DUT pin (records `block-sta/swalt_first5.<corner>`, `make -C block first5-sta`).

## The checks
| step | what passes |
|---|---|
| block-flow | ORFS ran to the final GDS; router DRC 0, antenna 0; taps in every row, no in-row tap distance past the latch-up bound |
| block-domains | every Verilog instance kept with its master; DUTs inside the region, the chain outside; every cell on its rows' supply; one empty row between the supplies |
| block-kitcheck | no kit cell anywhere |
| block-drc-magic, block-drc-klayout | zero errors on the merged GDS |
| block-lvs | Magic extraction vs the flow's netlist with power pins; VPWR, VDD_DUT and VGND are three nets |
| block-sta | OpenRCX + OpenSTA at each block corner on the logic region |
| block-sim | Icarus on the RTL and on the routed netlist with our Verilog models |
| block-supply | ngspice (kit tt models, 25 C, one thread) on Magic's flat extraction of the routed GDS with its capacitance. Separation: with VDD_DUT at 60 mV, the change in I(VDD_DUT) as VPWR goes from 60 mV to 1.8 V, DUT inputs low and then high, is below 0.5 fA (a tenth of inv_1's 5.4 fA at 60 mV; the script checks this against the Liberty); KLayout's connectivity of the GDS finds VDD_DUT, VPWR and VGND as three nets. The extraction has no well or substrate junction, so this shows that no conductor joins the supplies, not the leakage of silicon. Switching: at VDD_DUT 60 mV and VPWR 1.8 V each DUT input ramps 0 -> 60 mV -> 0 over 75 s, and each DUT the 60 mV Liberty times (k5, k1, inv) goes past its stated swing and back, within VDD_DUT's rails; st6 (dont_use at 60 mV, transition) is measured, not judged |

The planted faults these checks must catch are edit scripts and patches in `tests/cases/first5/`, applied
by the tests to copies.

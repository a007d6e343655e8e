# SWALT: Schmitt Weak-inversion Array for Low-voltage Test

Standard cells for SKY130 (sky130A), drawn by our own C++17 generator with the z3 C++ API, signed off
with Magic, netgen, KLayout and ngspice, and built into a block with Yosys and OpenROAD-flow-scripts.
The request is `../shared/MISSION.md`; figures not yet met are listed in `UNMET.md`.

## Two commands

On a fresh machine of the `chip` kind (Magic, netgen, KLayout, ngspice, Yosys, OpenROAD-flow-scripts,
Icarus, cmake, g++ and the kit in `$PDK_ROOT`, default `/opt/pdk`):

    make          # venv with z3-solver, build the generator, generate the cells, sign them off,
                  # write the views, characterise, build and check the block, run the science and
                  # the faults drawn in layout, and the oscillators' acceptance
    make test     # everything `make` does, then the tests (pytest), damage tests included

`.ci/run` runs `make test`, prints `UNMET.md` and a table of each stage's wall time (each make step, each
test file, the total). `make release` refuses while `UNMET.md` has a row.

## Each step runs once; the tests read what it found

- `make` is one graph run `JOBS` jobs at a time (`make JOBS=8`; default 2): the sub-makes of `signoff/`,
  `characterisation/`, `science/` and `block/` share its job slots, every tool run is its own target, and each tool runs
  on one thread (KLayout `thr=1`, ngspice `num_threads=1`, OpenROAD `-threads 1`). What can start does: the
  block and the science run beside sign-off and characterisation.
- Every tool run writes a record, `build/record/<step>/<item>.json` (`record/record.py`): its verdict (`pass`, `fail`, or `not run` where the check could not be made: a test reading that fails unless UNMET.md names it as `not run: STEP/ITEM`, and then it is an expected failure), the
  tool's own counts and figures, and the sha256 of every file it read and wrote. A failing check writes a
  `fail` record and stops `make`; the record is then removed, so the item runs again.
- Tests of the clean library read the records (`rec(step, item)` in `tests/conftest.py`) and never run a
  step again. A record whose files changed since it was written is stale, and a test reading it fails
  naming it (`tests/test_record.py` shows this on a copy of the real records for every stage); so does a
  record never written. `python3 record/record.py show STEP` / `check` print them.
- Damage tests run their own flows on copies, each in its own `tmp_path`; no test writes under `build/`.
- pytest runs on `JOBS` workers (pytest-xdist), one test handed out at a time, longest first
  (`tests/durations.json`, rewritten from the last run by `make test-durations`; it orders, never judges).

## The flow, one folder a step (each runs alone with `make <step>`)

| folder | what | make |
|---|---|---|
| `rules/` | the one rule table: template and every design rule, each tagged with its DRM rule ID | |
| `record/` | a step's record (verdict, counts, hashes of what it read and wrote) and the stage-time table of `.ci/run` | `python3 record/record.py show STEP` |
| `generator/` | C++17 + z3: CDL schematic in, Magic `.mag` and a yield report out (`record_cell.py` records it: `cells/<cell>`). `placer.cpp` chooses each row's device order, flips, shared diffusion and breaks, and fingers (`m=`); `router.cpp` routes li1 and met1 (mcon) on the track grid, each rule a constraint between grid neighbours, connectivity as one path a terminal, and metal apart from every terminal (a loop of flow) forbidden by facts added when a model draws it; `logic_cell.cpp` draws what they chose; a cell of more than 6 signal nets (the oscillators) is drawn in parts (`parts.cpp`: its channel-connected groups packed in schematic order, at most 4 fingers a row a part, each part placed and routed as a cell whose pins are the nets it shares, the parts abutted and those nets joined on met2 from a via stack on each part's pin; a 5-stage ring drawn whole was not routed within 800M rlimit in a session's scratch run), devices with drain and source on one net (the MOS capacitor) allowed. Counts, not seconds: `--rlimit` per solve (the report gives the total used of the rlimit of every solve begun), fixed seed | `make generator`, `make cells` |
| `cells/` | schematics (CDL) written as source, never derived from a layout: the LVS reference: `inv_1`, `tap`, the TI-ST Schmitt triggers `tist_k5`, `tist_k1`, `tist_k1o5`, the classical `st6`, and `nand2_1`, `nor2_1`, `buf_2`, and the oscillators of use case 2, `ring` (a ring of unit inverters with an enable) and `relosc` (the relaxation oscillator of the three-inverter Schmitt trigger paper, Section IV, Fig. 14: TI-ST, two-inverter current source, on-cell MOS capacitor) | |
| `signoff/` | Magic DRC (full), KLayout DRC (kit deck + `extra.drc` for difftap.8/licon.5a) on rows tap\|cell\|tap and an abutment array (every cell beside every cell, N and FN, in upright and mirrored rows), netgen LVS (FET W/L tolerance 1e-4, its edge pinned on every logic cell by `tests/test_lvs.py`) and the extracted `.subckt` port order equal to the CDL's (netgen pairs a top cell's pins by name; every user instantiates a cell by position), an independent licon count per node from the GDS against the generator's report (`contacts.py`, li1-mcon-met1-via1-met2 connectivity), no dead metal: every conductor island (li1, met1, poly, diffusion reaching no device terminal, tap or pin) named by layer and position (`islands.py`), RC extraction (Magic writes the `.ext`'s capacitors in an order hashed on memory addresses, which varies from run to run and so seemed to vary with the folder: the `.ext`'s `cap` lines are sorted and extresist runs on them in a new Magic run, so every run and folder writes the same netlists, but for the numbers of the oscillators' resistor sub-nodes, which followed the folder's path length; the netlist's capacitors sorted into one order too; the coupling capacitance Magic's extresist counts twice, magic#550, taken off each net's capacitors to the substrate node), extraction that adds up (`pexcap.py`: per net, the R+C netlist's total capacitance within 1 % of the C-only netlist's from the same `.ext`, and the same coupling pairs), no-copy check against every kit cell in 8 orientations; one file a step, one make target and record an item (Magic DRC once a top; KLayout DRC, contacts, islands and no-copy read its GDS; both KLayout decks in one start, `kdrc.drc`) | `make signoff`, `make pex`, `make -C signoff pexcap`, `make -C signoff contacts`, `make -C signoff islands`, `make -C signoff nocopy GDS=<f.gds> CELL=<name>` |
| `views/` | committed views: CDL, LEF (Magic), Liberty and Verilog; `views/mag/swalt.mag.sha256`, the digests of the generated cells, against which CI's generator run is compared | `make views`, `make update-views` |
| `characterisation/` | one characteriser for every cell (`char.py`: pins and functions from `cells/cells.toml`, devices from the RC-extracted netlist, no cell code; one make item a cell and corner): every arc with the side inputs that let it through; the operating range measured per arc (DC sweeps up and down, run past the rails, and a transient), with two bands: full swing when the output follows the function both ways to within 10 % of VDD of the rails; reduced swing within the slew thresholds, 20 %: timed too, each such output stating the swing it reaches (`swalt_swing_low`/`swalt_swing_high`, its worst levels over every arc, DC and transient, rounded outward to whole percent); short of 20 %, or switching with a transition past max_transition at every load, the cell ships `dont_use` with no arcs and the measured reason in `swalt_noswitch` (`swing:`, `stuck...`, `transition:`); each output's `max_capacitance` (the spec's limit, or lower where its transition reaches max_transition first, interpolated between probe loads that bracket it, never extrapolated) and loads that end there; NLDM delay and transition tables, internal power split per edge as the kit does, pin capacitance rise and fall, leakage per state (per held output level where a Schmitt cell is bistable); each quantity one small procedure. An oscillator (`kind = "oscillator"` in `cells/cells.toml`: `swalt_ring`, `swalt_relosc`) has no arcs: its output is an unclocked source, so it ships `dont_use` with `swalt_noswitch` "oscillator: ..." and `swalt_static` (the enable-off state and its output's level there, within 10 % of VDD of the rail or as far as the pin's `swalt_swing_low` states), the leakage of that state alone (oscillating, it draws its switching current, which is no leakage; `make oscillators` reports it), and the enable's capacitance, the charge between the static state and the oscillating state (over whole periods, a constant current taken out); its Verilog model toggles every `HALF_PERIOD_NS` (a parameter, 1 ns unless set; the measured frequency is the oscillator stage's), with no specify block. Seven corners, the spec's lib corners: the three block corners and the low-supply ones (0.4 V tt and ss, 0.2 V, 60 mV); at a low-supply corner every time of the characterisation (slew indices, holds, time step, `default_max_transition`) is the block corners' times x the corner's time scale (`timescale.py`: the unit inverter's VDD / drive current against tt_025C_1v80, on a 1-2-5 step at or above it: 1e5 at 0.4 V tt, 2e5 at ss, 2e7 at 0.2 V, 5e8 at 60 mV), the capacitance and fanout limits stay, and the file says so in its header; there the edge decks sit VDD lower (supplies at 0 V, ground at -VDD, as the leakage decks do), so the fA supply currents are read at nodes near 0 V, at gmin 1e-22 S. `libwrite.py` assembles a corner's Liberty, `verilog.py` the Verilog models (specify delays from the tt Liberty), `func.py` checks each cell's extracted netlist against its Verilog model simulated by Icarus over every input combination at the block corners and at 0.2 V and 60 mV (there at the library's 10 % swing, or at the reduced swing an output pin states, DC and transient alike), and at the datasheet corners of the cells that switch at no block corner (tist_k5 at ss 60 mV, tist_k1 at ss 100 mV: their time scales measured as timescale.py does, items timescale/ss_025C_0v06 and ss_025C_0v10, and the swing func.py states for each), so every logic cell matches its model at a typical and a slow corner; an oscillator's check at those corners is the DC test of its static state on the extracted netlist, and its model in Icarus (static level, then toggling); where a corner's Liberty says a cell does not switch, the check recorded there is the stated DC test of its reason (stuck, stuck at, swing, transition) on the extracted netlist, and an item in which no check ran records `not run`, never `pass` (and the tap's DC current). An independent bench (`libbench/`, shares no code with the writer) re-simulates every Liberty entry type, each output's swing (the stated one, else the full 10 %), each oscillator's entries (no arcs, dont_use with its reason, its static state, the enable's capacitance by its own run over whole periods, the static leakage) and each no-switch claim (by the same two-band rule, or a transition past max_transition) in every file, its own times stretched by the file's largest slew over 1.5 ns; the kit's model sections without their legacy discrete models (`models.py`: 0.1 s an ngspice start instead of 8 s, the same numbers, `tests/test_models.py`); each item a record (`recorded.py`) | `make models`, `make characterise`, `make -C characterisation cells`, `make -C characterisation libcheck LIB=<f.lib>` |
| `characterisation/reports/` | the kit comparison (`kitcmp.py`, `fo4lib.py`, `kitreport.py`): `swalt_inv_1` and `swalt_buf_2` beside the kit's `inv_1` and `buf_2`, all four extracted by our Magic run from their GDS with sign-off's recipe; area, FO4 delay, energy per transition and leakage at 1.8, 0.4 and 0.2 V (tt, 25 C), the devices' currents in the `combined` and the older models, and the bench's 20 % check against the kit's Liberty and ours (records `kitcmp/<item>`; `kit_comparison.md`, compared with the fresh one by the tests) | `make kit-comparison`, `make -C characterisation update-kit-report` |
| `science/` | use case 1, the science on the Schmitt cells: sizing sweeps (`sizing.py`), the equations (`theory.py`), n by gm/Id and by swing (`slope.py`), the hysteresis bench (`hysteresis.py`, DC up/down over stepped VDD: one ngspice process driven through a pipe (`ngspice -p`) loads one circuit a cell in turn, sweeps a 5 mV grid, then bisects every change of state to 0.25 mV in the same session; each cell's commands kept as a deck whose run alone writes the same sweeps) proved against a ramp transient (`hystramp.py`, its own bench and refinement), on the schematics and on the RC-extracted cells at tt (ss and ff by `CORNER=`; `hystreport.py` reports the extracted onsets of both methods), mismatch (`mismatch.py`: tt_mm, 200 samples, K5 and K1 at 50/55/60 mV, on the schematic and on the RC-extracted netlists beside it; every instance's drawn Vth offset read back and checked to vary, at the schematic's size; its samples in 4 sessions, byte-identical to one), faults drawn in layout (`faults.py`, `layout_faults.py`: inverter 3's output cut in K5 and K1, every contact of one diffusion node of K5 removed; each on copies of the cell through sign-off's LVS, contact count and extraction, then the bench on the extracted cell, its clean copy the control; records `faults/<fault>`); short reports in `science/reports/`. `make science` runs the CDL part, `make science-extracted` the extracted part. Decks load characterisation's model entries | `make sizing`, `make slope`, `make hysteresis [NETLIST=extracted] [CORNER=ss\|ff]`, `make ramp [NETLIST=extracted] [CORNER=...]`, `make mismatch [NETLIST=extracted]`, `make faults`, `make update-reports` |
| `datasheet/` | a half page a cell, `views/datasheet/<cell>.md` with its PNG plots (matplotlib, Agg, pinned, no date or version in the file, matplotlib's own fonts: byte-reproducible): function, size, pins and input capacitance; for the Schmitt cells and the inverter the extracted bench at tt, ss and ff (window width against VDD, onsets by DC bench and ramp beside eq. (6)/(1)); the operating range at every Liberty corner of the spec with the measured reason where a cell does not switch, leakage per state, delay and internal energy at the tt corners at the Verilog model's table point. For the oscillators (`cells.toml` kind = "oscillator": `swalt_ring`, `swalt_relosc`): the loops of the schematic and the output's level with EN = 0 (read from the CDL), the size from the committed LEF, frequency (log) and swing against VDD at tt, ss and ff with the stated lowest VDD, the least swing, the VDDs that do not oscillate and the supply current at 60 mV, 100 mV and 1.8 V (records `osc/<cell>_<corner>`), relosc's capacitor (gate area, capacitance of the capacitor and of its node against VDD, `osc/swalt_relosc_cap`), and at every Liberty corner EN's capacitance, the static state and its leakage. Reads only the committed Liberty files and LEF (a corner's file missing is an error naming it), the schematics and the records; record `datasheet/<cell>`; `tests/test_datasheet.py` reads every number of every page back from its source | `make datasheets`, `make update-datasheets` |
| `oscillators/` | use case 2's acceptance (its README): `swalt_relosc` and `swalt_ring` on their extracted netlists at tt, ss and ff, 25 C. One ngspice session a cell and corner (`osc.py run`) walks the VDD grid of `stated.toml` (1.8 V to 0.1 V by 0.1 V, then 90, 80, 70, 65, 62, 60 mV): EN low at the operating point (the standby current), EN raised, the start-up skipped, then the frequency over at least 5 full periods (crossings of VDD/2 of Y, both edges), the swing of Y and the mean supply current; each transient's length from the last period scaled by VDD and a unit device's drive current, run again longer or finer at most 4 times (counts, never seconds). An item fails unless every point from 1.8 V down to the stated lowest VDD oscillates with the stated swing (0.5 of VDD) at a frequency within x/÷ 1.25 of the stated one (narrow enough to catch the capacitor removed, which runs 1.36-1.58 times faster); a missing netlist, a crashed run or unparsed output fails it; points below the stated lowest VDD are reported, not judged. `osc.py cap`: the capacitance of `swalt_relosc`'s node A against VDD (AC, the loop open) and its capacitor's gate area. The report `report.md`, kept equal to the one `make` writes. Faults on copies (`tests/cases/osc/`, deliberate test bugs): the capacitor removed from the extracted netlist (fails by its frequency band), the current source's pull-up cut off node A in the `.mag` and extracted as sign-off does (does not oscillate). Records `osc/<cell>_<corner>`, `osc/swalt_relosc_cap`, `osc/report` | `make oscillators`, `make -C oscillators update-report`, `make -C oscillators stated-draft` |
| `block/` | our own ORFS platform (every cell's LEF, GDS and the tt Liberty; regions kept out of the merged GDS) and two blocks: `inv_chain`, eight inv_1 in a chain, and `first5/` (its README): the first five cells as devices under test on their own supply VDD_DUT in a voltage domain of their own rows, beside an inv_1 chain on VPWR, an empty row between, one VGND; each block's STA at the spec's three corners, each with its Liberty and its OpenRCX SPEF (first5: the logic ports timed, exactly the DUT ports untimed); DRC; LVS (Magic's extraction of the merged GDS against OpenROAD's Verilog with power pins; netgen reads each CDL with its own command, any number of them; a run that does not reach netgen's final result, a missing or cut input, or a black box is "could not run", a failure); Icarus simulation (the testbench, named by `--tb-top`, on the RTL and the routed netlist); the no-kit check, which also refuses a GDS layer the kit's layer map lacks; for first5 also every instance kept, in its region, on its supply (`domains.py`), ngspice on the extracted block (`supply.py`: the supplies apart, the DUTs switching at 60 mV) and a report of its figures from the records (`block/first5/report.md`, kept equal to the one `make` writes). The controls of DRC, LVS, simulation, `domains.py` and `supply.py` are deliberate test bugs the tests apply to copies (a met1 rectangle either side of met1.width on a GDS copy, patches and edit scripts in `tests/cases/` and `tests/cases/first5/`, `tests/testbug.py`), never a switch in the scripts; needs only `make cells` (it reads the committed views); records `block-*` | `make block`, `make -C block first5` |
| `tests/` | pytest; inputs we wrote in `tests/cases/`, files from elsewhere in `tests/fixtures/` | `make test` |

Generated files go to `build/` and are never committed. The committed views change only through
`make update-views`; the tests compare them with freshly regenerated ones.

## Notes
- `.ci/run` installs the Debian packages it needs (cmake, g++, make, python3-venv, git) with apt-get when
  missing; the Python packages (z3-solver, pytest, pytest-xdist, klayout, matplotlib) go into `.venv` (`make venv`).
- z3++.h and libz3 come from the `z3-solver` wheel (PyPI), installed in `.venv` by `make venv`.
- `../shared/spec/swalt.toml` (or `SWALT_SPEC=<file>`) is the contract for the block's SDC, derates, limits,
  corners and the Liberty corners we ship; `tests/test_spec.py` compares what OpenSTA reads with it.
- Every gate has a case just inside its limit (passes) and one just past it (fails), on each side.
- Without the kit, kit tests end as `nokit` (never a pass); under CI (`CI=true`) any nokit fails the run.
- Solver limits are counts (`--rlimit`), seeds are fixed; ngspice runs single-threaded.
- The hysteresis, sizing, slope and mismatch decks leave `ngbehavior=hs` out of their `.spiceinit`: with it a DC
  sweep of a bistable cell jumped branches from converged points (58 jumps in 2000 steps); without it, only at
  folds. Each cell is swept alone (its own supply and input) so a fold in one cell never restarts another.
- Use case 1 outputs: `build/hysteresis/sweep.csv` (`cell,netlist,corner,vdd_mV,vin_up_mV,vin_dn_mV,width_mV,state`),
  `build/hysteresis/onset.csv` (`cell,netlist,corner,onset_mV,predicted_mV,n`), per-run reports beside them, and
  `build/reports/sizing.{md,json}`. States: `hysteresis` (window > 1 mV inside the supply), `amplifier` (window
  of 1 mV or less, or one state at every input), `stuck` (two states at the same input, each held to the end of its
  sweep: a window reaching past a rail, shown by power-up with A = 0 and with A = VDD), `noswitch` (the output
  never gets further than 10 % of VDD from one rail), `erratic` (anything else).
- The hysteresis bench's session uses `pivrel=1`: on the RC-extracted netlists ngspice's default threshold pivoting lost these
  cells' sub-pA currents beside the wire conductances, and DC sweeps settled on points that are no equilibrium;
  the bench also sweeps again any VDD whose output steps against the cell's sense. mismatch.py's batch decks keep the
  default pivoting (pivrel=1 met a singular matrix there) and sweep again, by the bench's rule (other input steps, then
  pivrel=1 too), each sample-sweep that steps against the sense, in the same sample (its own seed, its offsets checked); the records count them.

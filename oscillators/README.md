# oscillators/: the acceptance of swalt_relosc and swalt_ring (use case 2 of the request)

`make oscillators` (after `pex` and `models`) runs `make -C oscillators all`: one item a cell and corner, each
its own make target and record `build/record/osc/<cell>_<corner>.json`, side by side in the job slots; one item
a cell on whether it starts with EN high and no EN edge (`osc/<cell>_enstart`); the capacitance of the
relaxation oscillator's node A (`osc/swalt_relosc_cap`); the report
(`osc/report`, `build/oscillators/report.md`; `oscillators/report.md` is its committed copy, compared by
`tests/test_oscillators.py`, and `make -C oscillators update-report` copies a fresh one over it).

## The bench (`osc.py run`)

- Reads the cell's extracted R+C netlist, `build/signoff/swalt_<cell>.pex.spice` (sign-off's pex step), never the
  CDL; models `build/models/sky130_<corner>.spice`, tt, ss, ff at 25 C.
- One ngspice process (pipe mode, `num_threads=1`) a cell and corner walks the VDD grid of `stated.toml`:
  1.8 V down to 0.1 V in 0.1 V steps (a 0.2 V stuck band cannot hide between two points), then 90, 80, 70,
  65, 62 and 60 mV.
- At each VDD: the operating point with EN low (the standby current), then a transient from it in which EN
  rises; the first two crossings of VDD/2 of Y are the start-up and are skipped; the frequency is taken over
  at least 5 full periods from the crossings of VDD/2 of Y, both edges; the swing of Y is max - min over those
  periods (also as a fraction of VDD: above about 0.3 V Y overshoots the rails by ~10 % through the output
  inverter's gate-drain capacitance, so the fraction exceeds 1 there); the supply current is its mean over
  those periods. Y drives one unit inverter on a supply of its own.
- Times scale with VDD (the period at 60 mV is about 1e8 times that at 1.8 V): each transient's length comes
  from the last period measured, scaled by VDD and by the unit devices' drive current (an operating point of a
  unit NMOS and PMOS on their own sources); with fewer than 5 periods, or a step coarser than a 33rd of the
  period found, the transient runs again, longer or finer, at most 4 more times. Limits by count, never
  seconds. About 20-30 CPU-s a cell and corner.

## The verdict, and the stated figures (`stated.toml`)

An item passes when every grid point at or above the stated lowest VDD of that cell and corner

1. oscillates: at least 5 full periods after the allowed extensions (a stuck output has none),
2. with a swing of Y of at least the cell's stated bound (0.5 of VDD for both cells), and
3. at a frequency within a factor 1.25 either side of the stated frequency at that cell, corner and VDD.

The band is there to catch a circuit that changed: removing the relaxation oscillator's capacitor raised its
frequency only 1.36 to 1.58 times on the extracted netlist at tt (1.66 to 2.0 on the schematic): the capacitor
is about 60 % of node A's capacitance at 1.8 V and 55 % at 60 mV (record osc/swalt_relosc_cap), the rest being
the gates of inverter 1 and of the gating devices, the current source's drains and the wiring, so a factor 2
would not catch it; the bench repeats exactly (same netlist, same numbers), so 1.25 only has to absorb a
re-extraction's drift. Halving the capacitor moved the schematic's frequency 1.21-1.30 times: a change of that
size is not reliably caught.

A grid point below the stated lowest VDD is measured and reported, never judged. A missing netlist, an
ngspice run that crashes or prints an error, or output that cannot be parsed (a cut or garbled waveform, a
missing or unreadable printed value) fails the item: it is never a pass.

The stated figures change only by an edit of `stated.toml`, committed with the run it comes from: `make -C
oscillators stated-draft` writes `build/oscillators/stated.toml`, the tables as the last run measured them (the
lowest VDD down to which every point oscillates with the stated swing, and the frequencies down to it), each
table naming its record.

## The enable: does a cell need an EN edge to start? (`osc.py enstart`)

Both cells have an enable, EN. Whether a cell needs it to start is measured, not assumed: one ngspice session a
cell (the bench's deck, solver settings and load), at tt, 1.8 V and 100 mV: the DC operating point with EN high
(the loop's nets, Y and the supply current), then a transient from that point with EN high throughout, no EN
edge. Its length is the bench's rule with the stated frequency at that VDD as the period expected (9 periods
after the half period and the 20th a point with an EN edge gives EN's delay and rise, four times longer up to 4
more times while fewer than 5 periods are seen). The cell starts when Y gives at least 5 full periods after the
first 2 crossings of VDD/2. The record, `osc/<cell>_enstart`, holds the DC point, the periods, when Y first
moved a tenth of VDD from its DC value and how far it moved; the report (section "The enable") states for each
cell, in words made from the record (`osc.en_reason`), whether EN is needed to start it and why. A point with
no stated frequency, or an ngspice run that fails, fails the item.

The solver's gmin matters here: the bench's 1e-18 S keeps gmin's current far below the cell's (about 130 fA at
100 mV, record osc/swalt_relosc_enstart); with ngspice's default 1e-12 S, 50 fA flows at 50 mV across each
junction, of the order of the cell's own currents, and the DC point and whether the cell leaves it are then the
solver's, not the cell's.

## Faults: the capacitor removed, the feedback path cut (`tests/test_oscillators.py`)

- (a) the capacitor removed: `tests/cases/osc/remove_capacitor.py` deletes, from a copy of
  `build/signoff/swalt_relosc.pex.spice`, every transistor gated by node A whose drain and source are one
  supply net. Expected: the acceptance at tt fails by its frequency band, at every judged point that still
  oscillates (1.8 V among them).
- (b) the feedback path cut in layout: `tests/cases/osc/cut_pullup.py` cuts, in a copy of
  `build/cells/swalt_relosc.mag`, the current source's pull-up (the PMOS gated by B) off node A by a gap
  across its drain diffusion; the copy is extracted as sign-off extracts (`signoff/pex.py`). Expected: the
  acceptance at tt fails as "does not oscillate" at every judged point (node A can only be pulled low).
  Cutting the pull-down as well would leave node A a node of gates and capacitors only, which ngspice cannot
  solve: the bench would then fail as "could not measure".

## The capacitor (`osc.py cap`)

Node A brought out as a port of a copy of the extracted subcircuit, EN low (the loop open), A forced by a
source with an AC part at 1 MHz at 9 levels from 0 to VDD, VDD from 1.8 V down to 60 mV: C = Im(I) / (2 pi f),
for the whole node and for the capacitor's devices alone (found in the netlist as the transistors gated by A
whose drain and source are one supply net), with their gate area.

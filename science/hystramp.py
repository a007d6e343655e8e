#!/usr/bin/env python3
"""Hysteresis by a slow triangle-ramp transient: the independent check of the DC-sweep bench.

    python3 hystramp.py --netlist FILE [--netlist FILE ...] --cells C1,C2,... --label schematic \
        --corner tt --temp 27 --vdd 30:250:5 [--refine 0.25] --rundir DIR --sweep SWEEP.csv --onset ONSET.csv \
        [--jobs 2]

Shares no deck, netlist reading or measurement code with the DC-sweep bench or characterisation/ (it imports
none of common.py, func.py or a hysteresis module): the .subckt reader, the deck, the waveform reader
and the crossing/state/onset rules are all below.

Method. The cells of one run sit in ONE circuit, each with its own supply and input sources (one
cell's state never reaches another). A single transient walks a list of segments; in segment k each
cell i has its own VDD v (or none: unpowered):

    power-up   VDD 0 -> v in t_pwr with A = 0 (the cell starts from the all-zero state, so it lands
               on its A = 0 branch, never on a middle equilibrium), then hold t_pwr
    rise       A 0 -> v in T          (T = --ramp-time, 3000 s by default)
    fall       A v -> 0 in T
    power-down VDD v -> 0 in t_pwr, hold t_pwr at 0 (nothing is carried to the next part)
    reverse    VDD 0 -> v in t_pwr with A = VDD, hold t_pwr, A v -> 0 in T/R_SPEEDUP, power-down,
               hold: the state power-up with A = VDD gives, and whether it holds to A = 0 (only held
               or not is read from it, so it runs 10 times faster than the ramps that give widths)

t_pwr = T/100. The maximum time step is T/--steps (1000): A moves at most v/1000 a step on the rise and
fall (v/100 on the reverse fall); the reader checks that on every sample pair of every ramp.

Refinement. A first transient walks the coarse grid (--vdd) with every cell; then, per cell, the
VDDs inside its onset's bracket (the last VDD without hysteresis below the first of the run that
gives the onset) on a 1 mV grid, then on a --refine grid (0.25 mV) inside the bracket that leaves:
one transient a level, each cell on its own VDDs (the cells with no bracket left unpowered).

Ramp time. Near a switching point (a fold of the branch) the cell's response slows down, so a finite
ramp makes the switch late: with 10000 steps a ramp (to see it under the input step), the tist_k5 60 mV
switching points moved 0.52 mV from T = 100 s to 1000 s, 0.13 mV from 1000 s to 1e6 s, 0.06 mV from
3000 s to 1e6 s (about T^-0.7). T = 3000 s keeps that below the input step (VDD/1000) and costs as much
as 1000 s; beyond about 5000 s the integrator's error control, not the step limit, sets the step and the
run gets longer (1e4 s: 2.6 times). tests/test_hystramp.py doubles T and compares.

Resolution. A switch happens within one time step (the nodes settle in far less than a step), so a
switching point is known to about one input step (VDD/1000), and the cells, which share the time steps,
see up to that much from each other's events; the finite ramp adds a late-switching bias, about
+0.03..0.06 mV a switching point at 3000 s (on the extracted netlists the widths near the onsets came
out 0.03..0.2 mV wider than the DC bench's). A width within about 0.2 mV of the 1.0 mV limit is
therefore undecided here: st6 at 114 mV has 1.02 mV with 10000 steps and a 1e5 s ramp, 0.997 mV at the
defaults.

Cost: one ngspice process a part (--jobs 2: the coarse grid split in two, interleaved) and one a
refinement level, the models loaded once a process (0.2 s through models.py's entry). The CPU seconds
of every ngspice run are summed into the record.

Measurement (per cell and VDD): vin_up / vin_dn = input voltage at the crossing of VDD/2 by the output
while A rises / falls, interpolated linearly between samples; states as in classify(). There is no
check of the output's direction here (the DC bench has one): near a switch the transient output
overshoots against the cell's sense for a moment, which is the dynamics, not a solver fault.
"""
import argparse
import csv
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

# The kit's model entries (models step) and the record writer belong to characterisation/
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "characterisation"))

# The kit's models through models.py (a section's continuous models): the models, no deck or measurement code.
import models

WIDTH_MIN_MV = 1.0          # width > this: hysteresis, else amplifier
RAIL_FRACTION = 0.10        # the output leaves a rail when it gets further than this x VDD from it
R_SPEEDUP = 10              # the reverse fall runs this much faster than the rise and fall
OPTIONS = "gmin=1e-15 abstol=1e-17 reltol=1e-4 vntol=1e-7 chgtol=1e-20 itl1=1000 itl2=1000 method=gear"
SUPPLY_PORTS = ("VPWR", "VPB")
GROUND_PORTS = ("VGND", "VNB")
OUTPUT_PORTS = ("X", "Y")   # X: non-inverting TI-ST cells; Y: inverting st6, inv_1
TIMES = {}                  # wall and CPU seconds of the last run_all (reported, never a limit)
ERROR_RE = re.compile(r"(?i)\berror\b|timestep too small|singular matrix|no convergence|aborted|fatal")


class RampError(Exception):
    """A problem with the inputs or the simulation: reported, nothing written."""


# ------------------------------------------------------------------ rules (pure functions)
def classify(up, dn, rev=None, width_min=WIDTH_MIN_MV):
    """State from the crossings of VDD/2: `up`, `dn` = input voltages (mV) of every crossing on the
    rise / fall, in time order; `rev` = what the segment showed besides, a dict (volts, crossings in mV):
    vdd, f_start (output at A = 0 after power-up), f_top (at A = VDD, top of the rise), r_start (after
    power-up with A = VDD), r_end (end of the reverse fall, A = 0), r_cross, lo, hi (extreme outputs).
    Returns (vin_up, vin_dn, width, state); None where undefined.

    one on the rise, one on the fall  -> width = vin_up - vin_dn; hysteresis if width > width_min
                                         else amplifier
    stuck      two distinct states at one end of the input, each held to the end of its ramp: at
               A = 0 (the reverse fall never crosses and ends across VDD/2 from power-up with A = 0)
               or at A = VDD (the rise never crosses and ends across from power-up with A = VDD)
    noswitch   no crossing anywhere and every output within RAIL_FRACTION x VDD of one rail
    amplifier  no crossing anywhere, one state (both power-ups agree), output off its rail
    erratic    anything else (no `rev` to tell a half without its crossing)
    """
    vin_up = up[0] if len(up) == 1 else None
    vin_dn = dn[0] if len(dn) == 1 else None
    if len(up) == 1 and len(dn) == 1:
        width = vin_up - vin_dn
        return vin_up, vin_dn, width, ("hysteresis" if width > width_min else "amplifier")
    if rev is None or len(up) > 1 or dn:
        return vin_up, vin_dn, None, "erratic"
    mid = rev["vdd"] / 2
    held0 = not rev["r_cross"] and (rev["r_end"] > mid) != (rev["f_start"] > mid)
    heldv = not up and (rev["r_start"] > mid) != (rev["f_top"] > mid)
    if up:                                  # one up, none back
        return vin_up, None, None, ("stuck" if held0 else "erratic")
    if held0 or heldv:
        return None, (rev["r_cross"][0] if len(rev["r_cross"]) == 1 else None), None, "stuck"
    if rev["r_cross"] or (rev["r_start"] > mid) != (rev["f_top"] > mid):
        return None, None, None, "erratic"
    v = rev["vdd"]
    rail = rev["hi"] <= RAIL_FRACTION * v or rev["lo"] >= v - RAIL_FRACTION * v
    return None, None, None, ("noswitch" if rail else "amplifier")


def onset(vdds, states):
    """Lowest VDD whose state is hysteresis, with every higher VDD hysteresis or stuck and at least one
    lower VDD amplifier; None when no VDD qualifies (the lowest grid VDD never does: below range)."""
    pairs = sorted(zip(vdds, states))
    for k, (v, s) in enumerate(pairs):
        if s != "hysteresis":
            continue
        if all(t in ("hysteresis", "stuck") for _, t in pairs[k + 1:]) and \
                any(t == "amplifier" for _, t in pairs[:k]):
            return v
    return None


def bracket(vdds, states):
    """(below, at): the onset and the highest VDD under it, or None when there is no onset."""
    on = onset(vdds, states)
    if on is None:
        return None
    below = max(v for v in vdds if v < on)
    return below, on


def fill(lo, hi, step):
    """VDDs strictly between lo and hi on the multiples of `step` (mV)."""
    k0, k1 = int(lo // step) + 1, int(-(-hi // step)) - 1
    return [round(k * step, 9) for k in range(k0, k1 + 1) if lo < k * step < hi]


def crossings(vin, out, level):
    """Input voltages where `out` crosses `level` between consecutive samples (linear interpolation).
    A sample exactly at the level counts as above it."""
    found = []
    for i in range(len(out) - 1):
        a, b = out[i] - level, out[i + 1] - level
        if (a < 0) != (b < 0):
            f = a / (a - b)
            found.append(vin[i] + f * (vin[i + 1] - vin[i]))
    return found


def vdd_grid(spec):
    """'lo:hi:step' in mV -> list of VDDs in mV, both ends included."""
    try:
        lo, hi, step = (float(x) for x in spec.split(":"))
    except ValueError:
        raise RampError(f"--vdd wants lo:hi:step in mV, got {spec!r}")
    if step <= 0 or hi < lo:
        raise RampError(f"--vdd {spec}: need step > 0 and hi >= lo")
    n = round((hi - lo) / step)
    if abs(lo + n * step - hi) > 1e-9 * max(1.0, abs(hi)):
        raise RampError(f"--vdd {spec}: hi is not on the grid")
    return [round(lo + i * step, 9) for i in range(n + 1)]


def corner_label(corner, temp):
    """tt, 27 -> tt_027C; ff, -40 -> ff_n40C (the kit's Liberty corner names)."""
    t = float(temp)
    txt = f"{abs(t):g}".replace(".", "p") if t != int(t) else \
        (f"n{-int(t):02d}" if t < 0 else f"{int(t):03d}")
    return f"{corner}_{txt}C"


# ------------------------------------------------------------------ netlist reading
def _logical_lines(text):
    """(logical line, [physical lines]) with '+' continuations joined; comments kept as their own."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and out and not out[-1][0].lstrip().startswith("*"):
            out[-1][0] += " " + s[1:]
            out[-1][1].append(raw)
        else:
            out.append([raw, [raw]])
    return out


def _tokens(line):
    line = re.split(r"\s[$;]", " " + line, maxsplit=1)[0]
    return [t for t in line.split() if "=" not in t and t.lower() != "params:"]


def read_subckts(paths):
    """{lower-case name: {'name', 'ports', 'lines', 'file'}} for every .subckt of the files."""
    defs = {}
    for path in paths:
        p = pathlib.Path(path)
        if not p.is_file():
            raise RampError(f"netlist {path} not found")
        cur = None
        for logical, physical in _logical_lines(p.read_text()):
            head = logical.strip().lower()
            if head.startswith(".subckt"):
                if cur is not None:
                    raise RampError(f"{path}: nested .subckt in {cur['name']}")
                tok = _tokens(logical.strip())
                if len(tok) < 2:
                    raise RampError(f"{path}: .subckt without a name: {logical.strip()}")
                cur = {"name": tok[1], "ports": tok[2:], "lines": list(physical), "file": str(p)}
            elif cur is not None:
                cur["lines"] += physical
                if head.startswith(".ends"):
                    key = cur["name"].lower()
                    if key in defs:
                        raise RampError(f"cell {cur['name']} defined twice ({defs[key]['file']}, {path})")
                    defs[key] = cur
                    cur = None
        if cur is not None:
            raise RampError(f"{path}: .subckt {cur['name']} has no .ends")
    return defs


def _instances_of(block, defs):
    """Names of our subckts that X lines of `block` instantiate (hierarchical netlists)."""
    used = set()
    for logical, _ in _logical_lines("\n".join(block["lines"])):
        s = logical.strip()
        if s[:1].lower() == "x":
            tok = _tokens(s)
            if len(tok) >= 2 and tok[-1].lower() in defs:
                used.add(tok[-1].lower())
    return used


def cell_pins(defs, cell):
    """{'A', 'OUT', 'VPWR', 'VPB', 'VGND', 'VNB'} -> port index of `cell`, by name. RampError naming
    the missing cell or port."""
    d = defs.get(cell.lower())
    if d is None:
        raise RampError(f"cell {cell} not found in the netlist(s)")
    upper = [q.upper() for q in d["ports"]]
    pins = {}
    for name in ("A",) + SUPPLY_PORTS + GROUND_PORTS:
        if name not in upper:
            raise RampError(f"cell {cell}: port {name} missing (ports: {' '.join(d['ports'])})")
        pins[name] = upper.index(name)
    outs = [o for o in OUTPUT_PORTS if o in upper]
    if len(outs) != 1:
        raise RampError(f"cell {cell}: port X or Y missing (ports: {' '.join(d['ports'])})" if not outs
                        else f"cell {cell}: both X and Y ports, output ambiguous")
    pins["OUT"] = upper.index(outs[0])
    known = set(pins.values())
    extra = [d["ports"][i] for i in range(len(upper)) if i not in known]
    if extra:
        raise RampError(f"cell {cell}: unknown port(s) {' '.join(extra)}: no rule to connect them")
    return pins


def floating_nodes(defs, cell):
    """Nodes of `cell` that no resistor, FET channel or junction, or other instance joins to a port:
    capacitor-only islands, on which ngspice's operating point is a singular matrix."""
    d = defs[cell.lower()]
    reach = {p for p in d["ports"]}
    nodes, links = set(), []
    for logical, _ in _logical_lines("\n".join(d["lines"][1:])):
        tok = _tokens(logical.strip())
        if not tok or tok[0][0] in "*.+":
            continue
        head = tok[0][0].lower()
        if head == "x" and re.search(r"fet", tok[-1], re.I):
            nodes.update(tok[1:5])
            links.append({tok[1], tok[3], tok[4]})      # drain, source, bulk; the gate carries no DC
        elif head in "xrvl":
            pins = tok[1:-1] if head == "x" else tok[1:3]
            nodes.update(pins)
            links.append(set(pins))
        elif head == "c":
            nodes.update(tok[1:3])
    changed = True
    while changed:
        changed = False
        for s in links:
            if s & reach and not s <= reach:
                reach |= s
                changed = True
    return sorted(nodes - reach - {"0"})


# ------------------------------------------------------------------ deck
def timing(nseg, ramp):
    """Times of every segment: dict t0, rise (start), top, fall (end), rev (reverse fall start),
    rend (its end), end; and the stop time."""
    tp, tr = ramp / 100.0, ramp / R_SPEEDUP
    t, out = 0.0, []
    for _ in range(nseg):
        s = {"t0": t, "rise": t + 2 * tp}
        s["top"] = s["rise"] + ramp
        s["fall"] = s["top"] + ramp
        s["rev"] = s["fall"] + 4 * tp
        s["rend"] = s["rev"] + tr
        s["end"] = s["rend"] + 2 * tp
        out.append(s)
        t = s["end"]
    return out, t


def pwls(vdds_mv, tm, ramp):
    """PWL points (supply, input) of one cell over the segments; None = unpowered segment."""
    tp = ramp / 100.0
    vp, va = [(0.0, 0.0)], [(0.0, 0.0)]
    for v_mv, s in zip(vdds_mv, tm):
        v = 0.0 if v_mv is None else v_mv * 1e-3
        vp += [(s["t0"] + tp, v), (s["fall"], v), (s["fall"] + tp, 0.0), (s["fall"] + 2 * tp, 0.0),
               (s["fall"] + 3 * tp, v), (s["rend"], v), (s["rend"] + tp, 0.0), (s["end"], 0.0)]
        va += [(s["rise"], 0.0), (s["top"], v), (s["fall"], 0.0), (s["fall"] + 2 * tp, 0.0),
               (s["fall"] + 3 * tp, v), (s["rev"], v), (s["rend"], 0.0), (s["end"], 0.0)]
    return vp, va


def _pwl(name, node, pts):
    body = " ".join(f"{t:.9g} {v:.9g}" for t, v in pts)
    words, lines, cur = body.split(), [], []
    for i in range(0, len(words), 2):
        cur += words[i:i + 2]
        if len(cur) >= 16:
            lines.append(" ".join(cur))
            cur = []
    if cur:
        lines.append(" ".join(cur))
    return f"{name} {node} 0 PWL(\n" + "\n".join("+ " + ln for ln in lines) + "\n+ )"


def model_line(corner):
    try:
        return models.line(corner)
    except models.ModelError as e:
        raise RampError(str(e))


def write_deck(run, defs, cells, pins, plan, ramp, steps, corner, temp):
    """Deck, cell file and .spiceinit in `run`. plan: {cell: [VDD mV or None a segment]} (the same
    number of segments for every cell). Returns (segment times, stop time, vector names)."""
    lib = model_line(corner)
    run.mkdir(parents=True, exist_ok=True)
    (run / "wave.txt").unlink(missing_ok=True)   # never read a previous run's waveforms
    (run / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    need, todo = [], [c.lower() for c in cells]
    while todo:
        k = todo.pop()
        if k not in need:
            need.append(k)
            todo += sorted(_instances_of(defs[k], defs))
    (run / "cells.spice").write_text("".join("\n".join(defs[k]["lines"]) + "\n" for k in sorted(need)))
    nseg = {len(plan[c]) for c in cells}
    if len(nseg) != 1:
        raise RampError(f"plan: cells with different segment counts {sorted(nseg)}")
    tm, tstop = timing(nseg.pop(), ramp)
    tmax = ramp / steps
    lines = [f"* hystramp: triangle-ramp transient, {len(cells)} cell(s), {len(tm)} segment(s)",
             lib,
             f".temp {temp}",
             f".options {OPTIONS}",
             ".include cells.spice"]
    vecs = []
    for i, c in enumerate(cells):
        d = defs[c.lower()]
        node = {pins[c]["A"]: f"a{i}", pins[c]["OUT"]: f"o{i}"}
        for s in SUPPLY_PORTS:
            node[pins[c][s]] = f"p{i}"
        for g in GROUND_PORTS:
            node[pins[c][g]] = "0"
        vp, va = pwls(plan[c], tm, ramp)
        lines += [_pwl(f"VDD{i}", f"p{i}", vp), _pwl(f"VIN{i}", f"a{i}", va)]
        lines.append(f"XC{i} " + " ".join(node[j] for j in range(len(d["ports"]))) + f" {d['name']}")
        vecs += [f"v(a{i})", f"v(p{i})", f"v(o{i})"]
    lines += [".control",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=15",
              f"tran {tmax:.9g} {tstop:.9g} 0 {tmax:.9g}",
              "wrdata wave.txt " + " ".join(vecs),
              "echo hystramp-done",
              "quit 0",
              ".endc", ".end"]
    (run / "deck.spice").write_text("\n".join(lines) + "\n")
    return tm, tstop, vecs


def start_ngspice(run):
    log = open(run / "ngspice.log", "w")
    return subprocess.Popen(["ngspice", "-b", "deck.spice"], cwd=run, stdout=log,
                            stderr=subprocess.STDOUT), log


def finish_ngspice(run, proc, log):
    rc = proc.wait()
    log.close()
    text = (run / "ngspice.log").read_text(errors="replace")
    bad = [ln for ln in text.splitlines() if ERROR_RE.search(ln)]
    if rc != 0 or bad or "hystramp-done" not in text:
        raise RampError(f"ngspice in {run} exit {rc}: " + ("; ".join(bad[:5]) or "no completion mark")
                        + f" (see {run / 'ngspice.log'})")


# ------------------------------------------------------------------ waveforms and measurement
def read_wave(path, vecs):
    rows = pathlib.Path(path).read_text().splitlines()
    if not rows:
        raise RampError(f"{path} is empty")
    head = rows[0].split()
    if [h.lower() for h in head[1:]] != [v.lower() for v in vecs]:
        raise RampError(f"{path}: columns {head} are not time + {vecs}")
    cols = [[] for _ in head]
    for r in rows[1:]:
        f = r.split()
        if len(f) != len(head):
            raise RampError(f"{path}: short row {r!r}")
        for c, x in zip(cols, f):
            c.append(float(x))
    return cols


def measure(cols, tm, plan, cells, tstop, ramp, steps):
    """{cell: [(vdd_mV, up crossings mV, dn crossings mV, rev dict)]} from the waveform columns."""
    t = cols[0]
    if abs(t[-1] - tstop) > 1e-6 * ramp:
        raise RampError(f"transient ended at {t[-1]} s, not {tstop} s")
    eps = 1e-6 * ramp / steps

    def at(tt, j):
        while t[j] < tt - eps:
            j += 1
        return j

    res = {c: [] for c in cells}
    j = 0
    for k, s in enumerate(tm):
        idx = {}
        for key in ("rise", "top", "fall", "rev", "rend"):
            j = at(s[key], j)
            idx[key] = j
        for ci, c in enumerate(cells):
            v_mv = plan[c][k]
            if v_mv is None:
                continue
            v = v_mv * 1e-3
            a, sup, out = cols[1 + 3 * ci], cols[2 + 3 * ci], cols[3 + 3 * ci]
            for key, want in (("rise", 0.0), ("top", v), ("fall", 0.0), ("rev", v), ("rend", 0.0)):
                i = idx[key]
                if abs(a[i] - want) > 1e-9 + 1e-6 * v:
                    raise RampError(f"{c} VDD {v_mv:g} mV: A = {a[i]} at t = {t[i]}, expected {want}")
            for i0, i1, lim in ((idx["rise"], idx["fall"], v / steps),
                                (idx["rev"], idx["rend"], v * R_SPEEDUP / steps)):
                da = max(abs(a[q + 1] - a[q]) for q in range(i0, i1))
                if da > lim * (1 + 1e-6):
                    raise RampError(f"{c} VDD {v_mv:g} mV: input step {da * 1e3:.4f} mV > {lim * 1e3:.4f} mV")
                if max(abs(sup[q] - v) for q in range(i0, i1 + 1)) > 1e-9:
                    raise RampError(f"{c}: supply not at {v} V during the ramps")
            vin = [x * 1e3 for x in a]
            r, tp, f_, rv, re_ = idx["rise"], idx["top"], idx["fall"], idx["rev"], idx["rend"]
            up = crossings(vin[r:tp + 1], out[r:tp + 1], v / 2)
            dn = crossings(vin[tp:f_ + 1], out[tp:f_ + 1], v / 2)
            rc = crossings(vin[rv:re_ + 1], out[rv:re_ + 1], v / 2)
            seen = out[r:f_ + 1] + out[rv:re_ + 1]
            rev = {"vdd": v, "f_start": out[r], "f_top": out[tp], "r_start": out[rv], "r_end": out[re_],
                   "r_cross": rc, "lo": min(seen), "hi": max(seen)}
            res[c].append((v_mv, up, dn, rev))
    return res


def _children_cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def simulate(runs, defs, cells, pins, ramp, steps, corner, temp):
    """runs: [(folder, plan)], run side by side. {cell: [(vdd, up, dn, rev)]}."""
    meta = [write_deck(r, defs, cells, pins, plan, ramp, steps, corner, temp) for r, plan in runs]
    procs = [start_ngspice(r) for r, _ in runs]
    errors = []
    for (r, _), (proc, log) in zip(runs, procs):
        try:
            finish_ngspice(r, proc, log)
        except RampError as e:
            errors.append(str(e))
    if errors:
        raise RampError("; ".join(errors))
    got = {c: [] for c in cells}
    for (r, plan), (tm, tstop, vecs) in zip(runs, meta):
        for c, rows in measure(read_wave(r / "wave.txt", vecs), tm, plan, cells, tstop, ramp, steps).items():
            got[c] += rows
    return got


def run_all(netlists, cells, vdds, corner, temp, rundir, ramp=3000.0, steps=1000, jobs=1, refine=0.25):
    """Simulate and measure: {cell: [(vdd_mV, vin_up, vin_dn, width, state)]} (mV, None = undefined),
    the coarse grid and the refinement of every onset (module doc)."""
    defs = read_subckts(netlists)
    pins = {c: cell_pins(defs, c) for c in cells}
    for c in cells:
        bad = floating_nodes(defs, c)
        if bad:
            raise RampError(f"cell {c}: node(s) {', '.join(bad)} have no DC path (capacitors only): "
                            "ngspice stops on a singular matrix there; the netlist must not hold them")
    if steps < 1000:
        raise RampError("--steps below 1000: the input would move more than VDD/1000 a step")
    t0, cpu0 = time.monotonic(), _children_cpu()
    jobs = max(1, min(jobs, 2, len(vdds)))
    runs = [(pathlib.Path(rundir) / f"part{k}", {c: vdds[k::jobs] for c in cells}) for k in range(jobs)]
    got = simulate(runs, defs, cells, pins, ramp, steps, corner, temp)
    levels = [x for x in (1.0, refine) if refine and x < (vdds[1] - vdds[0] if len(vdds) > 1 else 0)]
    for n, step in enumerate(sorted(set(levels), reverse=True)):
        todo = {}
        for c in cells:
            rows = got[c]
            b = bracket([r[0] for r in rows], [classify(r[1], r[2], r[3])[3] for r in rows])
            if b:
                have = {r[0] for r in rows}
                pts = [v for v in fill(b[0], b[1], step) if v not in have]
                if pts:
                    todo[c] = pts
        if not todo:
            continue
        nseg = max(len(p) for p in todo.values())
        plan = {c: todo.get(c, []) + [None] * (nseg - len(todo.get(c, []))) for c in cells}
        extra = simulate([(pathlib.Path(rundir) / f"refine{n}", plan)], defs, cells, pins, ramp, steps, corner, temp)
        for c in cells:
            got[c] += extra[c]
    table = {c: sorted((v,) + classify(up, dn, rev) for v, up, dn, rev in got[c]) for c in cells}
    TIMES.update(wall=time.monotonic() - t0, cpu=_children_cpu() - cpu0, jobs=jobs)
    return table


def _mv(x):
    return "" if x is None else f"{x:.3f}"


def write_csvs(table, label, corner, sweep, onset_path):
    """Both CSVs, each written to a .tmp first and renamed: never a half-written file."""
    for p in (sweep, onset_path):
        pathlib.Path(p).parent.mkdir(parents=True, exist_ok=True)
    with open(f"{sweep}.tmp", "w", newline="") as f:
        w = csv.writer(f, lineterminator="\n")
        w.writerow(["cell", "netlist", "corner", "vdd_mV", "vin_up_mV", "vin_dn_mV", "width_mV", "state"])
        for c, rows in table.items():
            for v, up, dn, width, state in rows:
                w.writerow([c, label, corner, _mv(v), _mv(up), _mv(dn), _mv(width), state])
    with open(f"{onset_path}.tmp", "w", newline="") as f:
        w = csv.writer(f, lineterminator="\n")
        w.writerow(["cell", "netlist", "corner", "onset_mV"])
        for c, rows in table.items():
            w.writerow([c, label, corner, _mv(onset([r[0] for r in rows], [r[4] for r in rows]))])
    os.replace(f"{sweep}.tmp", sweep)
    os.replace(f"{onset_path}.tmp", onset_path)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--netlist", action="append", required=True)
    ap.add_argument("--cells", required=True)
    ap.add_argument("--label", required=True)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", default="27")
    ap.add_argument("--vdd", default="30:250:5", help="coarse grid lo:hi:step in mV")
    ap.add_argument("--refine", type=float, default=0.0,
                    help="finest VDD step inside each onset's bracket (mV); 0: the coarse grid alone")
    ap.add_argument("--rundir", required=True)
    ap.add_argument("--sweep", required=True)
    ap.add_argument("--onset", required=True)
    ap.add_argument("--jobs", type=int, default=1, help="ngspice processes for the coarse grid (at most 2)")
    ap.add_argument("--ramp-time", type=float, default=3000.0, help="simulated s per direction")
    ap.add_argument("--steps", type=int, default=1000, help="max time steps per ramp direction (>= 1000)")
    ap.add_argument("--record", help="record item (record/record.py) of step `ramp`")
    a = ap.parse_args(argv)
    cells = [c for c in a.cells.split(",") if c]
    started = time.time()

    def record(verdict, counts, outputs=(), data=None):
        if a.record:
            import recorded
            recorded.write("ramp", a.record, verdict, counts, [n for n in a.netlist if pathlib.Path(n).is_file()],
                           outputs, data, started=started)
    try:
        vdds = vdd_grid(a.vdd)
        try:
            label = corner_label(a.corner, a.temp)
        except ValueError:
            raise RampError(f"--temp {a.temp} is not a number")
        table = run_all(a.netlist, cells, vdds, a.corner, a.temp, a.rundir, a.ramp_time, a.steps, a.jobs, a.refine)
    except RampError as e:
        print(f"hystramp: {e}", file=sys.stderr)
        record("fail", {"errors": 1}, data={"error": str(e)})
        return 1
    write_csvs(table, a.label, label, a.sweep, a.onset)
    record("pass", {"cells": len(cells), "vdds": sum(len(r) for r in table.values()), "processes": TIMES["jobs"]},
           [a.sweep, a.onset],
           {"label": a.label, "corner": label, "ramp_s": a.ramp_time, "steps": a.steps, "vdd": a.vdd,
            "refine_mV": a.refine, "cpu_s": round(TIMES["cpu"], 2),
            "onset_mV": {c: onset([r[0] for r in rows], [r[4] for r in rows]) for c, rows in table.items()},
            "cells": {c: [list(r) for r in rows] for c, rows in table.items()}})
    print(f"hystramp: {len(cells)} cell(s), {sum(len(r) for r in table.values())} cell-VDDs, {label}, "
          f"{TIMES['wall']:.1f} s wall, ngspice {TIMES['cpu']:.1f} CPU s, {TIMES['jobs']} coarse process(es)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

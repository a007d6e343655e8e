#!/usr/bin/env python3
"""Hysteresis by a slow triangle-ramp transient: the independent check of the DC-sweep bench.

    python3 hystramp.py --netlist FILE [--netlist FILE ...] --cells C1,C2,... --label schematic \
        --corner tt --temp 27 --vdd 30:250:2 --rundir DIR --sweep SWEEP.csv --onset ONSET.csv [--jobs 2]

Shares no deck, netlist reading or measurement code with the DC-sweep bench or characterisation/ (it imports
none of common.py, func.py or a hysteresis module): the .subckt reader, the deck, the waveform reader
and the crossing/state/onset rules are all below.

Method. All cells sit in ONE circuit, each with its own supply source (one cell's state never reaches
another); one input source drives every A. A single transient walks the VDD grid; for every VDD v:

    power-up   VDD 0 -> v in t_pwr with A = 0 (the cell starts from the all-zero state, so it lands
               on its A = 0 branch, never on a middle equilibrium), then hold t_pwr
    rise       A 0 -> v in T          (T = --ramp-time, 3000 s by default)
    fall       A v -> 0 in T
    power-down VDD v -> 0 in t_pwr, hold t_pwr at 0 (nothing is carried to the next VDD)

t_pwr = T/100. The maximum time step is T/--steps (1000): A moves at most v/1000 a step; the reader
checks that on every sample pair of every ramp.

Ramp time. Near a switching point (a fold of the branch) the cell's response slows down, so a finite
ramp makes the switch late: with 10000 steps a ramp (to see it under the input step), the tist_k5 60 mV
switching points moved 0.52 mV from T = 100 s to 1000 s, 0.13 mV from 1000 s to 1e6 s, 0.06 mV from
3000 s to 1e6 s (about T^-0.7). T = 3000 s keeps that below the input step (VDD/1000) and costs as much
as 1000 s; beyond about 5000 s the integrator's error control, not the step limit, sets the step and the
run gets longer (1e4 s: 2.6 times). tests/test_hystramp.py doubles T and compares.

Resolution. A switch happens within one time step (the nodes settle in far less than a step), so a
switching point is known to about one input step (VDD/1000), and the cells, which share the time steps,
see up to that much from each other's events; the finite ramp adds a late-switching bias, about
+0.03..0.06 mV a switching point at 3000 s. A width within about 0.2 mV of the 1.0 mV limit is therefore
undecided here: st6 at 114 mV has 1.02 mV with 10000 steps and a 1e5 s ramp, 0.997 mV at the defaults.

Cost: one ngspice process a part (--jobs 2: the VDD grid split in two, interleaved), the models loaded
once (0.2 s through models.py's entry). Five cells x 111 VDDs took 53 s on one core: about 2400 time steps a VDD (two ramps of
about 1100 steps, T/1000 at most, plus the power segments) at about 0.2 ms a step for 5 cells.

Measurement (per cell and VDD): vin_up / vin_dn = input voltage at the first crossing of VDD/2 by the
output while A rises / falls, interpolated linearly between samples; states as in classify().
"""
import argparse
import csv
import os
import pathlib
import re
import subprocess
import sys
import time

# The kit's model entries (models step) and the record writer belong to characterisation/
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "characterisation"))

# The kit's models through models.py (a section's continuous models): the models, no deck or measurement code.
import models

WIDTH_MIN_MV = 1.0          # width > this: hysteresis, else amplifier
OPTIONS = "gmin=1e-15 abstol=1e-17 reltol=1e-4 vntol=1e-7 chgtol=1e-20 itl1=1000 itl2=1000 method=gear"
SUPPLY_PORTS = ("VPWR", "VPB")
GROUND_PORTS = ("VGND", "VNB")
OUTPUT_PORTS = ("X", "Y")   # X: non-inverting TI-ST cells; Y: inverting st6, inv_1
TIMES = {}                  # wall seconds of the last run_all: ngspice, measure (reported, never a limit)
ERROR_RE = re.compile(r"(?i)\berror\b|timestep too small|singular matrix|no convergence|aborted|fatal")


class RampError(Exception):
    """A problem with the inputs or the simulation: reported, nothing written."""


# ------------------------------------------------------------------ rules (pure functions)
def classify(up, dn, width_min=WIDTH_MIN_MV):
    """State from the crossings of VDD/2: `up`, `dn` = input voltages (mV) of every crossing on the
    rise / fall, in time order. Returns (vin_up, vin_dn, width, state); None where undefined.

    one on the rise, one on the fall   -> width = vin_up - vin_dn; hysteresis if width > width_min
                                          else amplifier
    one on the rise, none on the fall,
    or none at all                     -> stuck (window wider than the supply; width undefined)
    anything else                      -> erratic
    """
    vin_up = up[0] if up else None
    vin_dn = dn[0] if dn else None
    if len(up) == 1 and len(dn) == 1:
        width = vin_up - vin_dn
        return vin_up, vin_dn, width, ("hysteresis" if width > width_min else "amplifier")
    if len(up) <= 1 and not dn:
        return vin_up, vin_dn, None, "stuck"
    return vin_up, vin_dn, None, "erratic"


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


# ------------------------------------------------------------------ deck
def schedule(vdds_mv, ramp):
    """Segments of the stair: [(vdd_V, t_rise_start, t_top, t_fall_end)], and PWL lists for the
    supplies and the input, and the stop time."""
    tp = ramp / 100.0
    t = 0.0
    vdd_pwl, a_pwl, segs = [(0.0, 0.0)], [(0.0, 0.0)], []
    for v_mv in vdds_mv:
        v = v_mv * 1e-3
        t_up, t_rs = t + tp, t + 2 * tp
        t_top, t_fe = t_rs + ramp, t_rs + 2 * ramp
        t_dn, t_end = t_fe + tp, t_fe + 2 * tp
        vdd_pwl += [(t_up, v), (t_fe, v), (t_dn, 0.0), (t_end, 0.0)]
        a_pwl += [(t_rs, 0.0), (t_top, v), (t_fe, 0.0), (t_end, 0.0)]
        segs.append((v, t_rs, t_top, t_fe))
        t = t_end
    return segs, vdd_pwl, a_pwl, t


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


def write_deck(run, defs, cells, pins, vdds_mv, ramp, steps, corner, temp):
    """Deck, cell file and .spiceinit in `run`; returns (segments, stop time, vector names)."""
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
    segs, vdd_pwl, a_pwl, tstop = schedule(vdds_mv, ramp)
    tmax = ramp / steps
    lines = [f"* hystramp: triangle-ramp transient, {len(cells)} cell(s), {len(vdds_mv)} VDD(s)",
             lib,
             f".temp {temp}",
             f".options {OPTIONS}",
             ".include cells.spice",
             _pwl("VIN", "a", a_pwl)]
    vecs = ["v(a)"]
    for i, c in enumerate(cells):
        d = defs[c.lower()]
        node = {pins[c]["A"]: "a", pins[c]["OUT"]: f"o{i}"}
        for s in SUPPLY_PORTS:
            node[pins[c][s]] = f"p{i}"
        for g in GROUND_PORTS:
            node[pins[c][g]] = "0"
        lines.append(_pwl(f"VDD{i}", f"p{i}", vdd_pwl))
        lines.append(f"XC{i} " + " ".join(node[j] for j in range(len(d["ports"]))) + f" {d['name']}")
        vecs += [f"v(p{i})", f"v(o{i})"]
    lines += [".control",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=15",
              f"tran {tmax:.9g} {tstop:.9g} 0 {tmax:.9g}",
              "wrdata wave.txt " + " ".join(vecs),
              "echo hystramp-done",
              "quit 0",
              ".endc", ".end"]
    (run / "deck.spice").write_text("\n".join(lines) + "\n")
    return segs, tstop, vecs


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


def measure(cols, segs, ncells, tstop, ramp, steps):
    """{cell index: [(vdd_mV, up crossings mV, dn crossings mV)]} from the waveform columns."""
    t, a = cols[0], cols[1]
    if abs(t[-1] - tstop) > 1e-6 * ramp:
        raise RampError(f"transient ended at {t[-1]} s, not {tstop} s")
    eps = 1e-6 * ramp / steps
    res = {i: [] for i in range(ncells)}
    j = 0
    for v, t_rs, t_top, t_fe in segs:
        while t[j] < t_rs - eps:
            j += 1
        i0 = j
        while t[j] < t_top - eps:
            j += 1
        i_top = j
        while t[j] < t_fe - eps:
            j += 1
        i_end = j
        for i in (i0, i_top, i_end):  # samples on the breakpoints: A = 0, v, 0
            want = v if i == i_top else 0.0
            if abs(a[i] - want) > 1e-9 + 1e-6 * v:
                raise RampError(f"VDD {v * 1e3:.3f} mV: A = {a[i]} at t = {t[i]}, expected {want}")
        da = max(abs(a[k + 1] - a[k]) for k in range(i0, i_end))
        if da > v / steps * (1 + 1e-6):
            raise RampError(f"VDD {v * 1e3:.3f} mV: input step {da * 1e3:.4f} mV > VDD/{steps}")
        vin = [x * 1e3 for x in a]
        for c in range(ncells):
            sup, out = cols[2 + 2 * c], cols[3 + 2 * c]
            if max(abs(sup[k] - v) for k in range(i0, i_end + 1)) > 1e-9:
                raise RampError(f"cell {c}: supply not at {v} V during the ramps")
            up = crossings(vin[i0:i_top + 1], out[i0:i_top + 1], v / 2)
            dn = crossings(vin[i_top:i_end + 1], out[i_top:i_end + 1], v / 2)
            res[c].append((v * 1e3, up, dn))
    return res


def run_all(netlists, cells, vdds, corner, temp, rundir, ramp=3000.0, steps=1000, jobs=1):
    """Simulate and measure: {cell: [(vdd_mV, vin_up, vin_dn, width, state)]} (mV, None = undefined)."""
    defs = read_subckts(netlists)
    pins = {c: cell_pins(defs, c) for c in cells}
    if steps < 1000:
        raise RampError("--steps below 1000: the input would move more than VDD/1000 a step")
    jobs = max(1, min(jobs, 2, len(vdds)))
    parts = [vdds[k::jobs] for k in range(jobs)]
    runs = [pathlib.Path(rundir) / f"part{k}" for k in range(jobs)]
    meta = [write_deck(r, defs, cells, pins, p, ramp, steps, corner, temp) for r, p in zip(runs, parts)]
    t0 = time.monotonic()
    procs = [start_ngspice(r) for r in runs]
    errors = []
    for r, (proc, log) in zip(runs, procs):
        try:
            finish_ngspice(r, proc, log)
        except RampError as e:
            errors.append(str(e))
    if errors:
        raise RampError("; ".join(errors))
    t1 = time.monotonic()
    table = {c: [] for c in cells}
    for r, (segs, tstop, vecs) in zip(runs, meta):
        got = measure(read_wave(r / "wave.txt", vecs), segs, len(cells), tstop, ramp, steps)
        for i, c in enumerate(cells):
            for v, up, dn in got[i]:
                table[c].append((v,) + classify(up, dn))
    for c in cells:
        table[c].sort()
    TIMES.update(ngspice=t1 - t0, measure=time.monotonic() - t1, jobs=jobs)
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
    ap.add_argument("--vdd", default="30:250:2", help="lo:hi:step in mV")
    ap.add_argument("--rundir", required=True)
    ap.add_argument("--sweep", required=True)
    ap.add_argument("--onset", required=True)
    ap.add_argument("--jobs", type=int, default=1, help="ngspice processes (at most 2)")
    ap.add_argument("--ramp-time", type=float, default=3000.0, help="simulated s per direction")
    ap.add_argument("--steps", type=int, default=1000, help="max time steps per ramp direction (>= 1000)")
    ap.add_argument("--record", help="record item (record/record.py) of step `ramp`")
    a = ap.parse_args(argv)
    cells = [c for c in a.cells.split(",") if c]
    start = time.monotonic()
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
        table = run_all(a.netlist, cells, vdds, a.corner, a.temp, a.rundir, a.ramp_time, a.steps, a.jobs)
    except RampError as e:
        print(f"hystramp: {e}", file=sys.stderr)
        record("fail", {"errors": 1}, data={"error": str(e)})
        return 1
    write_csvs(table, a.label, label, a.sweep, a.onset)
    record("pass", {"cells": len(cells), "vdds": len(vdds), "processes": TIMES["jobs"]}, [a.sweep, a.onset],
           {"label": a.label, "corner": label, "ramp_s": a.ramp_time, "steps": a.steps,
            "onset_mV": {c: onset([r[0] for r in rows], [r[4] for r in rows]) for c, rows in table.items()},
            "cells": {c: [list(r) for r in rows] for c, rows in table.items()}})
    print(f"hystramp: {len(cells)} cell(s) x {len(vdds)} VDD(s), {label}, "
          f"{time.monotonic() - start:.1f} s wall (ngspice {TIMES['ngspice']:.1f} s, reading and "
          f"measuring {TIMES['measure']:.1f} s), {TIMES['jobs']} ngspice process(es)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

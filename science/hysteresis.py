"""Hysteresis bench: the supply from which each cell stops amplifying and shows hysteresis.

    python3 hysteresis.py --netlist F [--netlist F ...] --label schematic --rundir R --out DIR
        [--cells c1,c2,...] [--corner tt] [--temp 27] [--vdd 30:250:2] [--slope slope.csv | --n 1.3]
        [--record ITEM]

One ngspice session sweeps every cell over the whole VDD grid. Each cell has a circuit and a deck of
its own (<run>/<cell>/bench.sp, its own supply and input); the session's deck (<run>/session.sp)
sources them in turn, each from its cell's folder, where its sweeps land. Per VDD step, one DC sweep
of a dummy source s takes the cell through power-up with A = 0 (s 0..0.1: VDD 0 -> VDD), A 0 -> VDD
(s 0.1..1.1) and A VDD -> 0 (s 1.1..2.1), in steps of VDD/1000 of input. One sweep, so the falling
half starts from the state the rising half ended in and the rising half from the state power-up gives
with A = 0. A cell whose output never crosses VDD/2 is swept once more the other way (power-up with
A = VDD, A down to 0): two different outputs at A = 0 make it bistable (stuck, window wider than the
supply).

Why this way (each seen here, TOOL-FACTS has the background):
- ngbehavior=hs made DC sweeps of a bistable cell jump branches from a converged point (58 jumps in
  2000 steps); without it, the sweep jumps only at the folds. The .spiceinit here leaves it out.
- With all cells on one swept source, a fold in one cell failed Newton, ngspice restarted the whole
  circuit with gmin stepping, and the other cells landed on either branch. One cell a sweep.
- One circuit holding every cell, the idle ones unpowered, still evaluates every cell's devices at
  every Newton iteration: a circuit a cell took 4.4 times less CPU (28 VDDs of the schematic grid:
  20 s against 87 s), the crossings moving by roundoff (at most 0.0024 mV, on amplifier steps; every
  state and onset the same).
- The circuits share one session by `source`: with the kit's whole model library a source took 4 s
  and grew with every circuit kept (3 circuits: 38 s); with the model entries of build/models
  (models.py) it takes about 0.2 s (20 sources: 3.3 s; 4.8 s with the circuits kept), and the session
  drops each circuit and its plots (remcirc, destroy all) once swept. The session writes the very
  sweep files a run of each cell's deck alone writes (byte for byte, tested), for no more CPU: the
  schematic grid, 5 cells, 65-67 s in the session, 78-80 s in 5 runs (one core, two trials; cell by
  cell the same within the machine's +-10 %).
The method is proved against a slow ramp transient (hystramp.py, its own bench) by the tests.

Per cell and VDD: the input voltages at which the output crosses VDD/2 while A rises (vin_up) and
falls (vin_dn), the width vin_up - vin_dn and the state (`classify`). The onset (`onset`) is the
lowest VDD from which the width stays above HYST_MIN_MV. Predicted onsets (theory.py, eq. 6 with the
extracted n, eq. 1) stand beside the simulated ones and are never a pass mark.
"""
import argparse
import csv
import pathlib
import re
import subprocess
import sys
import time

# The kit's model entries (models step) and the record writer belong to characterisation/
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "characterisation"))

import models
import theory

# cell -> (output pin, K for eq. (6) | "classical" for eq. (1) | None)
CELLS = {
    "swalt_tist_k5": ("X", 5.0),
    "swalt_tist_k1": ("X", 1.0),
    "swalt_tist_k1o5": ("X", 0.2),
    "swalt_st6": ("Y", "classical"),
    "swalt_inv_1": ("Y", None),
}
SUPPLY_PINS = {"VPWR": "p", "VPB": "p", "VGND": "0", "VNB": "0"}
HYST_MIN_MV = 1.0      # a window wider than this is hysteresis; at or below it the cell amplifies
STEPS = 1000           # DC points per input ramp (input step VDD/1000: 0.03..0.25 mV)
S_UP, S_TOP, S_END = 0.1, 1.1, 2.1   # dummy-sweep breakpoints: power-up | rise | fall
OPTIONS = "gmin=1e-15 abstol=1e-17 reltol=1e-4 vntol=1e-7 itl1=1000 itl2=1000"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\n"
SWEEP_COLS = ["cell", "netlist", "corner", "vdd_mV", "vin_up_mV", "vin_dn_mV", "width_mV", "state"]
ONSET_COLS = ["cell", "netlist", "corner", "onset_mV", "predicted_mV", "n"]


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- the figures, on numbers
def crossings(xs, ys, level):
    """Every x where y crosses `level` between neighbouring samples (linear interpolation)."""
    out = []
    for k in range(1, len(xs)):
        a, b = ys[k - 1] - level, ys[k] - level
        if a == 0 and k == 1:
            out.append(xs[0])
        if (a < 0 < b) or (a > 0 > b) or (b == 0 and a != 0):
            out.append(xs[k - 1] + (xs[k] - xs[k - 1]) * a / (a - b))
    return out


def classify(up, dn, bistable=None):
    """(state, width) from the VDD/2 crossings of the rising (up) and falling (dn) input halves.

    hysteresis / amplifier: one crossing each way, width = up - dn above / not above HYST_MIN_MV;
    stuck: the window is wider than the supply: it switches on the rise and never back, or it never
    switches and holds two states at A = 0 (`bistable`, from the reverse sweep);
    noswitch: it never crosses VDD/2 and has one state (an amplifier whose output misses VDD/2);
    erratic: anything else. Widths and crossings in mV."""
    if len(up) == 1 and len(dn) == 1:
        w = up[0] - dn[0]
        return ("hysteresis" if w > HYST_MIN_MV else "amplifier"), w
    if len(up) == 1 and not dn:
        return "stuck", None
    if not up and not dn:
        return ("stuck" if bistable else "noswitch"), None
    return "erratic", None


def onset(rows):
    """rows: [(vdd_mV, state)] of one cell. The lowest VDD with hysteresis from which every higher VDD
    is hysteresis or stuck, with an amplifier VDD below it; None if none (or below the grid)."""
    rows = sorted(rows)
    best = None
    for i in range(len(rows) - 1, -1, -1):
        v, s = rows[i]
        if s == "hysteresis":
            best = i
        elif s != "stuck":
            break
    if best is None:
        return None
    if not any(s == "amplifier" for _, s in rows[:best]):
        return None
    return rows[best][0]


def judge(onsets, states):
    """The acceptance of use case 1 on one netlist. onsets: cell -> onset (mV or None); states: cell ->
    [state per VDD]. Order K5 < K1 < K1/5, st6 above K5, the inverter never shows hysteresis."""
    errs = []
    order = ("swalt_tist_k5", "swalt_tist_k1", "swalt_tist_k1o5")
    for c in order + ("swalt_st6",):
        if onsets.get(c) is None:
            errs.append(f"{c}: no onset of hysteresis in the sweep")
    for lo, hi in zip(order, order[1:]):
        if onsets.get(lo) is not None and onsets.get(hi) is not None and not onsets[lo] < onsets[hi]:
            errs.append(f"order: {lo} onset {onsets[lo]} mV is not below {hi} onset {onsets[hi]} mV")
    k5, st = onsets.get("swalt_tist_k5"), onsets.get("swalt_st6")
    if k5 is not None and st is not None and not st > k5:
        errs.append(f"order: swalt_st6 onset {st} mV is not above swalt_tist_k5 onset {k5} mV")
    inv = states.get("swalt_inv_1")
    if inv is None:
        errs.append("swalt_inv_1: not swept")
    elif any(s != "amplifier" for s in inv):
        errs.append(f"swalt_inv_1: not an amplifier at every step ({sorted(set(inv))})")
    return errs


def predicted(cell, n, temp_c):
    kind = CELLS[cell][1]
    if kind is None:
        return None
    if kind == "classical":
        return theory.vddh_classical(temp_c) * 1e3
    return theory.vddh_tist(n, kind, temp_c) * 1e3


# ---------------------------------------------------------------- netlist and deck
def model_line(corner):
    try:
        return models.line(corner)
    except models.ModelError as e:
        raise BenchError(str(e))


def subckt_ports(netlists, cell):
    for f in netlists:
        text = re.sub(r"\n\+", " ", pathlib.Path(f).read_text())
        for line in text.splitlines():
            t = line.split()
            if len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == cell:
                return [p for p in t[2:] if "=" not in p]
    raise BenchError(f"no .subckt {cell} in {', '.join(map(str, netlists))}")


def wiring(cell, ports, i, out):
    want = {"A", out, *SUPPLY_PINS}
    if set(ports) != want:
        raise BenchError(f"{cell}: ports {ports}, expected {sorted(want)}")
    node = {"A": f"a{i}", out: f"y{i}", **{p: (f"p{i}" if v == "p" else "0") for p, v in SUPPLY_PINS.items()}}
    return " ".join(node[p] for p in ports)


def circuit(netlists, cells, corner, temp_c, outputs=None):
    """Deck lines up to the control block: every cell on its own supply p<i> and input a<i>, both
    functions of its dummy source s<i> (see the module doc); vt holds the VDD of the step. The bench
    gives each cell a circuit of its own (one cell here); mismatch.py holds several in one. With
    vm = 1 the input is mirrored (VDD - A): power-up with A = VDD, then A falls: the reverse sweep.
    outputs: cell -> output pin for cells outside CELLS (the sizing's variants)."""
    outputs = outputs or {}
    lines = [f"* SWALT hysteresis bench: {', '.join(cells)}", model_line(corner),
             f".temp {temp_c:g}", f".option {OPTIONS}"]
    lines += [f'.include "{pathlib.Path(n).resolve()}"' for n in netlists]
    lines += ["Vt vt 0 0.1", "Vm m 0 0"]
    for i, c in enumerate(cells):
        f = (f"(V(s{i}) < {S_UP} ? 0 : (V(s{i}) < {S_TOP} ? V(vt)*(V(s{i})-{S_UP}) "
             f": V(vt)*({S_END}-V(s{i}))))")
        lines += [f"Vs{i} s{i} 0 0",
                  f"Bp{i} p{i} 0 V = V(s{i}) < {S_UP} ? V(vt)*V(s{i})/{S_UP} : V(vt)",
                  f"Ba{i} a{i} 0 V = V(m) > 0.5 ? V(p{i}) - {f} : {f}",
                  f"X{i} {wiring(c, subckt_ports(netlists, c), i, outputs.get(c) or CELLS[c][0])} {c}"]
    return lines


def sweeps(cells, vdd_mv, tag=""):
    """Control lines: set VDD, then one sweep per cell, each written to c<i>_<vdd><tag>.txt. A cell whose
    output never crossed VDD/2 gets the reverse sweep too (<...>_r.txt): power-up with A = VDD, A
    down to 0. Its output at A = 0 against the forward one tells a bistable (stuck) cell from one
    that only misses VDD/2."""
    mid = vdd_mv * 1e-3 / 2
    lines = [f"alter vt {vdd_mv * 1e-3:.6g}"]
    for i in range(len(cells)):
        name = f"c{i}_{vdd_mv:g}{tag}"
        lines += [f"dc vs{i} 0 {S_END} {1.0 / STEPS:.6g}", f"wrdata {name}.txt v(a{i}) v(y{i})",
                  f"if (vecmax(v(y{i})) < {mid:.6g}) | (vecmin(v(y{i})) > {mid:.6g})",
                  "alter vm 1", f"dc vs{i} 0 {S_TOP} {1.0 / STEPS:.6g}", f"wrdata {name}_r.txt v(a{i}) v(y{i})",
                  "alter vm 0", "end"]
    return lines


def deck(netlists, cells, corner, temp_c, vdds, outputs=None):
    lines = circuit(netlists, cells, corner, temp_c, outputs) + [".control", "set wr_singlescale"]
    for v in vdds:
        lines += sweeps(cells, v)
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def run(rundir, text, name="bench.sp"):
    """One ngspice process on the deck `text`, written as rundir/name; its output kept in ngspice.out."""
    rundir = pathlib.Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    for f in rundir.glob("c*_*.txt"):
        f.unlink()
    (rundir / ".spiceinit").write_text(SPICEINIT)
    (rundir / name).write_text(text)
    p = subprocess.run(["ngspice", "-b", name], cwd=rundir, capture_output=True, text=True)
    out = p.stdout + "\n" + p.stderr
    (rundir / "ngspice.out").write_text(out)
    if p.returncode != 0:
        raise BenchError(f"{rundir}: ngspice exit {p.returncode}")
    # A failed gmin or source stepping is a warning: ngspice goes on to the next homotopy (the
    # transient op) and a sweep that still fails is caught by its point count.
    bad = [l for l in out.splitlines() if re.search(r"\berror\b|failed|aborted", l, re.I)
           and not re.match(r"\s*warning: .*stepping failed", l, re.I)]
    if bad:
        raise BenchError(f"{rundir}: {bad[0].strip()}")


def cell_dir(d, cell):
    """Folder of one cell's circuit inside a run folder: its deck and its sweeps (the cell is c0 in them)."""
    return pathlib.Path(d) / cell


def cell_decks(netlists, cells, corner, temp_c, vdds, outputs=None):
    """{cell: deck}: each cell alone in its own circuit, swept over `vdds`."""
    return {c: deck(netlists, [c], corner, temp_c, vdds, outputs) for c in cells}


def session(cells):
    """The master deck of one ngspice session: each cell's deck (<cell>/bench.sp) sourced in turn from
    its own folder, so its sweeps land there; then the circuit and its plots are dropped, so each
    source loads into an empty session and memory does not grow with the cells."""
    lines = [f"* SWALT hysteresis bench: one session, {', '.join(cells)}", ".control"]
    for c in cells:
        lines += [f"cd {c}", "source bench.sp", "cd ..", "remcirc", "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def run_session(rundir, decks):
    """decks: {cell: deck}. One ngspice session runs them all (`session`), each cell's deck in its own
    folder, written as it is; the sweep files are the ones a run of that deck alone writes."""
    rundir = pathlib.Path(rundir)
    for c, text in decks.items():
        d = cell_dir(rundir, c)
        d.mkdir(parents=True, exist_ok=True)
        for f in d.glob("c*_*.txt"):
            f.unlink()
        (d / "bench.sp").write_text(text)
    run(rundir, session(list(decks)), "session.sp")


def read_rows(path, s_end):
    rows = []
    for line in path.read_text().splitlines():
        try:
            rows.append([float(x) for x in line.split()])
        except ValueError:
            continue
    n = int(round(s_end * STEPS)) + 1
    if len(rows) != n or abs(rows[-1][0] - s_end) > 0.5 / STEPS:
        raise BenchError(f"{path}: {len(rows)} points, expected {n} up to s = {s_end}")
    return rows


def read_sweep(path):
    """Rows (s, A, out) of one forward sweep, and of its reverse sweep if it ran (else None); each
    checked whole."""
    rev = path.with_name(path.stem + "_r.txt")
    return read_rows(path, S_END), (read_rows(rev, S_TOP) if rev.exists() else None)


def measure(rows, vdd_mv, rev=None):
    """(vin_up, vin_dn, bistable): crossing lists in mV from one sweep; bistable from the reverse sweep
    (None when it did not run): the two outputs at A = 0 lie on either side of VDD/2."""
    mid = vdd_mv * 1e-3 / 2
    rise = [r for r in rows if S_UP - 1e-9 <= r[0] <= S_TOP + 1e-9]
    fall = [r for r in rows if r[0] >= S_TOP - 1e-9]
    up = crossings([r[1] for r in rise], [r[2] for r in rise], mid)
    dn = crossings([r[1] for r in fall], [r[2] for r in fall], mid)
    bistable = None
    if rev is not None:
        bistable = (rise[0][2] - mid) * (rev[-1][2] - mid) < 0
    return [x * 1e3 for x in up], [x * 1e3 for x in dn], bistable


def measure_cell(rundir, i, vdds, tag=""):
    """[(vdd, state, width, vin_up, vin_dn)] of cell i over the VDD grid, from the run's files."""
    out = []
    for v in vdds:
        fwd, rev = read_sweep(pathlib.Path(rundir) / f"c{i}_{v:g}{tag}.txt")
        up, dn, bistable = measure(fwd, v, rev)
        state, w = classify(up, dn, bistable)
        out.append((v, state, w, up[0] if len(up) == 1 else None,
                    dn[0] if len(dn) == 1 and len(up) == 1 else None))
    return out


# ---------------------------------------------------------------- CSVs and report
def merge_csv(path, cols, rows, key):
    """Replace the rows of this run (same netlist and corner) in `path`, keep the others."""
    old = []
    if path.exists():
        with path.open() as f:
            old = [r for r in csv.DictReader(f) if (r["netlist"], r["corner"]) != key]
    with path.open("w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=cols, lineterminator="\n")
        w.writeheader()
        for r in old + rows:
            w.writerow(r)


def slope_n(path, corner, temp_c):
    """Mean of the NMOS and PMOS n (gm/Id) at this corner and temperature from slope.py's CSV."""
    with open(path) as f:
        rows = [r for r in csv.DictReader(f) if r["corner"] == corner and float(r["temp_C"]) == temp_c]
    if len(rows) != 2:
        raise BenchError(f"{path}: expected the nfet and pfet n at {corner} {temp_c:g} C, found {len(rows)} rows")
    return sum(float(r["n_gmid"]) for r in rows) / 2


def fmt(x):
    return "" if x is None else f"{x:.3f}"


def report(a, corner, n, vdds, table):
    """Per cell: onset beside the prediction, widths at 100 and 200 mV, where it first sticks; and the
    acceptance verdict of use case 1 on this netlist."""
    def at(res, v):
        for vv, s, w, *_ in res:
            if vv == v:
                return f"{w:.1f}" if s == "hysteresis" else s
        return "-"
    lines = [f"# Hysteresis onsets: {a.label} netlist, {corner}", "",
             f"One ngspice session, each cell in a circuit of its own, DC sweeps up and down, "
             f"VDD {vdds[0]}..{vdds[-1]} mV in {vdds[1] - vdds[0] if len(vdds) > 1 else 0} mV steps, input step VDD/{STEPS}; hysteresis = window "
             f"> {HYST_MIN_MV:g} mV inside the supply. Predicted: eq. (6) with n = {n:.3f} (mean of the unit "
             f"NMOS and PMOS, gm/Id), eq. (1) for swalt_st6; reported, never a pass mark.", "",
             "| cell | onset (mV) | predicted (mV) | width at 100 mV | width at 200 mV | first stuck (mV) |",
             "|---|---|---|---|---|---|"]
    for c, (on, pr, res) in table.items():
        stuck = next((v for v, s, *_ in res if s == "stuck"), None)
        lines.append(f"| {c} | {on if on is not None else 'none'} | {fmt(pr) or '-'} | {at(res, 100)} | "
                     f"{at(res, 200)} | {stuck if stuck is not None else '-'} |")
    errs = judge({c: v[0] for c, v in table.items()}, {c: [s for _, s, *_ in v[2]] for c, v in table.items()})
    lines += ["", "Acceptance (K5 < K1 < K1/5, st6 above K5, no hysteresis on swalt_inv_1): "
              + ("PASS" if not errs else "FAIL: " + "; ".join(errs))]
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--netlist", action="append", required=True)
    ap.add_argument("--label", required=True, help="netlist kind for the CSVs: schematic, extracted, ...")
    ap.add_argument("--cells", default=",".join(CELLS))
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=27.0)
    ap.add_argument("--vdd", default="30:250:2", help="lo:hi:step in mV")
    g = ap.add_mutually_exclusive_group()
    g.add_argument("--slope", help="slope.py CSV: n for eq. (6)")
    g.add_argument("--n", type=float)
    ap.add_argument("--rundir", required=True)
    ap.add_argument("--out", required=True, help="folder of sweep.csv, onset.csv and the report")
    ap.add_argument("--record", help="record item (record/record.py) of step `hysteresis`")
    a = ap.parse_args(argv)
    t0 = time.time()
    cells = a.cells.split(",")
    unknown = [c for c in cells if c not in CELLS]
    if unknown:
        sys.exit(f"hysteresis: unknown cell(s) {unknown}; known: {', '.join(CELLS)}")
    lo, hi, st = (int(x) for x in a.vdd.split(":"))
    vdds = list(range(lo, hi + 1, st))
    corner = f"{a.corner}_{a.temp:03.0f}C".replace("-", "n")
    if a.n is None and a.slope is None:
        sys.exit("hysteresis: one of --slope, --n is needed")
    rundir = pathlib.Path(a.rundir)
    try:
        n = a.n if a.n is not None else slope_n(a.slope, a.corner, a.temp)
        run_session(rundir, cell_decks(a.netlist, cells, a.corner, a.temp, vdds))
        sweep, ons, table = [], [], {}
        for c in cells:
            res = measure_cell(cell_dir(rundir, c), 0, vdds)
            states = [(v, s) for v, s, *_ in res]
            for v, state, w, up, dn in res:
                sweep.append(dict(cell=c, netlist=a.label, corner=corner, vdd_mV=v, vin_up_mV=fmt(up),
                                  vin_dn_mV=fmt(dn), width_mV=fmt(w), state=state))
            on = onset(states)
            pr = predicted(c, n, a.temp)
            table[c] = (on, pr, res)
            ons.append(dict(cell=c, netlist=a.label, corner=corner, onset_mV="" if on is None else on,
                            predicted_mV=fmt(pr), n=f"{n:.6f}"))
    except (BenchError, OSError, ValueError) as e:
        if a.record:
            import recorded
            recorded.write("hysteresis", a.record, "fail", {"errors": 1}, a.netlist + ([a.slope] if a.slope else []),
                           data={"error": str(e)}, started=t0)
        sys.exit(f"hysteresis: {e}")
    out = pathlib.Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    merge_csv(out / "sweep.csv", SWEEP_COLS, sweep, (a.label, corner))
    merge_csv(out / "onset.csv", ONSET_COLS, ons, (a.label, corner))
    rep = out / f"{a.label}_{corner}.md"
    rep.write_text(report(a, corner, n, vdds, table))
    if a.record:
        # The bench ran whole (every sweep read and checked): verdict pass. The acceptance of use case 1
        # is a result of it, kept with the onsets and states for the tests.
        import recorded
        errs = judge({c: v[0] for c, v in table.items()}, {c: [s for _, s, *_ in v[2]] for c, v in table.items()})
        recorded.write("hysteresis", a.record, "pass",
                       {"cells": len(cells), "vdds": len(vdds), "acceptance_errors": len(errs)},
                       a.netlist + ([a.slope] if a.slope else []), [rep],
                       {"label": a.label, "corner": corner, "n": n, "vdd_mV": vdds, "acceptance": errs,
                        "cells": {c: {"onset_mV": on, "predicted_mV": pr,
                                      "sweep": [[v, s, w, up, dn] for v, s, w, up, dn in res]}
                                  for c, (on, pr, res) in table.items()}},
                       started=t0)
    for o in ons:
        print(f"{o['cell']:16s} {a.label} {corner}: onset {o['onset_mV'] or 'none':>4} mV, "
              f"predicted {o['predicted_mV'] or '-'} mV (n = {n:.3f})")


if __name__ == "__main__":
    main()

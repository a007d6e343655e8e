"""Mismatch sample: the fraction of TI-ST samples that show hysteresis, with a 95 % binomial interval.

    python3 mismatch.py --netlist F [--netlist F ...] --label schematic --rundir R --csv OUT.csv --report OUT.md
        [--cells swalt_tist_k5,swalt_tist_k1] [--vdd 50,55,60] [--samples 200] [--seed 1] [--scale 1]
        [--apart] [--beside SCHEMATIC.csv] [--parts N [--part K]] [--record ITEM]

The kit's tt_mm section draws one local Vth offset per device instance (delvto of nfet_01v8 and
pfet_01v8, AGAUSS / sqrt(l*w*mult): their only mismatch term) when the circuit is loaded, in the order
the netlist lists the instances. Sample k is `setseed <seed+k>` then `reset` (TOOL-FACTS: reproducible,
where `set rndseed` was not); every cell and VDD of the sample is then swept with the hysteresis
bench's own DC method (hysteresis.py). A sample shows hysteresis when its state is `hysteresis`: a
window inside the supply wider than HYST_MIN_MV. Stuck (window wider than the supply), noswitch and
amplifier samples do not.

Circuits and seeds, stated in the report:
- default: every cell in one circuit and one session; sample k (seed+k) draws the first cell's
  instances, then the next cell's. K1 alone would get other offsets than K1 after K5.
- --apart: each cell in a circuit of its own (its own ngspice run); cell i's sample k is seeded
  seed + i*samples + k, so no two cells share a draw. An idle cell in the circuit still costs its
  device evaluations at every Newton step: on the RC-extracted K5 (14 instances) and K1 (6) one
  circuit took 1.8 times the CPU of two (the same 50 samples at once: 124 s against 67 s).

The mismatch must act on every instance: after each `reset` the deck prints every instance's delvto
(c<i>_draws_s<k>.txt); the run fails when an instance's offset is the same in every sample or two
samples draw alike (`draw_errors`), and writes each instance's mean and spread (<csv>_draws.csv).
--beside takes a schematic run's CSV (and its _draws.csv): the report puts the schematic's fractions
and input-threshold spreads beside this run's, and the run fails when the pooled spread of the
offsets of any (model, W, L, mult) both runs hold differs by more than SIZE_TOL (`size_errors`).

A batch sweep that steps against the cell's sense by more than hb.AGAINST_MAX_MV settled on a point
that is no equilibrium (hysteresis.py: seen on the RC-extracted K5, whose decks cannot take the
bench's pivrel=1). Each run folder sweeps such a sweep again as the DC bench does (hb.sweep_vdd, with
hb.RETRY_STEPS input steps) in an ngspice session of its own (<run>/redo), loading the same circuit:
first with the batch's options, then, if every step count still steps back, with the bench's pivrel=1
(REDO_PIVREL; a singular matrix there stops the run). Sample k is drawn again by its own setseed and
reset, and its offsets are checked equal to the batch's.
The tally takes the redone sweep; a sweep that still steps back stops the run. redo/redone.csv lists
them, the report and the record count them.

--parts N splits the samples into N sessions of contiguous seeds, each run alone with --part K (make
runs them side by side), then read and reported by a run without --part. Each sample starts with its
own setseed and reset, so a part writes the very files one session writes (byte for byte, tested).

--scale k multiplies every device by k (m and mult): the same circuit drawn k times larger, which
divides each device's sigma(Vth) by sqrt(k). It answers "what would reach the aim", never the cells.
Schematics only: an extracted netlist's parasitics belong to the layout as drawn, so it is refused.

The request's aim: at least 95 % of swalt_tist_k5 samples with hysteresis at 60 mV or less.
"""
import argparse
import csv
import math
import pathlib
import re
import resource
import sys
import time

# The kit's model entries (models step) and the record writer belong to characterisation/
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "characterisation"))

import hysteresis as hb

AIM_CELL, AIM_VDD_MV, AIM_FRACTION = "swalt_tist_k5", 60, 0.95
CONFIDENCE = 0.95
# Pooled spread of the offsets of one (model, W, L, mult) against the schematic's: 200 samples of 5 or
# more instances give it within about 3 % (1 sigma); 15 % is 5 sigma, and a sigma off by sqrt(mult) or
# not drawn at all lands far outside.
SIZE_TOL = 1.15
# Spread (sd) of the rising-input threshold over the samples that cross, against the schematic's, at each
# cell and VDD where both have SPREAD_MIN_N such samples: the circuit-level effect of the draws. Measured
# within 10 % of it (70..170 thresholds: 1 sigma of the ratio about 12 %); 1.5 is beyond 3 sigma, and a
# draw that does nothing gives 0.
SPREAD_TOL, SPREAD_MIN_N = 1.5, 20
STATES = ("hysteresis", "amplifier", "stuck", "noswitch", "erratic")


def binom_cdf(x, n, p):
    """P(X <= x) for X ~ Binomial(n, p)."""
    return sum(math.comb(n, i) * p ** i * (1 - p) ** (n - i) for i in range(0, x + 1))


def clopper_pearson(x, n, conf=CONFIDENCE):
    """Exact (Clopper-Pearson) two-sided interval for a binomial fraction x/n, by bisection (60 halvings
    of [0, 1]: a count, well below 1e-15)."""
    a = (1 - conf) / 2

    def solve(f):   # f rises from negative to positive on [0, 1]
        lo, hi = 0.0, 1.0
        for _ in range(60):
            mid = (lo + hi) / 2
            lo, hi = (mid, hi) if f(mid) < 0 else (lo, mid)
        return (lo + hi) / 2

    lo = 0.0 if x == 0 else solve(lambda p: (1 - binom_cdf(x - 1, n, p)) - a)   # P(X >= x) = a
    hi = 1.0 if x == n else solve(lambda p: a - binom_cdf(x, n, p))             # P(X <= x) = a
    return lo, hi


def scaled(src, dst, k):
    """Copy of a bench netlist with every FET multiplied by k (m and mult)."""
    out = []
    for line in pathlib.Path(src).read_text().splitlines():
        if line[:1].upper() == "X" and "sky130_fd_pr__" in line:
            m = re.search(r"\bm=(\d+)", line)
            base = int(m.group(1)) if m else 1
            line = re.sub(r"\s(m|mult)=\d+", "", line) + f" m={base * k} mult={base * k}"
        out.append(line)
    pathlib.Path(dst).write_text("\n".join(out) + "\n")


def extracted(netlist):
    """True for a netlist extracted from layout: Magic's header names the .ext it came from, or it
    holds parasitic R or C elements (a schematic bench netlist has neither)."""
    text = pathlib.Path(netlist).read_text()
    return bool(re.search(r"^\*.*file created from \S+\.ext", text, re.M | re.I) or
                re.search(r"^[RC]\S*\s", text, re.M | re.I))


# ---------------------------------------------------------------- the instances tt_mm draws
def devices(netlists, cell):
    """[(instance, model, w, l, mult)] of the kit FETs in `cell`'s .subckt, in netlist order: the order
    tt_mm draws them in."""
    for f in netlists:
        text = re.sub(r"\n\+", " ", pathlib.Path(f).read_text())
        inside, out = False, []
        for line in text.splitlines():
            t = line.split()
            if not t:
                continue
            if t[0].lower() == ".subckt":
                inside = len(t) > 1 and t[1] == cell
            elif t[0].lower() == ".ends" and inside:
                if not out:
                    raise hb.BenchError(f"{f}: {cell} holds no kit device")
                return out
            elif inside and t[0][:1].upper() == "X":
                model = [x for x in t if "=" not in x][-1]
                if not model.startswith("sky130_fd_pr__"):
                    raise hb.BenchError(f"{f}: {cell} {t[0]}: a subcircuit {model}; only kit devices are listed")
                kv = dict(x.lower().split("=", 1) for x in t if "=" in x)
                out.append((t[0], model, float(kv["w"]), float(kv["l"]), int(float(kv.get("mult", "1")))))
    raise hb.BenchError(f"no .subckt {cell} in {', '.join(map(str, netlists))}")


def draw_names(i, devs):
    """ngspice's names of the Vth offsets of cell X<i>'s instances (the kit device's inner M)."""
    return [f"@m.x{i}.{inst.lower()}.m{model.lower()}[delvto]" for inst, model, *_ in devs]


def read_draws(path, names):
    """The offsets (V) printed to one draws file, checked name by name."""
    got = []
    for line in pathlib.Path(path).read_text().splitlines():
        m = re.match(r"\s*(@\S+)\s*=\s*(\S+)\s*$", line)
        if m:
            got.append((m.group(1).lower(), float(m.group(2))))
    if [n for n, _ in got] != names:
        raise hb.BenchError(f"{path}: offsets of {len(got)} instances, expected {len(names)} ({names[0]} ...)")
    return [v for _, v in got]


def draw_errors(draws):
    """draws: {cell: (instances, [[offset per instance] per sample])}. Mismatch acts when every
    instance's offset varies across the samples and no two samples draw the same offsets."""
    errs = []
    for c, (insts, rows) in draws.items():
        same = len(rows) - len({tuple(r) for r in rows})
        if same:
            errs.append(f"{c}: {same} of {len(rows)} samples draw the offsets of another sample")
        for j, inst in enumerate(insts):
            col = [r[j] for r in rows]
            if max(col) == min(col):
                errs.append(f"{c} {inst}: the same Vth offset ({col[0] * 1e3:.4f} mV) in every sample")
    return errs


def sd(xs):
    """Sample standard deviation (n - 1); None below two values."""
    if len(xs) < 2:
        return None
    m = sum(xs) / len(xs)
    return math.sqrt(sum((x - m) ** 2 for x in xs) / (len(xs) - 1))


def draw_rows(draws, devs):
    """One row per instance, in draw order: its kit device, W, L, mult, and its offset's mean and spread (mV)."""
    rows = []
    for c, (insts, samples) in draws.items():
        for j, (inst, model, w, l, mult) in enumerate(devs[c]):
            col = [r[j] * 1e3 for r in samples]
            rows.append(dict(cell=c, instance=inst, model=model, w_um=w, l_um=l, mult=mult, samples=len(col),
                             mean_mV=sum(col) / len(col), sd_mV=sd(col)))
    return rows


def groups(rows):
    """{(model, w, l, mult): (instances, pooled sd in mV)}: the root mean square of the instances' spreads."""
    acc = {}
    for r in rows:
        acc.setdefault((r["model"], float(r["w_um"]), float(r["l_um"]), int(r["mult"])), []).append(float(r["sd_mV"]))
    return {k: (len(v), math.sqrt(sum(x * x for x in v) / len(v))) for k, v in sorted(acc.items())}


def size_errors(ours, theirs):
    """ours, theirs: `groups`. Every model of ours must share a (model, W, L, mult) with theirs, and each
    shared group's pooled spread must lie within a factor SIZE_TOL of theirs. Returns (errors, [(group,
    ours, theirs, ratio)])."""
    errs, cmp = [], []
    for k in sorted(set(ours) & set(theirs)):
        r = ours[k][1] / theirs[k][1]
        cmp.append((k, ours[k], theirs[k], r))
        if not 1 / SIZE_TOL <= r <= SIZE_TOL:
            errs.append(f"{k[0]} W={k[1]:g} L={k[2]:g} mult={k[3]}: offset spread {ours[k][1]:.3f} mV, the schematic's "
                        f"{theirs[k][1]:.3f} mV: ratio {r:.3f} outside 1/{SIZE_TOL:g}..{SIZE_TOL:g}")
    for m in sorted({k[0] for k in ours} - {k[0] for k, *_ in cmp}):
        errs.append(f"{m}: no instance of the same W, L and mult in the schematic run to compare the spread with")
    return errs, cmp


def spread_errors(rows, theirs):
    """rows: ours ({cell, vdd_mV, n_vin_up, sd_vin_up_mV}); theirs: {(cell, vdd): row} (CSV text). Returns
    (errors, [(cell, vdd, ours, theirs, ratio)]) over the rows where both have SPREAD_MIN_N thresholds;
    a cell with no such row is an error (nothing to compare)."""
    errs, cmp = [], []
    for r in rows:
        t = theirs[(r["cell"], r["vdd_mV"])]
        if int(r["n_vin_up"]) < SPREAD_MIN_N or int(t["n_vin_up"]) < SPREAD_MIN_N:
            continue
        o, th = float(r["sd_vin_up_mV"]), float(t["sd_vin_up_mV"])
        ratio = o / th if th > 0 else math.inf
        cmp.append((r["cell"], r["vdd_mV"], o, th, ratio))
        if not 1 / SPREAD_TOL <= ratio <= SPREAD_TOL:
            errs.append(f"{r['cell']} at {r['vdd_mV']} mV: rising-threshold spread {o:.2f} mV, the schematic's "
                        f"{th:.2f} mV: ratio {ratio:.3f} outside 1/{SPREAD_TOL:g}..{SPREAD_TOL:g}")
    for c in sorted({r["cell"] for r in rows} - {x[0] for x in cmp}):
        errs.append(f"{c}: no VDD where both runs have {SPREAD_MIN_N} samples with a rising threshold")
    return errs, cmp


# ---------------------------------------------------------------- decks and runs
def deck(netlists, cells, vdds, samples, seed, temp_c):
    """samples: a count (samples 0..n-1) or the sample numbers of a part; sample k is seed + k. After each
    reset the deck prints every instance's offset, then sweeps."""
    ks = range(samples) if isinstance(samples, int) else samples
    names = [draw_names(i, devices(netlists, c)) for i, c in enumerate(cells)]
    lines = hb.circuit(netlists, cells, "tt_mm", temp_c) + [".control", "set wr_singlescale"]
    for k in ks:
        lines += [f"setseed {seed + k}", "reset"]
        lines += [f"print {' '.join(n)} > c{i}_draws_s{k}.txt" for i, n in enumerate(names)]
        for v in vdds:
            lines += hb.sweeps(cells, v, tag=f"_s{k}")
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def part_dir(rundir, parts, k):
    """Folder of part k of a run split by samples (one folder when the run is whole)."""
    return pathlib.Path(rundir) if parts == 1 else pathlib.Path(rundir) / f"part{k}"


def part_samples(samples, parts, p):
    """Sample numbers of part p: contiguous, the parts as equal as they can be."""
    return range(p * samples // parts, (p + 1) * samples // parts)


def cell_seed(seed, samples, apart, i):
    """The seed of cell i's sample 0 (sample k: this + k)."""
    return seed + i * samples if apart else seed


def where(d, cells, apart, i):
    """(folder, index) of cell i's files in a part's folder d: its own circuit's folder, or the shared one."""
    return (pathlib.Path(d) / cells[i], 0) if apart else (pathlib.Path(d), i)


def circuits(d, cells, seed, samples, apart):
    """[(folder, cells of its circuit, seed of sample 0)] of one part: one circuit for all cells, or
    (apart) one a cell."""
    if not apart:
        return [(pathlib.Path(d), list(cells), seed)]
    return [(pathlib.Path(d) / c, [c], cell_seed(seed, samples, True, i)) for i, c in enumerate(cells)]


def runs(d, netlists, cells, vdds, ks, seed, samples, apart, temp_c):
    """[(folder, deck, cells of its circuit, seed of sample 0)] of one part."""
    return [(f, deck(netlists, cc, vdds, ks, s0, temp_c), cc, s0) for f, cc, s0 in circuits(d, cells, seed, samples, apart)]


# ---------------------------------------------------------------- sweeps that step back, redone
REDO = "redo"
REDO_COLS = ["cell", "vdd_mV", "sample", "seed", "against_mV", "pivrel", "steps", "against_after_mV"]
# The redo's pivoting thresholds in turn, each with every hb.RETRY_STEPS: the batch's (ngspice's 1e-3),
# then the bench's. Neither alone cured the extracted K5's sweeps: seed 18 at 50 mV stepped back by
# 0.022 mV with 1e-3 at every step count and not with 1; seed 105 at 60 mV by 0.025 mV with 1 at 1020
# and 1040 steps and not with 1e-3.
REDO_PIVREL = ("1e-3", "1")


def sense_of(cell):
    return hb.SENSE[hb.CELLS[cell][0]]


def stepping_back(f, ccells, vdds, ks):
    """[(j, vdd, k, against mV)] of the batch sweeps in folder f (cells ccells) that step against
    their cell's sense by more than hb.AGAINST_MAX_MV."""
    out = []
    for k in ks:
        for j, c in enumerate(ccells):
            for v in vdds:
                fwd, rev = hb.read_sweep(pathlib.Path(f) / f"c{j}_{v:g}_s{k}.txt")
                ev = hb.measure(fwd, v, rev, sense_of(c))[2]
                if hb.steps_back(ev):
                    out.append((j, v, k, ev.against))
    return out


def redo(f, netlists, ccells, s0, todo, temp_c):
    """Sweeps `todo` [(j, vdd, k, against mV)] of folder f again in one ngspice session in f/redo, on
    the circuit the batch deck loaded (module doc); sample k by setseed s0 + k and reset. Writes
    redone.csv and redo.sp (the session's commands as a deck); fails when a sample draws other
    offsets than the batch's or a sweep still steps back after every try. Rows of redone.csv."""
    r = pathlib.Path(f) / REDO
    r.mkdir(parents=True, exist_ok=True)
    for x in list(r.glob("c*_*.txt")) + [r / "circuit.sp", r / "redo.sp", r / "ngspice.out"]:
        x.unlink(missing_ok=True)
    rows = []
    if todo:
        circ = hb.circuit(netlists, ccells, "tt_mm", temp_c)
        (r / "circuit.sp").write_text("\n".join(circ + [".end"]) + "\n")
        names = [draw_names(j, devices(netlists, c)) for j, c in enumerate(ccells)]
        ses, log = hb.Session(r), []
        try:
            ses.do(["source circuit.sp"])
            for k in sorted({x[2] for x in todo}):
                js = sorted({x[0] for x in todo if x[2] == k})
                cmds = [f"setseed {s0 + k}", "reset"] + [f"print {' '.join(names[j])} > c{j}_draws_s{k}.txt" for j in js]
                log += cmds
                ses.do(cmds)
                for j in js:
                    if read_draws(r / f"c{j}_draws_s{k}.txt", names[j]) != read_draws(f / f"c{j}_draws_s{k}.txt", names[j]):
                        raise hb.BenchError(f"{r}: {ccells[j]} sample {k} (seed {s0 + k}) drew other offsets than "
                                            "its batch run: the redone sweeps would not be the same sample")
                for j, v, kk, bad in sorted(x for x in todo if x[2] == k):
                    for piv in REDO_PIVREL:
                        cmds = [f"option pivrel={piv}"]
                        log += cmds
                        ses.do(cmds)
                        up, dn, ev, steps = hb.sweep_vdd(ses, r, j, v, f"c{j}_{v:g}_s{k}", sense_of(ccells[j]), log,
                                                         hb.RETRY_STEPS)
                        if not hb.steps_back(ev):
                            break
                    if hb.steps_back(ev):
                        raise hb.BenchError(
                            f"{ccells[j]} at {v:g} mV, sample {k} (seed {s0 + k}): the sweep steps against the cell's "
                            f"sense by {bad:.3f} mV, and still by {ev.against:.3f} mV with input steps "
                            f"{', '.join(map(str, hb.RETRY_STEPS))} and pivrel {', '.join(REDO_PIVREL)} (limit {hb.AGAINST_MAX_MV:g} mV)")
                    rows.append(dict(cell=ccells[j], vdd_mV=v, sample=k, seed=s0 + k, against_mV=f"{bad:.4f}",
                                     pivrel=piv, steps=steps, against_after_mV=f"{ev.against:.4f}"))
        finally:
            ses.close()
        (r / "redo.sp").write_text("\n".join(circ + [".control", "set wr_singlescale"] + log + [".endc", ".end"]) + "\n")
    with open(r / "redone.csv", "w", newline="") as out:
        w = csv.DictWriter(out, fieldnames=REDO_COLS, lineterminator="\n")
        w.writeheader()
        w.writerows(rows)
    return rows


def read_redone(f):
    """{(cell, vdd, k): row} of folder f's redone.csv (written by every run, empty or not)."""
    p = pathlib.Path(f) / REDO / "redone.csv"
    if not p.exists():
        raise hb.BenchError(f"{p}: missing: the sweeps that step back were not looked for")
    with open(p) as x:
        return {(r["cell"], int(r["vdd_mV"]), int(r["sample"])): r for r in csv.DictReader(x)}


def sweep_of(f, j, cell, v, k, redone):
    """(vin_up, vin_dn, Evidence, redone row or None) of cell j's sweep of sample k at v in folder f:
    the batch sweep, or its redone sweep (f/redo) when the batch one steps back."""
    fwd, rev = hb.read_sweep(pathlib.Path(f) / f"c{j}_{v:g}_s{k}.txt")
    up, dn, ev = hb.measure(fwd, v, rev, sense_of(cell))
    if not hb.steps_back(ev):
        return up, dn, ev, None
    r = redone.get((cell, v, k))
    if r is None:
        raise hb.BenchError(f"{f}: {cell} at {v:g} mV, sample {k}: the sweep steps against the cell's sense by "
                            f"{ev.against:.3f} mV and was not redone")
    steps = int(r["steps"])
    fwd, rev = hb.read_sweep(pathlib.Path(f) / REDO / f"c{j}_{v:g}_s{k}.txt", steps)
    up, dn, ev = hb.measure(fwd, v, rev, sense_of(cell))
    if hb.steps_back(ev):
        raise hb.BenchError(f"{f}: {cell} at {v:g} mV, sample {k}: the redone sweep ({steps} steps) still steps "
                            f"against the cell's sense by {ev.against:.3f} mV")
    return up, dn, ev, r


def run_part(nets, todo, ks, vdds, temp_c):
    """A part's runs: each circuit's batch deck, every sweep read whole, then the sweeps that step back
    redone. [redone rows]."""
    for f, text, *_ in todo:
        run(f, text)
    redone = []
    for f, _, cc, s0 in todo:
        for k in ks:
            for v in vdds:
                for j in range(len(cc)):
                    hb.read_sweep(f / f"c{j}_{v:g}_s{k}.txt")
        redone += redo(f, nets, cc, s0, stepping_back(f, cc, vdds, ks), temp_c)
    return redone


def done(d, started, what, cpu):
    """A part's end mark: what it ran, when it started (the step's record starts with its first part) and
    its ngspice runs' CPU seconds."""
    (d / "done").write_text(f"started {started:.3f}\ncpu {cpu:.2f}\n{what}\n")


def marks(dirs, key):
    """The values of `key` in the parts' end marks."""
    return [float(l.split()[1]) for d in dirs if (d / "done").exists()
            for l in (d / "done").read_text().splitlines() if l.startswith(key + " ")]


def run(folder, text):
    """hysteresis.py's run, and no singular matrix: ngspice warns and goes on, and its sweeps then
    differed by up to 37 mV from the same netlist without the node (a li1/met1 piece joined to the cell
    by capacitors only, in DC a node with no path)."""
    hb.run(folder, text)
    bad = re.search(r"singular matrix:?\s*(.*)", (pathlib.Path(folder) / "ngspice.out").read_text(), re.I)
    if bad:
        raise hb.BenchError(f"{folder}: singular matrix ({bad.group(1).strip()}): a node with no DC path")


def children_cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def tally(rundir, cells, vdds, samples, devs, parts=1, apart=False):
    """counts {(cell, vdd): {state: count}}, the per-sample widths (mV) of hysteresis samples, the
    rising-input thresholds (mV) of samples with one, the draws {cell: (instances, offsets per sample)},
    and the redone sweeps {(cell, vdd): [redone.csv rows]}."""
    at = {k: part_dir(rundir, parts, p) for p in range(parts) for k in part_samples(samples, parts, p)}
    counts, widths, ups, draws, redone, lists = {}, {}, {}, {}, {}, {}
    for i, c in enumerate(cells):
        names = draw_names(where(".", cells, apart, i)[1], devs[c])
        draws[c] = ([d[0] for d in devs[c]], [])
        for k in range(samples):
            d, j = where(at[k], cells, apart, i)
            draws[c][1].append(read_draws(d / f"c{j}_draws_s{k}.txt", names))
        for v in vdds:
            cnt, ws, us, rd = dict.fromkeys(STATES, 0), [], [], []
            for k in range(samples):
                d, j = where(at[k], cells, apart, i)
                if d not in lists:
                    lists[d] = read_redone(d)
                up, dn, ev, r = sweep_of(d, j, c, v, k, lists[d])
                if r is not None:
                    rd.append(r)
                state, w = hb.classify(up, dn, ev)
                cnt[state] += 1
                if state == "hysteresis":
                    ws.append(w)
                if len(up) == 1:
                    us.append(up[0])
            counts[(c, v)], widths[(c, v)], ups[(c, v)], redone[(c, v)] = cnt, ws, us, rd
    listed = sum(len(x) for x in lists.values())
    used = sum(len(x) for x in redone.values())
    if listed != used:
        raise hb.BenchError(f"{rundir}: {listed} sweeps listed as redone, {used} of them step back")
    return counts, widths, ups, draws, redone


# ---------------------------------------------------------------- results
def aim_met(rows):
    """The request's aim on the tallied rows: some VDD <= AIM_VDD_MV where the fraction of AIM_CELL
    samples with hysteresis reaches AIM_FRACTION."""
    return any(r["cell"] == AIM_CELL and r["vdd_mV"] <= AIM_VDD_MV and r["fraction"] >= AIM_FRACTION
               for r in rows)


def write_csv(path, rows):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(rows[0]), lineterminator="\n")
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{v:.4f}" if isinstance(v, float) else ("" if v is None else v)) for k, v in r.items()})


def draws_csv(path):
    """The draws CSV beside a run's CSV: <stem>_draws.csv."""
    p = pathlib.Path(path)
    return p.with_name(p.stem + "_draws.csv")


def read_beside(path, rows):
    """The schematic run's rows {(cell, vdd): row} and its draw rows; same cells, VDDs and samples as ours."""
    with open(path) as f:
        theirs = {(r["cell"], int(r["vdd_mV"])): r for r in csv.DictReader(f)}
    for r in rows:
        t = theirs.get((r["cell"], r["vdd_mV"]))
        if t is None or int(t["samples"]) != r["samples"]:
            raise hb.BenchError(f"{path}: no row of {r['cell']} at {r['vdd_mV']} mV with {r['samples']} samples")
    with open(draws_csv(path)) as f:
        return theirs, list(csv.DictReader(f))


def num(x, f="{:.1f}"):
    return "" if x in (None, "") else f.format(float(x))


def redone_text(rows, redone, samples):
    """The report's line on the sweeps redone (module doc)."""
    per = ", ".join(f"{r['cell']} at {r['vdd_mV']} mV: {r['redone']} (samples "
                    + ", ".join(str(x["sample"]) for x in redone if (x["cell"], x["vdd_mV"]) == (r["cell"], r["vdd_mV"]))
                    + ")" for r in rows if r["redone"])
    worst = max((x["against_mV"] for x in redone), default=0.0)
    after = max((x["against_after_mV"] for x in redone), default=0.0)
    return (f"Sweeps that stepped against the cell's sense by more than {hb.AGAINST_MAX_MV:g} mV (a point that is "
            f"no equilibrium), swept again in the same sample by the DC bench's rule (another input step; pivrel=1 if "
            f"still needed): {len(redone)} of "
            f"{len(rows) * samples}" + (f"; {per}; steps back up to {worst:.3f} mV before, {after:.3f} mV after."
                                        if redone else "."))


def report(a, rows, met, seeds, devs, beside=None, cmp=None, redone=()):
    n = a.samples
    if beside is None:
        lines = [f"# Mismatch: {a.label} netlist, tt_mm at {a.temp:g} C, {n} samples (seeds {a.seed}.."
                 f"{a.seed + n - 1}), devices x{a.scale}", "",
                 "| cell | VDD (mV) | hysteresis | amplifier | stuck | noswitch | erratic | fraction | 95 % interval | median width (mV) |",
                 "|---|---|---|---|---|---|---|---|---|---|"]
        for r in rows:
            lines.append(f"| {r['cell']} | {r['vdd_mV']} | {r['hysteresis']} | {r['amplifier']} | {r['stuck']} | "
                         f"{r['noswitch']} | {r['erratic']} | {r['fraction']:.3f} | {r['ci_lo']:.3f}..{r['ci_hi']:.3f} | "
                         f"{num(r['median_width_mV'])} |")
    else:
        sb, theirs, _ = beside
        lines = [f"# Mismatch: {a.label} netlists beside the schematic, tt_mm at {a.temp:g} C, {n} samples a cell", "",
                 f"Netlists: {', '.join(pathlib.Path(x).name for x in a.netlist)}. Sample k of a cell: `setseed`, "
                 "`reset`, then the hysteresis bench's DC sweeps up and down at each VDD; tt_mm draws one Vth offset "
                 "per device instance, in netlist order"
                 + (", each cell in a circuit of its own" if a.apart else ", the cells in one circuit") + ":", ""]
        for c in seeds:
            lines.append(f"- {c}: seeds {seeds[c][0]}..{seeds[c][1]}; instances {', '.join(d[0] for d in devs[c])}")
        lines += [f"- schematic ({pathlib.Path(sb).name}): seeds {a.seed}..{a.seed + n - 1}, both cells in one circuit.", "",
                  "| cell | VDD (mV) | hysteresis | amplifier | stuck | noswitch | erratic | fraction | 95 % interval "
                  "| schematic fraction | schematic 95 % interval | median width (mV) | sd of rising threshold (mV), "
                  f"{a.label} / schematic (samples that cross) |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for r in rows:
            t = theirs[(r["cell"], r["vdd_mV"])]
            lines.append(f"| {r['cell']} | {r['vdd_mV']} | {r['hysteresis']} | {r['amplifier']} | {r['stuck']} | "
                         f"{r['noswitch']} | {r['erratic']} | {r['fraction']:.3f} | {r['ci_lo']:.3f}..{r['ci_hi']:.3f} | "
                         f"{float(t['fraction']):.3f} | {float(t['ci_lo']):.3f}..{float(t['ci_hi']):.3f} | "
                         f"{num(r['median_width_mV'])} | {num(r['sd_vin_up_mV'], '{:.2f}') or '-'} (of {r['n_vin_up']}) / "
                         f"{num(t['sd_vin_up_mV'], '{:.2f}') or '-'} (of {t['n_vin_up']}) |")
        lines += ["", f"Where both runs have {SPREAD_MIN_N} or more rising thresholds, their spreads agree within a factor "
                  f"{SPREAD_TOL:g} (gate).", "", "The mismatch acts on every instance: each instance's offset varies across the samples and no "
                  "two samples draw alike. Spread of the offsets (delvto) per kit device, W, L (um) and mult, pooled "
                  f"over the instances, beside the schematic's (gate: ratio within 1/{SIZE_TOL:g}..{SIZE_TOL:g}):", "",
                  "| device | W | L | mult | instances | sd (mV) | schematic instances | schematic sd (mV) | ratio |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for (m, w, l, mult), (ni, s), (nt, st), ratio in cmp:
            lines.append(f"| {m} | {w:g} | {l:g} | {mult} | {ni} | {s:.3f} | {nt} | {st:.3f} | {ratio:.3f} |")
    lines += ["", redone_text(rows, redone, n)]
    lines += ["", f"Aim (at least {AIM_FRACTION:.0%} of {AIM_CELL} samples with hysteresis at {AIM_VDD_MV} mV "
              f"or less): {'met' if met else 'not met'}."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--netlist", action="append", required=True)
    ap.add_argument("--label", required=True)
    ap.add_argument("--cells", default="swalt_tist_k5,swalt_tist_k1")
    ap.add_argument("--vdd", default="50,55,60", help="mV, comma-separated")
    ap.add_argument("--samples", type=int, default=200)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--scale", type=int, default=1)
    ap.add_argument("--temp", type=float, default=27.0)
    ap.add_argument("--apart", action="store_true", help="each cell in a circuit of its own, seeds apart")
    ap.add_argument("--beside", help="a schematic run's CSV (and its _draws.csv) to report beside this one")
    ap.add_argument("--rundir", required=True)
    ap.add_argument("--csv", required=True)
    ap.add_argument("--report", required=True)
    ap.add_argument("--parts", type=int, default=1, help="the samples split in this many ngspice sessions")
    ap.add_argument("--part", type=int, help="run this part only (0..parts-1); without it: run (parts = 1) "
                                             "or read the parts' runs, and report")
    ap.add_argument("--record", help="record item (record/record.py) of step `mismatch`")
    a = ap.parse_args(argv)
    t0 = time.time()
    cells, vdds = a.cells.split(","), [int(v) for v in a.vdd.split(",")]
    if a.samples < 2 or a.scale < 1:
        sys.exit("mismatch: --samples must be at least 2 (a spread to check) and --scale at least 1")
    if not 1 <= a.parts <= a.samples or (a.part is not None and not 0 <= a.part < a.parts):
        sys.exit(f"mismatch: --parts {a.parts} --part {a.part}: need 1 <= parts <= samples, 0 <= part < parts")
    if a.scale != 1:
        ext = [n for n in a.netlist if extracted(n)]
        if ext:
            sys.exit(f"mismatch: --scale {a.scale} (MM_SCALE) draws a schematic's devices {a.scale} times larger; "
                     f"{ext[0]} is an extracted netlist, whose parasitics belong to the layout as drawn: refused")
    rundir = pathlib.Path(a.rundir)

    def part_runs(p, write=False):
        d = part_dir(rundir, a.parts, p)
        nets = a.netlist
        if a.scale != 1:
            nets = [d / f"scaled{j}.spice" for j in range(len(a.netlist))]
            if write:
                d.mkdir(parents=True, exist_ok=True)
                for f, s in zip(a.netlist, nets):
                    scaled(f, s, a.scale)
        return d, nets, runs(d, nets, cells, vdds, part_samples(a.samples, a.parts, p), a.seed, a.samples,
                             a.apart, a.temp)

    # Sample k is `setseed`, `reset`: its draws and sweeps do not depend on the samples run before it in
    # the session, so the parts write the very files one session writes; a part whose deck differs from
    # this run's is refused.
    if a.part is not None:
        try:
            d, nets, todo = part_runs(a.part, write=True)
            d.mkdir(parents=True, exist_ok=True)
            (d / "done").unlink(missing_ok=True)
            ks = part_samples(a.samples, a.parts, a.part)
            redone = run_part(nets, todo, ks, vdds, a.temp)
            done(d, t0, f"samples {ks[0]}..{ks[-1]}, {len(redone)} sweeps redone", children_cpu())
        except (hb.BenchError, OSError, ValueError, KeyError) as e:
            sys.exit(f"mismatch: part {a.part}: {e}")
        print(f"mismatch: part {a.part} of {a.parts} done")
        return
    try:
        if a.parts == 1:
            rundir.mkdir(parents=True, exist_ok=True)
            _, nets, todo = part_runs(0, write=True)
            run_part(nets, todo, range(a.samples), vdds, a.temp)
            cpu = children_cpu()
        else:
            dirs = []
            for p in range(a.parts):
                d = part_dir(rundir, a.parts, p)
                dirs.append(d)
                if not (d / "done").exists() or any(not (f / "bench.sp").exists() or (f / "bench.sp").read_text() != text
                                                    for f, text, *_ in part_runs(p)[2]):
                    raise hb.BenchError(f"{d}: part {p} of {a.parts} has not run with these settings (--part {p})")
            t0 = min([t0] + marks(dirs, "started"))
            cpu = sum(marks(dirs, "cpu"))
        nets = part_runs(0)[1]
        devs = {c: devices(nets, c) for c in cells}
        counts, widths, ups, draws, redone = tally(rundir, cells, vdds, a.samples, devs, a.parts, a.apart)
        errs = draw_errors(draws)
        rows = []
        for (c, v), cnt in counts.items():
            x = cnt["hysteresis"]
            lo, hi = clopper_pearson(x, a.samples)
            ws = sorted(widths[(c, v)])
            rows.append(dict(cell=c, netlist=a.label, scale=a.scale, vdd_mV=v, samples=a.samples,
                             seed=cell_seed(a.seed, a.samples, a.apart, cells.index(c)),
                             **{s: cnt[s] for s in STATES}, fraction=x / a.samples, ci_lo=lo, ci_hi=hi,
                             median_width_mV=ws[len(ws) // 2] if ws else None,
                             n_vin_up=len(ups[(c, v)]), sd_vin_up_mV=sd(ups[(c, v)]), redone=len(redone[(c, v)])))
        drows = draw_rows(draws, devs)
        beside, cmp = None, None
        if a.beside:
            theirs, tdraws = read_beside(a.beside, rows)
            serrs, cmp = size_errors(groups(drows), groups(tdraws))
            perrs, pcmp = spread_errors(rows, theirs)
            errs += serrs + perrs
            beside = (a.beside, theirs, tdraws)
        if errs:
            raise hb.BenchError("the mismatch does not act as the kit draws it: " + "; ".join(errs))
    except (hb.BenchError, OSError, ValueError, KeyError) as e:
        if a.record:
            import recorded
            recorded.write("mismatch", a.record, "fail", {"errors": 1}, a.netlist, data={"error": str(e)},
                           started=t0)
        sys.exit(f"mismatch: {e}")
    write_csv(a.csv, rows)
    write_csv(draws_csv(a.csv), drows)
    met = aim_met(rows)
    seeds = {c: (cell_seed(a.seed, a.samples, a.apart, i), cell_seed(a.seed, a.samples, a.apart, i) + a.samples - 1)
             for i, c in enumerate(cells)}
    relist = [dict(r, vdd_mV=int(r["vdd_mV"]), sample=int(r["sample"]), seed=int(r["seed"]), steps=int(r["steps"]),
                   against_mV=float(r["against_mV"]), against_after_mV=float(r["against_after_mV"]))
              for v in redone.values() for r in v]
    text = report(a, rows, met, seeds, devs, beside, cmp, relist)
    pathlib.Path(a.report).write_text(text)
    if a.record:
        # the sample ran whole (every sweep and draw read and checked); whether it meets the aim is a result
        import recorded
        data = {"rows": rows, "aim_met": met, "seed": a.seed, "scale": a.scale, "apart": a.apart, "seeds": seeds,
                "ngspice_cpu_s": round(cpu, 1), "sweeps": len(rows) * a.samples, "redone": relist,
                "draws": {c: {"instances": [list(d) for d in devs[c]],
                              "distinct": len({tuple(r) for r in draws[c][1]}),
                              "sd_mV": [r["sd_mV"] for r in drows if r["cell"] == c]} for c in cells}}
        ins = list(a.netlist)
        if beside:
            ins += [a.beside, draws_csv(a.beside)]
            data["beside"] = {"rows": [{k: beside[1][(r["cell"], r["vdd_mV"])][k] for k in
                                        ("cell", "vdd_mV", "hysteresis", "fraction", "ci_lo", "ci_hi", "n_vin_up",
                                         "sd_vin_up_mV")} for r in rows],
                              "sizes": [[list(k), o[1], t[1], r] for k, o, t, r in cmp],
                              "spreads": [list(x) for x in pcmp]}
        recorded.write("mismatch", a.record, "pass", {"samples": a.samples, "rows": len(rows), "redone": len(relist)}, ins,
                       [a.csv, draws_csv(a.csv), a.report], data, started=t0)
    print(text, end="")


if __name__ == "__main__":
    main()

"""Mismatch sample: the fraction of TI-ST samples that show hysteresis, with a 95 % binomial interval.

    python3 mismatch.py --netlist F [--netlist F ...] --label schematic --rundir R --csv OUT.csv --report OUT.md
        [--cells swalt_tist_k5,swalt_tist_k1] [--vdd 50,55,60] [--samples 200] [--seed 1] [--scale 1]
        [--parts N [--part K]] [--record ITEM]

The kit's tt_mm section draws a local Vth offset per device (AGAUSS / sqrt(l*w*mult)). Sample k is
`setseed <seed+k>` then `reset` (TOOL-FACTS: reproducible, where `set rndseed` was not); every cell
and VDD of the sample is then swept with the hysteresis bench's own DC method (hysteresis.py), in one
ngspice session and one circuit. The bench itself gives each cell a circuit of its own (less CPU);
here that would change the samples: the draws follow the instance order, and K1 alone got other
offsets than K1 after K5 (K5, the first, kept its own). A sample shows hysteresis when its state is `hysteresis`: a window inside the
supply wider than HYST_MIN_MV. Stuck (window wider than the supply), noswitch and amplifier samples
do not.

--parts N splits the samples into N sessions of contiguous seeds, each run alone with --part K (make
runs them side by side), then read and reported by a run without --part.

--scale k multiplies every device by k (m and mult): the same circuit drawn k times larger, which
divides each device's sigma(Vth) by sqrt(k). It answers "what would reach the aim", never the cells.

The request's aim: at least 95 % of swalt_tist_k5 samples with hysteresis at 60 mV or less.
"""
import argparse
import csv
import math
import pathlib
import re
import sys
import time

# The kit's model entries (models step) and the record writer belong to characterisation/
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "characterisation"))

import hysteresis as hb

AIM_CELL, AIM_VDD_MV, AIM_FRACTION = "swalt_tist_k5", 60, 0.95
CONFIDENCE = 0.95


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


def deck(netlists, cells, vdds, samples, seed, temp_c):
    """samples: a count (samples 0..n-1) or the sample numbers of a part; sample k is seed + k."""
    ks = range(samples) if isinstance(samples, int) else samples
    lines = hb.circuit(netlists, cells, "tt_mm", temp_c) + [".control", "set wr_singlescale"]
    for k in ks:
        lines += [f"setseed {seed + k}", "reset"]
        for v in vdds:
            lines += hb.sweeps(cells, v, tag=f"_s{k}")
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def part_dir(rundir, parts, k):
    """Folder of part k of a run split by samples (one folder when the run is whole)."""
    return pathlib.Path(rundir) if parts == 1 else pathlib.Path(rundir) / f"part{k}"


def done(d, started, what):
    """A part's end mark: what it ran, and when it started (the step's record starts with its first part)."""
    (d / "done").write_text(f"started {started:.3f}\n{what}\n")


def started(dirs):
    """When the first of the parts' runs started (None for a whole run)."""
    t = [float(l.split()[1]) for d in dirs if (d / "done").exists()
         for l in (d / "done").read_text().splitlines()[:1] if l.startswith("started ")]
    return min(t) if t else None


def part_samples(samples, parts, p):
    """Sample numbers of part p: contiguous, the parts as equal as they can be."""
    return range(p * samples // parts, (p + 1) * samples // parts)


def tally(rundir, cells, vdds, samples, parts=1):
    """{(cell, vdd): {state: count}} and the per-sample widths (mV) of hysteresis samples."""
    where = {k: part_dir(rundir, parts, p) for p in range(parts) for k in part_samples(samples, parts, p)}
    counts, widths = {}, {}
    for i, c in enumerate(cells):
        for v in vdds:
            cnt = dict(hysteresis=0, amplifier=0, stuck=0, noswitch=0, erratic=0)
            ws = []
            for k in range(samples):
                fwd, rev = hb.read_sweep(where[k] / f"c{i}_{v:g}_s{k}.txt")
                state, w = hb.classify(*hb.measure(fwd, v, rev))
                cnt[state] += 1
                if state == "hysteresis":
                    ws.append(w)
            counts[(c, v)], widths[(c, v)] = cnt, ws
    return counts, widths


def aim_met(rows):
    """The request's aim on the tallied rows: some VDD <= AIM_VDD_MV where the fraction of AIM_CELL
    samples with hysteresis reaches AIM_FRACTION."""
    return any(r["cell"] == AIM_CELL and r["vdd_mV"] <= AIM_VDD_MV and r["fraction"] >= AIM_FRACTION
               for r in rows)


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
    if a.samples < 1 or a.scale < 1:
        sys.exit("mismatch: --samples and --scale must be at least 1")
    if not 1 <= a.parts <= a.samples or (a.part is not None and not 0 <= a.part < a.parts):
        sys.exit(f"mismatch: --parts {a.parts} --part {a.part}: need 1 <= parts <= samples, 0 <= part < parts")
    rundir = pathlib.Path(a.rundir)

    def part_deck(p, write=False):
        d = part_dir(rundir, a.parts, p)
        nets = a.netlist
        if a.scale != 1:
            nets = [d / f"scaled{j}.spice" for j in range(len(a.netlist))]
            if write:
                d.mkdir(parents=True, exist_ok=True)
                for f, s in zip(a.netlist, nets):
                    scaled(f, s, a.scale)
        return d, deck(nets, cells, vdds, part_samples(a.samples, a.parts, p), a.seed, a.temp)

    # Sample k is `setseed seed+k`, `reset`: its draws and sweeps do not depend on the samples run
    # before it in the session, so the parts write the very files one session writes (byte for byte,
    # checked on the schematic run); a part whose deck differs from this run's is refused.
    if a.part is not None:
        try:
            d, text = part_deck(a.part, write=True)
            d.mkdir(parents=True, exist_ok=True)
            (d / "done").unlink(missing_ok=True)
            hb.run(d, text)
            ks = part_samples(a.samples, a.parts, a.part)
            for k in ks:
                for i in range(len(cells)):
                    for v in vdds:
                        hb.read_sweep(d / f"c{i}_{v:g}_s{k}.txt")
            done(d, t0, f"seeds {a.seed + ks[0]}..{a.seed + ks[-1]}")
        except (hb.BenchError, OSError, ValueError) as e:
            sys.exit(f"mismatch: part {a.part}: {e}")
        print(f"mismatch: part {a.part} of {a.parts} done")
        return
    try:
        if a.parts == 1:
            rundir.mkdir(parents=True, exist_ok=True)
            hb.run(*part_deck(0, write=True))
        else:
            for p in range(a.parts):
                d, text = part_deck(p)
                if not (d / "done").exists() or not (d / "bench.sp").exists() or (d / "bench.sp").read_text() != text:
                    raise hb.BenchError(f"{d}: part {p} of {a.parts} has not run with these settings (--part {p})")
            t0 = min(t0, started([part_dir(rundir, a.parts, p) for p in range(a.parts)]) or t0)
        counts, widths = tally(rundir, cells, vdds, a.samples, a.parts)
    except (hb.BenchError, OSError, ValueError) as e:
        if a.record:
            import recorded
            recorded.write("mismatch", a.record, "fail", {"errors": 1}, a.netlist, data={"error": str(e)},
                           started=t0)
        sys.exit(f"mismatch: {e}")
    rows = []
    for (c, v), cnt in counts.items():
        x = cnt["hysteresis"]
        lo, hi = clopper_pearson(x, a.samples)
        ws = sorted(widths[(c, v)])
        rows.append(dict(cell=c, netlist=a.label, scale=a.scale, vdd_mV=v, samples=a.samples, seed=a.seed,
                         hysteresis=x, amplifier=cnt["amplifier"], stuck=cnt["stuck"], noswitch=cnt["noswitch"], erratic=cnt["erratic"],
                         fraction=x / a.samples, ci_lo=lo, ci_hi=hi,
                         median_width_mV=ws[len(ws) // 2] if ws else None))
    cols = list(rows[0])
    pathlib.Path(a.csv).parent.mkdir(parents=True, exist_ok=True)
    with open(a.csv, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=cols, lineterminator="\n")
        w.writeheader()
        for r in rows:
            w.writerow({k: (f"{v:.4f}" if isinstance(v, float) else ("" if v is None else v)) for k, v in r.items()})
    met = aim_met(rows)
    lines = [f"# Mismatch: {a.label} netlist, tt_mm at {a.temp:g} C, {a.samples} samples (seeds {a.seed}.."
             f"{a.seed + a.samples - 1}), devices x{a.scale}", "",
             "| cell | VDD (mV) | hysteresis | amplifier | stuck | noswitch | erratic | fraction | 95 % interval | median width (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        mw = "" if r["median_width_mV"] is None else f"{r['median_width_mV']:.1f}"
        lines.append(f"| {r['cell']} | {r['vdd_mV']} | {r['hysteresis']} | {r['amplifier']} | {r['stuck']} | "
                     f"{r['noswitch']} | {r['erratic']} | {r['fraction']:.3f} | {r['ci_lo']:.3f}..{r['ci_hi']:.3f} | {mw} |")
    lines += ["", f"Aim (at least {AIM_FRACTION:.0%} of {AIM_CELL} samples with hysteresis at {AIM_VDD_MV} mV "
              f"or less): {'met' if met else 'not met'}."]
    pathlib.Path(a.report).write_text("\n".join(lines) + "\n")
    if a.record:
        # the sample ran whole (every sweep read and checked); whether it meets the aim is a result
        import recorded
        recorded.write("mismatch", a.record, "pass", {"samples": a.samples, "rows": len(rows)}, a.netlist,
                       [a.csv, a.report], {"rows": rows, "aim_met": met, "seed": a.seed, "scale": a.scale},
                       started=t0)
    print("\n".join(lines))


if __name__ == "__main__":
    main()

"""The oscillators' acceptance bench (use case 2 of the request): swalt_relosc and swalt_ring on their extracted netlists.

    osc.py run --cell swalt_relosc --corner tt --netlist build/signoff/swalt_relosc.pex.spice
               --stated oscillators/stated.toml --out build/oscillators [--record swalt_relosc_tt]
    osc.py cap --netlist build/signoff/swalt_relosc.pex.spice --out build/oscillators [--record swalt_relosc_cap]

One ngspice process (pipe mode, one thread) a cell and corner loads the cell once and walks the VDD grid of
stated.toml from 1.8 V down: at each VDD an operating point with EN low (the standby current, and the unit
devices' drive current that scales the next point's period estimate), then a transient from that point in
which EN rises, the start-up (the first two crossings of VDD/2 of Y) is skipped and at least 5 full periods
are wanted. The transient's length comes from an estimate of the period (the last measured period scaled by
VDD and by the drive current); with fewer than 5 periods, or a time step too coarse for the period found, it
runs again, longer or finer, at most MAX_EXT times: limits by count, never by seconds.

At each point: the frequency over the whole periods found (crossings of VDD/2 of Y, both edges: periods are
counted from the first crossing kept to the last crossing of the same edge), the swing of Y over those periods
(max - min, and as a fraction of VDD) and the mean supply current over them (Y's load, one unit inverter, is on
a supply of its own, so only the cell's current is counted).

The verdict of an item (judge()): every grid point at or above the stated lowest VDD of that cell and corner
must oscillate (>= 5 periods), with a swing of at least the stated bound, and a frequency within the stated
band: a factor `freq_factor` (stated.toml: 1.25) either side of the stated frequency at that cell, corner and
VDD. Why that band: removing the relaxation oscillator's capacitor raised its frequency only 1.36 to 1.58 times
on the extracted netlist at tt (1.66 to 2.0 on the schematic): the capacitor is about 60 % of node A's load at
1.8 V and 55 % at 60 mV, the rest being gates, drains and wiring; so a factor 2 would miss it. The bench repeats
exactly (same netlist, same numbers), so 1.25 only has to absorb a re-extraction's drift. A grid
point below the stated lowest VDD is measured and reported, not judged. A missing netlist, a crashed or
erroring ngspice run, or output that cannot be parsed fails the item: there is no partial pass.
"""
import argparse
import json
import math
import pathlib
import re
import resource
import subprocess
import sys
import time
import tomllib

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "characterisation"))
sys.path.insert(0, str(ROOT / "record"))
sys.path.insert(0, str(ROOT / "science"))
import hysteresis  # noqa: E402
import models  # noqa: E402

STEP = "osc"
CELLS = ("swalt_relosc", "swalt_ring")
CORNERS = ("tt", "ss", "ff")
PINS = ("EN", "VGND", "VNB", "VPB", "VPWR", "Y")
TEMP_C = 25.0
PERIODS = 5          # full periods wanted at each point
SKIP = 2             # crossings of VDD/2 after EN rose that belong to the start-up
MAX_EXT = 4          # runs after the first, at one point
STEPS_PER_PERIOD = 100
FIRST_PERIOD_S = 1e-9   # the first estimate, at the top of the grid
# Solver settings: the characterisation's (the shared tool facts) with gmin 1e-18 S: at 60 mV the cells draw tens of fA,
# and gmin x VDD across each junction must stay far below that. abstol 1e-15 A above 0.3 V (uA-mA
# switching currents: 1e-17 stopped transients at the first EN edge, "timestep too small"), 1e-17 A below.
# reltol 1e-3, not the characterisation's 1e-4: on the extracted ring at tt it moved no frequency by more than
# 0.23 % and no swing by more than 0.007 of VDD (against a band of x/÷ 1.25 and a bound of 0.5), for 2.8 times
# less CPU (19 s instead of 54 s a grid); the time step is set by it, not by the step limit of the transient.
OPTIONS = "gmin=1e-18 abstol=1e-17 reltol=1e-3 vntol=1e-7 chgtol=1e-20 itl1=1000 itl2=1000 method=gear"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\n"
ERROR_RE = re.compile(r"singular matrix|\berror\b|failed|aborted|too small|no such vector", re.I)
STEPPING_RE = re.compile(r"\s*warning: .*stepping failed", re.I)
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# Drive-current probes (the unit devices of swalt_inv_1, ad/as/pd/ps as characterisation/bench.py gives them),
# each on its own source: their current, not the cell's, scales the next point's period estimate.
PROBES = ["Vdn dn 0 1.8", "XPN dn dn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.25 as=0.25 pd=2.5 ps=2.5",
          "Vdp dp 0 -1.8", "XPP dp dp 0 0 sky130_fd_pr__pfet_01v8 w=1.2 l=0.22 ad=0.3 as=0.3 pd=2.9 ps=2.9"]
LOAD = ["Vdl vl 0 1.8", "XLN yl y 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.22 ad=0.25 as=0.25 pd=2.5 ps=2.5",
        "XLP yl y vl vl sky130_fd_pr__pfet_01v8 w=1.2 l=0.22 ad=0.3 as=0.3 pd=2.9 ps=2.9"]


# The bench could not measure: the item fails (the pipe session's own error, so one except catches both).
BenchError = hysteresis.BenchError


# ---------------------------------------------------------------- stated figures
def stated(path):
    """stated.toml: {"grid_v": [...], "freq_factor": f, "cells": {cell: {"swing_bound": b,
    corner: {"lowest_vdd_v": v, "freq_hz": {"1.8": f, ...}}}}}, checked whole."""
    try:
        d = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise BenchError(f"stated figures {path}: {e}") from None
    grid = d.get("grid_v")
    if not isinstance(grid, list) or not grid or any(not isinstance(v, (int, float)) or v <= 0 for v in grid) \
            or grid != sorted(grid, reverse=True):
        raise BenchError(f"{path}: grid_v must be VDDs from the top down")
    f = d.get("freq_factor")
    if not isinstance(f, (int, float)) or not f > 1:
        raise BenchError(f"{path}: freq_factor must be a number > 1")
    cells = {}
    for c in CELLS:
        s = d.get(c)
        if not isinstance(s, dict):
            continue
        b = s.get("swing_bound")
        if not isinstance(b, (int, float)) or not 0 < b <= 1:
            raise BenchError(f"{path}: {c}.swing_bound must be a fraction of VDD in (0, 1]")
        cells[c] = {"swing_bound": float(b)}
        for k in CORNERS:
            e = s.get(k)
            if not isinstance(e, dict):
                continue
            lo = e.get("lowest_vdd_v")
            if not isinstance(lo, (int, float)) or not any(abs(lo - v) < 1e-9 for v in grid):
                raise BenchError(f"{path}: {c}.{k}.lowest_vdd_v must be a grid point")
            fr = e.get("freq_hz", {})
            if not isinstance(fr, dict) or any(not isinstance(x, (int, float)) or x <= 0 for x in fr.values()):
                raise BenchError(f"{path}: {c}.{k}.freq_hz must map VDD strings to positive frequencies")
            cells[c][k] = {"lowest_vdd_v": float(lo), "freq_hz": {vkey(float(v)): float(x) for v, x in fr.items()}}
    return {"grid_v": [float(v) for v in grid], "freq_factor": float(f), "cells": cells}


def vkey(v):
    """A VDD as the key of a table: '1.8', '0.065'."""
    return f"{float(v):.6g}"


# ---------------------------------------------------------------- netlist and deck
def subckt_ports(netlist, cell):
    p = pathlib.Path(netlist)
    if not p.is_file():
        raise BenchError(f"no netlist {p}")
    text = re.sub(r"\n\+", " ", p.read_text(errors="replace"))
    for line in text.splitlines():
        t = line.split()
        if len(t) > 2 and t[0].lower() == ".subckt" and t[1] == cell:
            ports = [x for x in t[2:] if "=" not in x]
            if sorted(ports) != sorted(PINS):
                raise BenchError(f"{p}: {cell} ports {ports}, expected {sorted(PINS)}")
            if not re.search(r"^\s*\.ends\b", text[text.index(line):], re.I | re.M):
                raise BenchError(f"{p}: .subckt {cell} has no .ends")
            return ports
    raise BenchError(f"{p}: no .subckt {cell}")


def deck(netlist, cell, corner):
    """The bench circuit: the cell on VDD (Vdd), EN from a PWL source rewritten at each point, Y loaded by a unit
    inverter on its own supply, and the drive-current probes."""
    node = {"EN": "en", "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr", "Y": "y"}
    ports = subckt_ports(netlist, cell)
    try:
        lib = models.line(corner)
    except models.ModelError as e:
        raise BenchError(str(e)) from None
    return "\n".join([f"* SWALT oscillator bench: {cell} at {corner}, {TEMP_C:g} C", lib, f".temp {TEMP_C:g}",
                      f".option {OPTIONS}", f'.include "{pathlib.Path(netlist).resolve()}"',
                      "Vdd vpwr 0 1.8", "Ven en 0 PWL(0 0 1 0 2 1.8)",
                      f"X1 {' '.join(node[p] for p in ports)} {cell}"] + LOAD + PROBES + [".end", ""])


class Session(hysteresis.Session):
    """The hysteresis bench's ngspice pipe session (science/hysteresis.py: one process, each do() sends its
    commands and an echo of a mark and reads up to it, no time limit), with this stage's error rule on top:
    a vector the commands name that ngspice does not have fails the item too."""

    def do(self, cmds):
        text = super().do(cmds)
        check_output(self.rundir, text)
        return text


def check_output(where, text):
    """A failed gmin or source stepping is a warning (ngspice goes on to its next method, and a point it
    does not find fails later); any other error line fails the item, naming it."""
    bad = [l for l in text.splitlines() if ERROR_RE.search(l) and not STEPPING_RE.match(l)]
    if bad:
        raise BenchError(f"{where}: {bad[0].strip()}")


def printed(text, names):
    """{name: value} of ngspice `print` lines (`i(vdd) = -1.2e-13`); every name must be there, once."""
    got = {}
    for m in re.finditer(rf"^\s*([\w().#]+)\s*=\s*({_NUM})\s*$", text, re.M):
        got.setdefault(m.group(1).lower(), []).append(float(m.group(2)))
    out = {}
    for n in names:
        v = got.get(n.lower(), [])
        if len(v) != 1 or not math.isfinite(v[0]):
            raise BenchError(f"ngspice printed {len(v)} value(s) of {n}, expected one number")
        out[n] = v[0]
    return out


# ---------------------------------------------------------------- reading and measuring
def read_wave(path, tstop=None):
    """Rows (t, y, i_vdd) of a wrdata file with one scale. Every line must be three numbers, times rising
    from 0, ending at the transient's stop time: a cut or garbled file is an error, never a shorter wave."""
    p = pathlib.Path(path)
    if not p.is_file():
        raise BenchError(f"no waveform {p}")
    rows = []
    for k, line in enumerate(p.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        t = line.split()
        try:
            r = [float(x) for x in t]
        except ValueError:
            raise BenchError(f"{p}:{k}: not numbers: {line.strip()[:60]!r}") from None
        if len(r) != 3 or not all(math.isfinite(x) for x in r):
            raise BenchError(f"{p}:{k}: expected time, v(y), i(vdd): {line.strip()[:60]!r}")
        if rows and not r[0] > rows[-1][0]:
            raise BenchError(f"{p}:{k}: time does not rise ({r[0]:g} after {rows[-1][0]:g})")
        rows.append(r)
    if len(rows) < 3 or rows[0][0] != 0:
        raise BenchError(f"{p}: {len(rows)} rows; a transient from time 0 expected")
    if tstop is not None and abs(rows[-1][0] - tstop) > 1e-5 * tstop:
        raise BenchError(f"{p}: ends at {rows[-1][0]:g} s, the transient's stop time is {tstop:g} s")
    return rows


def crossings(rows, level):
    """(time, +1 rising / -1 falling) where y crosses `level`, linearly interpolated."""
    out = []
    for a, b in zip(rows, rows[1:]):
        da, db = a[1] - level, b[1] - level
        if (da < 0 <= db) or (da >= 0 > db):
            out.append((a[0] + (b[0] - a[0]) * (-da) / (db - da), 1 if db > da else -1))
    return out


def measure(rows, vdd, t_on, need=PERIODS, skip=SKIP):
    """What one transient shows after t_on (EN up): {"crossings", "periods"} and, with at least `need`
    periods, "freq_hz", "swing_v", "swing_frac", "idd_a" over the whole periods found."""
    cr = [c for c in crossings(rows, vdd / 2) if c[0] > t_on][skip:]
    n = (len(cr) - 1) // 2 if cr else 0
    res = {"crossings": len(cr), "periods": n}
    if n < need or n < 1:
        return res
    t0, t1 = cr[0][0], cr[2 * n][0]
    if not t1 > t0:
        raise BenchError(f"crossings without time between them ({t0:g} s)")
    res["freq_hz"] = n / (t1 - t0)
    ys = [r[1] for r in rows if t0 <= r[0] <= t1]
    res["swing_v"] = max(ys) - min(ys)
    res["swing_frac"] = res["swing_v"] / vdd
    res["idd_a"] = -mean_between(rows, t0, t1)
    return res


def mean_between(rows, t0, t1):
    """Mean of the third column between t0 and t1 (trapezoids, the ends interpolated)."""
    q = 0.0
    for a, b in zip(rows, rows[1:]):
        lo, hi = max(a[0], t0), min(b[0], t1)
        if hi <= lo:
            continue
        at = lambda x: a[2] + (b[2] - a[2]) * (x - a[0]) / (b[0] - a[0])  # noqa: E731
        q += (at(lo) + at(hi)) / 2 * (hi - lo)
    return q / (t1 - t0)


# ---------------------------------------------------------------- one point, one grid
def operating_point(s, vdd):
    """EN low at `vdd`: (standby supply current, the unit devices' drive current)."""
    out = s.do([f"alter vdd = {vdd:.6g}", f"alter vdl = {vdd:.6g}", f"alter vdn = {vdd:.6g}",
                f"alter vdp = {-vdd:.6g}", "destroy all", "op", "print i(vdd)", "print i(vdn)", "print i(vdp)"])
    v = printed(out, ["i(vdd)", "i(vdn)", "i(vdp)"])
    return -v["i(vdd)"], math.sqrt(abs(v["i(vdn)"] * v["i(vdp)"]))


def run_point(s, vdd, t_est, name, standby, drive, need=PERIODS, max_ext=MAX_EXT, en_high=False):
    """One grid point (its operating point already found: `standby`, `drive`): transients until `need`
    periods at a fine enough step, or max_ext more runs. en_high: EN is high from time 0 (no EN edge), so
    the transient starts from the DC operating point with EN high, and periods count from time 0; the
    transients' lengths are the ones the bench gives an EN edge."""
    ext, span = 0, (need + SKIP + 2) * t_est
    while True:
        t_en, t_rise = 0.5 * t_est, t_est / 20
        # as the deck writes them (6 digits), so the wave's end is compared with what ngspice was told
        t_en, t_rise = float(f"{t_en:.6g}"), float(f"{t_rise:.6g}")
        tstop, tmax = float(f"{t_en + t_rise + span:.6g}"), float(f"{t_est / STEPS_PER_PERIOD:.6g}")
        f = f"{name}.txt"
        (s.rundir / f).unlink(missing_ok=True)
        s.do([f"option abstol={1e-15 if vdd >= 0.3 else 1e-17:g}", "destroy all",
              f"alter @ven[pwl] = [ 0 {vdd if en_high else 0:.6g} {t_en:.6g} {vdd if en_high else 0:.6g} "
              f"{t_en + t_rise:.9g} {vdd:.6g} ]",
              f"tran {tmax:.6g} {tstop:.6g} 0 {tmax:.6g}", f"wrdata {f} v(y) i(vdd)"])
        rows = read_wave(s.rundir / f, tstop)
        m = measure(rows, vdd, 0.0 if en_high else t_en + t_rise, need)
        per = 1 / m["freq_hz"] if "freq_hz" in m else None
        # the step, t_est / STEPS_PER_PERIOD, must be at most a 33rd of the period found
        fine = per is not None and per >= t_est / 3
        if (m["periods"] >= need and fine) or ext >= max_ext:
            break
        ext += 1
        if per is not None:                      # enough periods, but the step was coarse for them
            t_est = per
        elif m["crossings"] >= 3:                # some periods: the period from what was seen
            t_est = (tstop - t_en) / (m["crossings"] / 2 + SKIP / 2)
        else:                                    # none: the period is much longer, or the output is stuck
            t_est *= 4
        span = (need + SKIP + 2) * t_est
    if m["periods"] < need:
        # not oscillating: the enabled supply current is the mean over the transient's second half
        m["idd_a"] = -mean_between(rows, tstop / 2, tstop)
    # steps_per_period: below 33 the extensions ran out before the step was fine enough (reported, not judged)
    m.update(vdd_v=vdd, oscillates=m["periods"] >= need, standby_a=standby, drive_a=drive, extensions=ext,
             tstop_s=tstop, tstep_s=tmax, steps_per_period=(per / tmax) if per else None)
    if en_high:
        # how far Y left its DC value (the wave's first row, time 0) in the last transient, and when it first
        # left it by a tenth of VDD
        y0 = rows[0][1]
        m["y_dc_v"] = y0
        m["y_dev_v"] = max(abs(r[1] - y0) for r in rows)
        m["t_leave_s"] = next((r[0] for r in rows if abs(r[1] - y0) > 0.1 * vdd), None)
    return m


def sweep(netlist, cell, corner, grid, rundir, t_first=FIRST_PERIOD_S):
    """Every grid point in one ngspice session, from the top down; [point dicts]."""
    s = Session(rundir)
    try:
        (s.rundir / "bench.sp").write_text(deck(netlist, cell, corner))
        s.do(["source bench.sp"])
        points, ref = [], None
        for v in grid:
            standby, drive = operating_point(s, v)
            # the period scales as VDD / drive current from the last point that oscillated (or from the
            # first estimate at the top of the grid), so a point after a stuck one is still given its time
            if ref is None:
                ref = {"period": t_first, "vdd_v": v, "drive_a": drive}
            t_est = ref["period"] * (v / ref["vdd_v"]) * (ref["drive_a"] / drive)
            p = run_point(s, v, t_est, f"v{v * 1e3:g}mV", standby, drive)
            points.append(p)
            if p["oscillates"]:
                ref = {"period": 1 / p["freq_hz"], "vdd_v": v, "drive_a": p["drive_a"]}
    finally:
        s.close()
    return points


# ---------------------------------------------------------------- the verdict
def judge(points, lowest, bound, ref, factor, need=PERIODS):
    """Reasons the item fails ([] = pass). points: [{"vdd_v", "oscillates", "periods", "freq_hz",
    "swing_frac"}]; every point at or above `lowest` is judged; ref: {vkey(vdd): stated frequency}."""
    why = []
    judged = [p for p in points if p["vdd_v"] >= lowest - 1e-9]
    if not any(abs(p["vdd_v"] - lowest) < 1e-9 for p in points):
        why.append(f"the stated lowest VDD {lowest * 1e3:g} mV was not measured")
    for p in judged:
        v = f"{p['vdd_v'] * 1e3:g} mV"
        if not p.get("oscillates") or p.get("periods", 0) < need or not p.get("freq_hz"):
            why.append(f"does not oscillate at {v} ({p.get('periods', 0)} periods, {need} wanted)")
            continue
        if not p["swing_frac"] >= bound:
            why.append(f"swing {p['swing_frac']:.3f} of VDD at {v}, below the stated {bound:g}")
        f0 = ref.get(vkey(p["vdd_v"]))
        if f0 is None:
            why.append(f"no stated frequency at {v}")
        elif not (f0 / factor <= p["freq_hz"] <= f0 * factor):
            why.append(f"frequency {p['freq_hz']:.4g} Hz at {v} outside the band {f0 / factor:.4g} .. "
                       f"{f0 * factor:.4g} Hz (stated {f0:.4g} Hz, factor {factor:g})")
    return why


def lowest_measured(points, bound, need=PERIODS):
    """The lowest VDD down to which every point, from the top of the grid, oscillates with at least `bound`
    swing (None if the top point does not); the grid's order is the points' order by VDD, from the top."""
    low = None
    for p in sorted(points, key=lambda p: -p["vdd_v"]):
        if p.get("oscillates") and p.get("periods", 0) >= need and p.get("swing_frac", 0) >= bound:
            low = p["vdd_v"]
        else:
            break
    return low


def currents(points, at=(0.06, 0.1, 1.8)):
    """{vkey: enabled supply current} at the VDDs of `at` (None where that point was not measured)."""
    by = {vkey(p["vdd_v"]): p for p in points}
    return {vkey(v): (by[vkey(v)].get("idd_a") if vkey(v) in by else None) for v in at}


def cpu():
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def sources():
    import record
    return record.loaded_code((HERE, ROOT / "characterisation", ROOT / "science"))


def write_record(item, verdict, counts, inputs, outputs, data, started):
    """The item's record: what it read (that exists), this code and the model files (recorded.py)."""
    import recorded
    ins = [pathlib.Path(x) for x in inputs if pathlib.Path(x).is_file()] + sources()
    return recorded.write(STEP, item, verdict, counts, list(dict.fromkeys(ins)), outputs, data, started)


def cmd_run(a):
    t0, c0 = time.time(), cpu()
    item = a.record or f"{a.cell}_{a.corner}"
    out = pathlib.Path(a.out)
    res = out / f"{item}.json"
    data = {"cell": a.cell, "corner": a.corner, "netlist": str(a.netlist), "temp_c": TEMP_C}
    try:
        st = stated(a.stated)
        cs = st["cells"].get(a.cell, {})
        known = a.corner in cs
        # measured even when nothing is stated yet, so the figures can be read (a fail all the same)
        lowest = cs[a.corner]["lowest_vdd_v"] if known else None
        bound = cs.get("swing_bound")
        data.update(lowest_vdd_v=lowest, swing_bound=bound, freq_factor=st["freq_factor"])
        points = sweep(a.netlist, a.cell, a.corner, st["grid_v"], out / "runs" / item)
        if known:
            why = judge(points, lowest, bound, cs[a.corner]["freq_hz"], st["freq_factor"])
        else:
            why = [f"{a.stated}: nothing stated for {a.cell} at {a.corner}"]
        data.update(points=points, current_a=currents(points),
                    standby_a={vkey(v): next((p["standby_a"] for p in points if abs(p["vdd_v"] - v) < 1e-9), None)
                               for v in (0.06, 0.1, 1.8)},
                    lowest_measured_v=lowest_measured(points, bound) if bound else None, reasons=why)
    except (BenchError, OSError, ValueError, KeyError) as e:
        why = [f"could not measure: {e}"]
        data["reasons"] = why
    data["cpu_s"] = round(cpu() - c0, 2)
    out.mkdir(parents=True, exist_ok=True)
    res.write_text(json.dumps(data, indent=1) + "\n")
    verdict = "fail" if why else "pass"
    pts = data.get("points", [])
    if a.record:
        lo = data.get("lowest_vdd_v")
        counts = {"points": len(pts), "judged": sum(lo is not None and p["vdd_v"] >= lo - 1e-9 for p in pts),
                  "oscillating": sum(bool(p["oscillates"]) for p in pts), "reasons": len(why),
                  "extensions": sum(p["extensions"] for p in pts)}
        write_record(item, verdict, counts, [a.netlist, a.stated], [res], data, t0)
    for p in pts:
        print(f"{item} {p['vdd_v'] * 1e3:7.1f} mV  " + (f"{p['freq_hz']:.4g} Hz  swing {p['swing_frac']:.3f}  "
              f"{p['idd_a']:.3g} A" if p["oscillates"] else f"no oscillation ({p['periods']} periods)"))
    for w in why:
        print(f"{item}: FAIL: {w}", file=sys.stderr)
    print(f"{item}: {verdict}, {data['cpu_s']} CPU s")
    return 1 if why else 0


# ---------------------------------------------------------------- EN high from the start: does the cell need EN?
ENSTART_CORNER = "tt"
ENSTART_VDDS = (1.8, 0.1)
# The cell's internal nets whose DC values are recorded (the loop's nodes, as the CDL and the extraction name them)
NETS = {"swalt_relosc": ("A", "Z", "X", "B"), "swalt_ring": tuple(f"R{k}" for k in range(7))}


def enstart(netlist, cell, st, rundir, corner=ENSTART_CORNER, vdds=ENSTART_VDDS):
    """At each VDD of `vdds`: the DC operating point with EN high (the cell's nets, Y and the supply current),
    then a transient from it with EN high throughout: does the cell leave that point and oscillate (>= PERIODS
    periods, the first SKIP crossings skipped as the start-up)? The transient's length is the bench's rule with
    the stated frequency of that cell, corner and VDD as the period expected; [point dicts]."""
    ref = st["cells"].get(cell, {}).get(corner, {}).get("freq_hz", {})
    s = Session(rundir)
    try:
        (s.rundir / "bench.sp").write_text(deck(netlist, cell, corner))
        s.do(["source bench.sp"])
        points = []
        for v in vdds:
            f0 = ref.get(vkey(v))
            if not f0:
                raise BenchError(f"no stated frequency of {cell} at {corner}, {v * 1e3:g} mV: the transient's "
                                 "length comes from it")
            nets = ["y"] + [f"x1.{n.lower()}" for n in NETS[cell]]
            out = s.do([f"alter vdd = {v:.6g}", f"alter vdl = {v:.6g}", f"alter vdn = {v:.6g}",
                        f"alter vdp = {-v:.6g}", f"alter @ven[pwl] = [ 0 {v:.6g} 1 {v:.6g} ]", "destroy all", "op"]
                       + [f"print v({n})" for n in nets] + ["print i(vdd)"])
            dc = printed(out, [f"v({n})" for n in nets] + ["i(vdd)"])
            p = run_point(s, v, 1 / f0, f"en_high_v{v * 1e3:g}mV", None, None, en_high=True)
            p.update(starts=p["oscillates"], stated_period_s=1 / f0, dc_idd_a=-dc["i(vdd)"],
                     dc_v={("Y" if n == "y" else n[3:].upper()): dc[f"v({n})"] for n in nets})
            for k in ("standby_a", "drive_a"):
                del p[k]
            points.append(p)
    finally:
        s.close()
    return points


def si(x, unit, prefixes=((1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"))):
    """x with an SI prefix, 4 digits: si(8.09e-9, "s") -> '8.09 ns'."""
    for f, p in prefixes:
        if abs(x) >= f or f == prefixes[-1][0]:
            return f"{x / f:.4g} {p}{unit}"


def en_reason(cell, points):
    """(EN needed to start?, the reason in words with the figures) from the EN-high points of `enstart`."""
    def mvs(x):
        return f"{x * 1e3:.4g} mV"
    stuck = [p for p in points if not p["starts"]]
    words = []
    for p in points:
        nets = ", ".join(f"{n} {mvs(x)}" for n, x in p["dc_v"].items())
        if p["starts"]:
            words.append(f"at {mvs(p['vdd_v'])} it leaves its DC operating point ({nets}) after {si(p['t_leave_s'], 's')} "
                         f"({p['t_leave_s'] / p['stated_period_s']:.3g} periods) and oscillates ({p['periods']} periods "
                         f"at {si(p['freq_hz'], 'Hz')} in {si(p['tstop_s'], 's')})")
        else:
            words.append(f"at {mvs(p['vdd_v'])} it stays at its DC operating point ({nets}): Y moves at most "
                         f"{si(p['y_dev_v'], 'V')} in {si(p['tstop_s'], 's')}, {p['tstop_s'] / p['stated_period_s']:.4g} "
                         f"times the period it runs at once EN rises")
    if stuck:
        return True, (f"{cell} needs an EN edge to start: with EN high from the start (no EN edge), "
                      + "; ".join(words) + ". In simulation the cell does not leave that point without the edge; "
                      "on silicon noise may start it, but the EN edge gives a known start, and EN low a known "
                      "standby state.")
    return False, (f"{cell} starts without an EN edge: with EN high from the start (no EN edge), "
                   + "; ".join(words) + ". That DC point is an unstable equilibrium, which the solver's numerical "
                   "error leaves as noise would on silicon, so EN is not needed to start the cell; EN low holds it in "
                   "a known standby state, the loop stopped and Y at a rail.")


def cmd_enstart(a):
    t0, c0 = time.time(), cpu()
    item = a.record or f"{a.cell}_enstart"
    out = pathlib.Path(a.out)
    res = out / f"{item}.json"
    data = {"cell": a.cell, "corner": ENSTART_CORNER, "netlist": str(a.netlist), "temp_c": TEMP_C}
    try:
        subckt_ports(a.netlist, a.cell)
        points = enstart(a.netlist, a.cell, stated(a.stated), out / "runs" / item)
        needed, reason = en_reason(a.cell, points)
        data.update(points=points, en_needed=needed, reason=reason)
        why = []
    except (BenchError, OSError, ValueError, KeyError) as e:
        why = [f"could not measure: {e}"]
    data["reasons"] = why
    data["cpu_s"] = round(cpu() - c0, 2)
    out.mkdir(parents=True, exist_ok=True)
    res.write_text(json.dumps(data, indent=1) + "\n")
    pts = data.get("points", [])
    if a.record:
        write_record(item, "fail" if why else "pass", {"points": len(pts), "started": sum(p["starts"] for p in pts),
                                                       "reasons": len(why)},
                     [a.netlist, a.stated], [res], data, t0)
    for p in pts:
        print(f"{item} {p['vdd_v'] * 1e3:7.1f} mV EN high from the start: " +
              (f"starts, {p['periods']} periods" if p["starts"] else
               f"stays at Y = {p['dc_v']['Y'] * 1e3:.4g} mV (moves {p['y_dev_v'] * 1e6:.3g} uV in {p['tstop_s']:.4g} s)"))
    if data.get("reason"):
        print(data["reason"])
    for w in why:
        print(f"{item}: FAIL: {w}", file=sys.stderr)
    print(f"{item}: {'fail' if why else 'pass'}, {data['cpu_s']} CPU s")
    return 1 if why else 0


# ---------------------------------------------------------------- the capacitor of swalt_relosc
CAP_VDDS = (1.8, 1.5, 1.2, 1.0, 0.8, 0.6, 0.4, 0.3, 0.2, 0.1, 0.06)
CAP_POINTS = 9        # V(A) from 0 to VDD
CAP_FREQ = 1e6        # AC frequency: the wires' RC (~1e-11 s) is far below 1/(2 pi f)


def base(net):
    return net.split(".")[0]


def relosc_lines(netlist, cell="swalt_relosc"):
    text = re.sub(r"\n\+", " ", pathlib.Path(netlist).read_text(errors="replace")).splitlines()
    for k, line in enumerate(text):
        t = line.split()
        if len(t) > 2 and t[0].lower() == ".subckt" and t[1] == cell:
            for j in range(k + 1, len(text)):
                if text[j].split()[:1] and text[j].split()[0].lower() == ".ends":
                    return text[k:j + 1]
            raise BenchError(f"{netlist}: .subckt {cell} has no .ends")
    raise BenchError(f"{netlist}: no .subckt {cell}")


def cap_devices(lines, node="A"):
    """The capacitor's devices: FETs gated by `node` whose drain and source are both one supply net."""
    out = []
    for line in lines[1:]:
        t = line.split()
        if t and t[0][0] in "Xx" and len(t) >= 6 and "fet" in line:
            d, g, s = base(t[1]), base(t[2]), base(t[3])
            if g == node and d == s and d in ("VGND", "VPWR"):
                w = float(re.search(r"\bw=(" + _NUM + ")", line).group(1))
                l_ = float(re.search(r"\bl=(" + _NUM + ")", line).group(1))
                m = re.search(r"\bm=(\d+)", line)
                out.append({"name": t[0], "kind": "nfet" if "nfet" in line else "pfet", "w": w, "l": l_,
                            "m": int(m.group(1)) if m else 1, "line": line})
    return out


def cap_deck(lines, corner, node="A"):
    """The cell with `node` brought out (a port added), EN low (the loop open), A forced by a source with
    an AC part; C = Im(I) / (2 pi f). And the capacitor's devices alone beside it, their nets joined."""
    head = lines[0].split()
    whole = [f"{head[0]} osc_whole " + " ".join(head[2:]) + f" {node}"]
    whole += lines[1:]
    devs = cap_devices(lines, node)
    if not devs:
        raise BenchError(f"no capacitor devices on node {node}")
    alone = [f".subckt osc_capdev {node} VGND VPWR VNB VPB"]
    for d in devs:
        t = d["line"].split()
        alone.append(" ".join([t[0], base(t[1]), base(t[2]), base(t[3]), base(t[4])] + t[5:]))
    alone.append(".ends")
    ports = [x for x in head[2:] if "=" not in x]
    node_of = {"EN": "0", "VGND": "0", "VNB": "0", "VPB": "vc", "VPWR": "vc", "Y": "yc"}
    if sorted(ports) != sorted(PINS):
        raise BenchError(f"relosc ports {ports}, expected {sorted(PINS)}")
    return "\n".join([f"* SWALT relosc node {node} capacitance, {corner}", models.line(corner), f".temp {TEMP_C:g}",
                      f".option {OPTIONS}"] + whole + alone +
                     ["Vc vc 0 1.8", "Vd vd 0 1.8", "Va a 0 0 ac 1", "Vb b 0 0 ac 1",
                      f"Xw {' '.join(node_of[p] for p in ports)} a osc_whole",
                      "Xc b 0 vd 0 vd osc_capdev", ".end", ""]), devs


def cmd_cap(a):
    t0, c0 = time.time(), cpu()
    item = a.record or "swalt_relosc_cap"
    out = pathlib.Path(a.out)
    res = out / f"{item}.json"
    data = {"cell": "swalt_relosc", "netlist": str(a.netlist), "node": "A", "temp_c": TEMP_C,
            "freq_hz": CAP_FREQ, "points_per_vdd": CAP_POINTS}
    why = []
    try:
        if not pathlib.Path(a.netlist).is_file():
            raise BenchError(f"no netlist {a.netlist}")
        lines = relosc_lines(a.netlist)
        data["corners"] = {}
        for corner in CORNERS:
            text, devs = cap_deck(lines, corner)
            data["devices"] = [{k: d[k] for k in ("name", "kind", "w", "l", "m")} for d in devs]
            rd = out / "runs" / item / corner
            rd.mkdir(parents=True, exist_ok=True)
            cmds = [".control"]
            pts = []
            for v in CAP_VDDS:
                for k in range(CAP_POINTS):
                    va = v * k / (CAP_POINTS - 1)
                    pts.append((v, va))
                    cmds += [f"alter vc = {v:.6g}", f"alter vd = {v:.6g}", f"alter va dc = {va:.6g}",
                             f"alter vb dc = {va:.6g}", f"ac lin 1 {CAP_FREQ:g} {CAP_FREQ:g}",
                             "print imag(i(va)) imag(i(vb))"]
            cmds += ["quit", ".endc"]
            (rd / ".spiceinit").write_text(SPICEINIT)
            (rd / "cap.sp").write_text(text.replace(".end\n", "\n".join(cmds) + "\n.end\n"))
            p = subprocess.run(["ngspice", "-b", "cap.sp"], cwd=rd, capture_output=True, text=True)
            (rd / "ngspice.out").write_text(p.stdout + p.stderr)
            if p.returncode != 0:
                raise BenchError(f"{rd}: ngspice exit {p.returncode}")
            check_output(rd, p.stdout + p.stderr)
            got = re.findall(rf"^\s*imag\(i\(v([ab])\)\)\s*=\s*({_NUM})\s*$", p.stdout, re.M)
            wa = [float(x) for n, x in got if n == "a"]
            wb = [float(x) for n, x in got if n == "b"]
            if len(wa) != len(pts) or len(wb) != len(pts):
                raise BenchError(f"{rd}: {len(wa)}/{len(wb)} capacitances printed, {len(pts)} expected")
            w = 2 * math.pi * CAP_FREQ
            tab = {}
            for (v, va), ia, ib in zip(pts, wa, wb):
                tab.setdefault(vkey(v), []).append([va, -ia / w, -ib / w])
            data["corners"][corner] = {v: summary(rows) for v, rows in tab.items()}
        devs = data["devices"]
        data["gate_area_um2"] = round(sum(d["w"] * d["l"] * d["m"] for d in devs), 6)
        data["gate_area_by_kind_um2"] = {k: round(sum(d["w"] * d["l"] * d["m"] for d in devs if d["kind"] == k), 6)
                                         for k in ("nfet", "pfet")}
    except (BenchError, OSError, ValueError, AttributeError) as e:
        why = [f"could not measure: {e}"]
    data["reasons"] = why
    data["cpu_s"] = round(cpu() - c0, 2)
    out.mkdir(parents=True, exist_ok=True)
    res.write_text(json.dumps(data, indent=1) + "\n")
    if a.record:
        write_record(item, "fail" if why else "pass", {"vdds": len(CAP_VDDS), "devices": len(data.get("devices", []))},
                     [a.netlist], [res], data, t0)
    for w in why:
        print(f"{item}: FAIL: {w}", file=sys.stderr)
    for v, s in data.get("corners", {}).get("tt", {}).items():
        print(f"{item} tt {v} V: node A mean {s['node_mean_f'] * 1e15:.2f} fF, capacitor mean "
              f"{s['cap_mean_f'] * 1e15:.2f} fF")
    return 1 if why else 0


def summary(rows):
    """C(V_A) rows [va, C node, C capacitor] from 0 to VDD: the charge-average over 0..VDD (trapezoids)
    and the values at A = 0, VDD/2 and VDD."""
    def avg(k):
        return sum((a[k] + b[k]) / 2 * (b[0] - a[0]) for a, b in zip(rows, rows[1:])) / (rows[-1][0] - rows[0][0])
    mid = rows[len(rows) // 2]
    return {"node_mean_f": avg(1), "cap_mean_f": avg(2), "node_at_0_f": rows[0][1], "node_at_mid_f": mid[1],
            "node_at_vdd_f": rows[-1][1], "cap_at_0_f": rows[0][2], "cap_at_mid_f": mid[2], "cap_at_vdd_f": rows[-1][2]}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run")
    r.add_argument("--cell", required=True, choices=CELLS)
    r.add_argument("--corner", required=True, choices=CORNERS)
    r.add_argument("--netlist", required=True)
    r.add_argument("--stated", default=str(HERE / "stated.toml"))
    r.add_argument("--out", required=True)
    r.add_argument("--record")
    c = sub.add_parser("cap")
    c.add_argument("--netlist", required=True)
    c.add_argument("--out", required=True)
    c.add_argument("--record")
    e = sub.add_parser("enstart")
    e.add_argument("--cell", required=True, choices=CELLS)
    e.add_argument("--netlist", required=True)
    e.add_argument("--stated", default=str(HERE / "stated.toml"))
    e.add_argument("--out", required=True)
    e.add_argument("--record")
    a = ap.parse_args(argv)
    return {"run": cmd_run, "cap": cmd_cap, "enstart": cmd_enstart}[a.cmd](a)


if __name__ == "__main__":
    sys.exit(main())

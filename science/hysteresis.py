"""Hysteresis bench: the supply from which each cell stops amplifying and shows hysteresis.

    python3 hysteresis.py --netlist F [--netlist F ...] --label schematic --rundir R --out DIR
        [--cells c1,c2,...] [--corner tt] [--temp 27] [--vdd 30:250:5] [--refine 0.25]
        [--slope slope.csv | --n 1.3] [--record ITEM]

One ngspice process, driven from here in pipe mode (`ngspice -p`, commands on its stdin), sweeps every
cell: a coarse VDD grid (--vdd), then, chosen from what the coarse grid showed, VDDs that bisect every
step of the grid where the state changes (the onset, the folds where a threshold reaches a rail) down
to --refine mV. Each cell has a circuit of its own (<run>/<cell>/circuit.sp: its own supply and
input), loaded in turn (`source`) and dropped once swept (`remcirc`, `destroy all`). Every command the
session sent for a cell is written as <run>/<cell>/bench.sp, a deck that run alone (ngspice -b) writes
the very sweep files the session wrote (tested).

Per VDD, one DC sweep of a dummy source s takes the cell through power-up with A = 0 (s 0..0.1: VDD
0 -> VDD), A 0 -> VDD (s 0.1..1.1) and A VDD -> 0 (s 1.1..2.1), in steps of VDD/1000 of input: the
falling half starts from the state the rising half ended in. When a half has no single crossing of
VDD/2, the reverse sweep runs too: power-up with A = VDD, then A down to 0.

States (`classify`), from the crossings of VDD/2 and the outputs (mV):
- hysteresis / amplifier: one crossing each way, width vin_up - vin_dn above / not above HYST_MIN_MV;
- stuck: two distinct states at the same input, each held to the end of its sweep, so the window
  reaches past a rail and the input cannot undo it: at A = 0 (the reverse sweep holds its state from
  A = VDD down to 0, on the other side of VDD/2 from power-up with A = 0) or at A = VDD (the rising
  half holds its state up to A = VDD, on the other side from power-up with A = VDD); both at once is a
  window wider than the supply;
- noswitch: the output never leaves one rail (never further than RAIL_MARGIN x VDD from it) in any
  sweep, forward or reverse;
- amplifier also: one state at every input (neither half nor the reverse sweep crosses VDD/2, the two
  power-ups agree) whose output leaves its rail without reaching VDD/2;
- erratic: anything else, and any sweep that still steps against the cell's sense after RETRIES.

Why this way (each seen here; TOOL-FACTS has the background):
- ngbehavior=hs made DC sweeps of a bistable cell jump branches from a converged point (58 jumps in
  2000 steps); without it, the sweep jumps only at the folds. The .spiceinit here leaves it out.
- One cell a circuit and a sweep: with all cells on one swept source, a fold in one cell failed Newton
  and ngspice restarted the whole circuit with gmin stepping; and every idle cell's devices are still
  evaluated (a circuit a cell: 4.4 times less CPU).
- pivrel=1 in the session: on the RC-extracted netlists, ngspice's default threshold pivoting (pivrel
  1e-3) lost the sub-pA currents of these cells beside the wire conductances (up to 20 S) to roundoff:
  DC sweeps settled on points that are no equilibrium (a transient from such a point drifts to the true
  one; the same cell with its wire resistors merged sweeps clean). On the tt grid of 2 mV it gave 6 such
  sweeps (e.g. K1/5 at 48 mV a step of -0.43 mV, at 198 mV a switch 5 mV early), KLU 9, pivrel=1 3.
  The batch decks of mismatch.py and sizing.py keep OPTIONS: in mismatch's tt_mm decks on the extracted
  K5, pivrel=1 met a singular pivot at X.n7 during gmin stepping (1 of 12 samples), which stops them;
  mismatch.py redoes a sweep that steps back, by this bench's rule (`sweep_vdd`).
- A sweep that steps against the cell's sense (a TI-ST's output X falling while A rises, st6's or the
  inverter's Y rising) by more than AGAINST_MAX_MV is such a point (a monotone circuit's stable branches
  rise with its input; a fold jumps with it): the VDD is swept again with another input step
  (RETRY_STEPS), and stays erratic if every try steps back.
- A sweep can also jump between branches in the cell's own sense away from a fold: on the extracted K5
  at ff, 80.0 mV read hysteresis (a rise switching at 31.6 mV) between stuck at 79.75 and 80.25 mV,
  where the ramp read stuck. Such a jump depends on the input step, a state of the cell does not; so
  a state seen at one VDD alone (`isolated`) is swept at every input step and the state most of the
  sweeps show stands (erratic if none has most).
The method is proved against a slow ramp transient (hystramp.py, its own bench) by the tests.

The onset (`onset`) is the lowest VDD with hysteresis from which every higher VDD is hysteresis or
stuck, with an amplifier below. Predicted onsets (theory.py, eq. 6 with the extracted n, eq. 1) stand
beside the simulated ones and are never a pass mark.
"""
import argparse
import collections
import csv
import fcntl
import pathlib
import re
import resource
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
SENSE = {"X": 1, "Y": -1}      # X: non-inverting output (TI-ST), Y: inverting (st6, inverter)
SUPPLY_PINS = {"VPWR": "p", "VPB": "p", "VGND": "0", "VNB": "0"}
HYST_MIN_MV = 1.0      # a window wider than this is hysteresis; at or below it the cell amplifies
RAIL_MARGIN = 0.10     # the output "leaves a rail" when it gets further than this x VDD from it
AGAINST_MAX_MV = 0.02  # above the solver's noise (<= 0.006 mV seen), below its false points (>= 0.18 mV)
STEPS = 1000           # DC points per input ramp (input step VDD/1000: 0.03..0.25 mV)
RETRY_STEPS = (1020, 1040)   # other input steps for a VDD whose sweep stepped back (STEPS/10 integer)
REFINE_MV = 0.25       # the VDD step the bisection goes down to around every change of state
S_UP, S_TOP, S_END = 0.1, 1.1, 2.1   # dummy-sweep breakpoints: power-up | rise | fall
OPTIONS = "gmin=1e-15 abstol=1e-17 reltol=1e-4 vntol=1e-7 itl1=1000 itl2=1000"
BENCH_OPTIONS = OPTIONS + " pivrel=1"   # this bench's session (module doc); batch decks keep OPTIONS
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\n"
SWEEP_COLS = ["cell", "netlist", "corner", "vdd_mV", "vin_up_mV", "vin_dn_mV", "width_mV", "state"]
ONSET_COLS = ["cell", "netlist", "corner", "onset_mV", "predicted_mV", "n"]
ERROR_RE = re.compile(r"singular matrix|\berror\b|failed|aborted|too small", re.I)
STEPPING_RE = re.compile(r"\s*warning: .*stepping failed", re.I)

# What the sweeps of one VDD show besides the crossings (volts; None where the sweep did not run).
# f_start / f_top: the forward sweep's output at A = 0 after power-up / at A = VDD at the top of the
# rise; r_start / r_end: the reverse sweep's at A = VDD after power-up / at A = 0; r_cross: its
# crossings of VDD/2 (mV); lo / hi: extreme outputs after power-up; against: the largest step
# against the cell's sense (mV, 0 when the sense is not given).
Evidence = collections.namedtuple("Evidence", "vdd_mv f_start f_top r_start r_end r_cross lo hi against")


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


def stuck_ends(up, ev):
    """(at A = 0, at A = VDD): whether the cell holds two distinct states at that end of the input,
    each held to the end of its sweep. Needs the reverse sweep (ev.r_start)."""
    if ev is None or ev.r_start is None:
        return False, False
    mid = ev.vdd_mv * 1e-3 / 2
    low = not ev.r_cross and (ev.r_end > mid) != (ev.f_start > mid)
    high = not up and (ev.r_start > mid) != (ev.f_top > mid)
    return low, high


def on_one_rail(ev):
    """The output never leaves one rail: every output within RAIL_MARGIN x VDD of the same rail."""
    v = ev.vdd_mv * 1e-3
    return ev.hi <= RAIL_MARGIN * v or ev.lo >= v - RAIL_MARGIN * v


def classify(up, dn, ev=None):
    """(state, width) from the VDD/2 crossings of the rising (up) and falling (dn) input halves of the
    forward sweep (mV) and its Evidence (the module doc gives the states)."""
    if ev is not None and steps_back(ev):
        return "erratic", None
    if len(up) == 1 and len(dn) == 1:
        w = up[0] - dn[0]
        return ("hysteresis" if w > HYST_MIN_MV else "amplifier"), w
    if ev is None or ev.r_start is None:
        return "erratic", None      # a half without its crossing, and no reverse sweep to tell why
    low, high = stuck_ends(up, ev)
    if len(up) == 1 and not dn:
        return ("stuck" if low else "erratic"), None
    if not up and not dn:
        mid = ev.vdd_mv * 1e-3 / 2
        if low or high:
            return "stuck", None
        if ev.r_cross or (ev.r_start > mid) != (ev.f_top > mid):
            return "erratic", None
        return ("noswitch" if on_one_rail(ev) else "amplifier"), None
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


def stuck_ranges(rows):
    """[(first, last)] VDD runs of `stuck` in rows [(vdd_mV, state)]."""
    out, cur = [], None
    for v, s in sorted(rows):
        if s == "stuck":
            cur = [v, v] if cur is None else [cur[0], v]
        elif cur is not None:
            out.append(tuple(cur))
            cur = None
    if cur is not None:
        out.append(tuple(cur))
    return out


def bisect_points(rows, res):
    """VDDs halving every step of rows [(vdd_mV, state)] whose ends differ in state and lie more than
    `res` apart, each on the grid of multiples of `res` (so the report's VDDs stay short)."""
    rows, out = sorted(rows), []
    for (a, s), (b, t) in zip(rows, rows[1:]):
        m = round(round((a + b) / 2 / res) * res, 6)
        if s != t and b - a > res * (1 + 1e-9) and a < m < b:
            out.append(m)
    return out


def isolated(rows):
    """VDDs of rows [(vdd_mV, state)] whose state differs from both neighbours while the two agree: a
    state seen at one VDD alone."""
    rows = sorted(rows)
    return [b for (a, s), (b, t), (c, u) in zip(rows, rows[1:], rows[2:]) if s == u != t]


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


def subckt_lines(netlists, cell):
    """The logical lines ('+' continuations joined) of .subckt `cell`."""
    for f in netlists:
        text = re.sub(r"\n\+", " ", pathlib.Path(f).read_text())
        lines, inside = [], False
        for line in text.splitlines():
            t = line.split()
            if t and t[0].lower() == ".subckt" and len(t) >= 2 and t[1] == cell:
                inside = True
            if inside:
                lines.append(line)
                if t and t[0].lower() == ".ends":
                    return lines
    raise BenchError(f"no .subckt {cell} in {', '.join(map(str, netlists))}")


def subckt_ports(netlists, cell):
    return [p for p in subckt_lines(netlists, cell)[0].split()[2:] if "=" not in p]


def no_dc_path(netlists, cell):
    """Nodes of `cell` with no DC path to a port (joined to the rest by capacitors, or by MOS gates,
    only): ngspice stops on a singular matrix there. DC paths: resistors, FET drain-source-bulk, every
    pin of any other instance."""
    lines = subckt_lines(netlists, cell)
    reached = set(subckt_ports(netlists, cell))
    nodes, edges = set(), []
    for line in lines[1:]:
        t = [w for w in line.split() if "=" not in w]
        if not t or t[0][0] in "*.":
            continue
        kind = t[0][0].upper()
        if kind == "X" and "fet" in t[-1].lower():
            d, g, s, b = t[1:5]
            nodes.update((d, g, s, b))
            edges.append((d, s, b))
        elif kind in "XRLV":
            pins = t[1:-1] if kind == "X" else t[1:3]
            nodes.update(pins)
            edges.append(tuple(pins))
        else:
            nodes.update(t[1:3])
    grew = True
    while grew:
        grew = False
        for e in edges:
            if any(n in reached for n in e) and not all(n in reached for n in e):
                reached.update(e)
                grew = True
    return sorted(nodes - reached - {"0"})


def wiring(cell, ports, i, out):
    want = {"A", out, *SUPPLY_PINS}
    if set(ports) != want:
        raise BenchError(f"{cell}: ports {ports}, expected {sorted(want)}")
    node = {"A": f"a{i}", out: f"y{i}", **{p: (f"p{i}" if v == "p" else "0") for p, v in SUPPLY_PINS.items()}}
    return " ".join(node[p] for p in ports)


def circuit(netlists, cells, corner, temp_c, outputs=None, options=OPTIONS):
    """Deck lines up to the control block: every cell on its own supply p<i> and input a<i>, both
    functions of its dummy source s<i> (see the module doc); vt holds the VDD of the step. The bench
    gives each cell a circuit of its own (one cell here); mismatch.py holds several in one. With
    vm = 1 the input is mirrored (VDD - A): power-up with A = VDD, then A falls: the reverse sweep.
    outputs: cell -> output pin for cells outside CELLS (the sizing's variants)."""
    outputs = outputs or {}
    lines = [f"* SWALT hysteresis bench: {', '.join(cells)}", model_line(corner),
             f".temp {temp_c:g}", f".option {options}"]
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


def sweep_cmds(i, vdd_mv, name, reverse=False, steps=STEPS):
    """Control lines of one forward sweep of cell i at vdd_mv into <name>.txt, or (reverse) of the
    reverse sweep into <name>_r.txt. Earlier plots are dropped first: a sweep that fails leaves no
    vector for wrdata to write."""
    # the sweep ends half a step past its last point: ngspice's running sum of 1/steps may land a hair
    # past S_END and drop that point (2142 of 2143 points with 1020 steps)
    end = (S_TOP if reverse else S_END) + 0.5 / steps
    if reverse:
        return ["destroy all", "alter vm 1", f"dc vs{i} 0 {end:.9g} {1.0 / steps:.9g}",
                f"wrdata {name}_r.txt v(a{i}) v(y{i})", "alter vm 0"]
    return ["destroy all", f"alter vt {vdd_mv * 1e-3:.6g}", f"dc vs{i} 0 {end:.9g} {1.0 / steps:.9g}",
            f"wrdata {name}.txt v(a{i}) v(y{i})"]


def sweeps(cells, vdd_mv, tag=""):
    """Control lines of a batch deck (mismatch.py, sizing.py): set VDD, then one sweep per cell, each
    written to c<i>_<vdd><tag>.txt. A cell whose forward sweep misses a crossing (never crossed, or
    crossed on the rise and ended at A = 0 on the other side) gets the reverse sweep too."""
    mid = f"{vdd_mv * 1e-3 / 2:.6g}"
    i_up, i_end = int(round(S_UP * STEPS)), int(round(S_END * STEPS))
    lines = [f"alter vt {vdd_mv * 1e-3:.6g}"]
    for i in range(len(cells)):
        name = f"c{i}_{vdd_mv:g}{tag}"
        y = f"v(y{i})[{i_up},{i_end}]"       # after power-up (which starts every output at 0)
        lines += [f"dc vs{i} 0 {S_END} {1.0 / STEPS:.6g}", f"wrdata {name}.txt v(a{i}) v(y{i})",
                  f"if (vecmax({y}) < {mid}) | (vecmin({y}) > {mid}) | "
                  f"((v(y{i})[{i_up}] - {mid}) * (v(y{i})[{i_end}] - {mid}) < 0)",
                  "alter vm 1", f"dc vs{i} 0 {S_TOP} {1.0 / STEPS:.6g}", f"wrdata {name}_r.txt v(a{i}) v(y{i})",
                  "alter vm 0", "end"]
    return lines


def deck(netlists, cells, corner, temp_c, vdds, outputs=None):
    lines = circuit(netlists, cells, corner, temp_c, outputs) + [".control", "set wr_singlescale"]
    for v in vdds:
        lines += sweeps(cells, v)
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def check_output(where, text):
    """A failed gmin or source stepping is a warning: ngspice goes on to the next homotopy (the
    transient op) and a sweep that still fails is caught by its point count. Anything else that
    says error, singular matrix, failed or aborted stops the bench, naming the line."""
    bad = [l for l in text.splitlines() if ERROR_RE.search(l) and not STEPPING_RE.match(l)]
    if bad:
        raise BenchError(f"{where}: {bad[0].strip()}")


def run(rundir, text, name="bench.sp"):
    """One ngspice process (batch) on the deck `text`, written as rundir/name; its output kept in
    ngspice.out."""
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
    check_output(rundir, out)


def cell_dir(d, cell):
    """Folder of one cell's circuit inside a run folder: its deck and its sweeps (the cell is c0 in them)."""
    return pathlib.Path(d) / cell


def cell_decks(netlists, cells, corner, temp_c, vdds, outputs=None):
    """{cell: deck}: each cell alone in its own circuit, swept over `vdds` (batch; sizing.py)."""
    return {c: deck(netlists, [c], corner, temp_c, vdds, outputs) for c in cells}


# ---------------------------------------------------------------- the session
class Session:
    """One ngspice process in pipe mode: each `do` writes its commands to ngspice's stdin, then an
    echo of a mark, and reads ngspice's output up to that mark (every output line kept in
    <rundir>/ngspice.out). No time limit: ngspice's own limits are counts (itl1, itl2)."""

    def __init__(self, rundir):
        self.rundir = pathlib.Path(rundir)
        self.rundir.mkdir(parents=True, exist_ok=True)
        (self.rundir / ".spiceinit").write_text(SPICEINIT)
        self.log = (self.rundir / "ngspice.out").open("w")
        self.cpu0 = self._children_cpu()
        self.proc = subprocess.Popen(["ngspice", "-p"], cwd=self.rundir, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.marks = 0
        self.do(["set noaskquit", "set wr_singlescale"])

    @staticmethod
    def _children_cpu():
        r = resource.getrusage(resource.RUSAGE_CHILDREN)
        return r.ru_utime + r.ru_stime

    def do(self, cmds):
        self.marks += 1
        mark = f"swalt-mark-{self.marks}"
        try:
            self.proc.stdin.write("\n".join(list(cmds) + [f"echo {mark}"]) + "\n")
            self.proc.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"{self.rundir}: ngspice has ended (see ngspice.out)")
        out = []
        for line in self.proc.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            out.append(line)
        else:
            self.log.flush()
            raise BenchError(f"{self.rundir}: ngspice ended before `{cmds[-1] if cmds else ''}` finished "
                             f"(exit {self.proc.wait()}; see ngspice.out)")
        text = "".join(out)
        check_output(self.rundir, text)
        return text

    def close(self):
        """Quit ngspice; CPU seconds it used (user + system)."""
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.close()
            except BrokenPipeError:
                pass
            for line in self.proc.stdout:
                self.log.write(line)
        rc = self.proc.wait()
        self.log.close()
        if rc != 0:
            raise BenchError(f"{self.rundir}: ngspice exit {rc}")
        return self._children_cpu() - self.cpu0


# ---------------------------------------------------------------- reading and measuring
def read_rows(path, s_end, steps=STEPS):
    rows = []
    for line in path.read_text().splitlines():
        try:
            rows.append([float(x) for x in line.split()])
        except ValueError:
            continue
    n = int(round(s_end * steps)) + 1
    if len(rows) != n or abs(rows[-1][0] - s_end) > 0.5 / steps:
        raise BenchError(f"{path}: {len(rows)} points, expected {n} up to s = {s_end}")
    return rows


def read_sweep(path, steps=STEPS):
    """Rows (s, A, out) of one forward sweep, and of its reverse sweep if it ran (else None); each
    checked whole."""
    rev = path.with_name(path.stem + "_r.txt")
    return read_rows(path, S_END, steps), (read_rows(rev, S_TOP, steps) if rev.exists() else None)


def against(rows, sense):
    """Largest step (V) of the output against the cell's sense along rows (s, A, out) of one half."""
    worst = 0.0
    for p, q in zip(rows, rows[1:]):
        da = q[1] - p[1]
        if da != 0:
            worst = max(worst, -sense * (1 if da > 0 else -1) * (q[2] - p[2]))
    return worst


def measure(rows, vdd_mv, rev=None, sense=None):
    """(vin_up, vin_dn, Evidence): the forward sweep's crossing lists in mV, and what the sweeps show
    besides (reverse sweep: None when it did not run; sense: +1 / -1 to check the steps against it)."""
    mid = vdd_mv * 1e-3 / 2
    rise = [r for r in rows if S_UP - 1e-9 <= r[0] <= S_TOP + 1e-9]
    fall = [r for r in rows if r[0] >= S_TOP - 1e-9]
    up = crossings([r[1] for r in rise], [r[2] for r in rise], mid)
    dn = crossings([r[1] for r in fall], [r[2] for r in fall], mid)
    outs = [r[2] for r in rise + fall]
    r_start = r_end = None
    r_cross = []
    if rev is not None:
        rfall = [r for r in rev if r[0] >= S_UP - 1e-9]
        r_start, r_end = rfall[0][2], rfall[-1][2]
        r_cross = [x * 1e3 for x in crossings([r[1] for r in rfall], [r[2] for r in rfall], mid)]
        outs += [r[2] for r in rfall]
    bad = 0.0
    if sense:
        bad = max(against(h, sense) for h in (rise, fall) + ((rfall,) if rev is not None else ()))
    ev = Evidence(vdd_mv, rise[0][2], rise[-1][2], r_start, r_end, r_cross, min(outs), max(outs), bad * 1e3)
    return [x * 1e3 for x in up], [x * 1e3 for x in dn], ev


def row_of(v, up, dn, ev):
    """(vdd, state, width, vin_up, vin_dn): a stuck cell whose rise never crossed keeps the reverse
    sweep's crossing as vin_dn (its window's lower edge, the upper one past VDD)."""
    state, w = classify(up, dn, ev)
    vin_up = up[0] if len(up) == 1 else None
    vin_dn = dn[0] if len(dn) == 1 and len(up) == 1 else None
    if state == "stuck" and not up and ev is not None and len(ev.r_cross) == 1:
        vin_dn = ev.r_cross[0]
    return (v, state, w, vin_up, vin_dn)


def measure_cell(rundir, i, vdds, tag="", sense=None):
    """[(vdd, state, width, vin_up, vin_dn)] of cell i over the VDD grid, from the run's files."""
    out = []
    for v in vdds:
        fwd, rev = read_sweep(pathlib.Path(rundir) / f"c{i}_{v:g}{tag}.txt")
        out.append(row_of(v, *measure(fwd, v, rev, sense)))
    return out


def needs_reverse(up, dn):
    return not (len(up) == 1 and len(dn) == 1)


def steps_back(ev):
    """The sweeps step against the cell's sense by more than AGAINST_MAX_MV: a point that is no
    equilibrium (module doc)."""
    return ev.against > AGAINST_MAX_MV


def sweep_vdd(ses, d, i, v, name, sense, log, tries=(STEPS,) + RETRY_STEPS):
    """Sweeps of cell i of the circuit loaded in the session at VDD v into d/<name>.txt (and _r.txt
    when a half misses its crossing), with each input step count of `tries` in turn until one does not
    step back (mismatch.py redoes its batch sweeps with RETRY_STEPS). Commands sent go to `log`.
    (vin_up, vin_dn, Evidence, steps) of the last try."""
    for steps in tries:
        for f in (d / f"{name}.txt", d / f"{name}_r.txt"):
            f.unlink(missing_ok=True)
        cmds = sweep_cmds(i, v, name, steps=steps)
        log.extend(cmds)
        ses.do(cmds)
        fwd = read_rows(d / f"{name}.txt", S_END, steps)
        up, dn, _ = measure(fwd, v)
        rev = None
        if needs_reverse(up, dn):
            cmds = sweep_cmds(i, v, name, reverse=True, steps=steps)
            log.extend(cmds)
            ses.do(cmds)
            rev = read_rows(d / f"{name}_r.txt", S_TOP, steps)
        up, dn, ev = measure(fwd, v, rev, sense)
        if not steps_back(ev):
            break
    return up, dn, ev, steps


def sweep_cell(ses, d, cell, vdds, refine, log, checked=None):
    """Coarse grid, then bisection of every change of state down to `refine`, of the cell loaded in
    the session (folder d); then every state seen at one VDD alone swept at each input step. Commands
    sent go to `log`; checked: {vdd: states of those sweeps} filled. {vdd: (row, steps used)}."""
    sense = SENSE[CELLS[cell][0]]
    got = {}
    checked = {} if checked is None else checked

    def one(v, tries=(STEPS,) + RETRY_STEPS):
        up, dn, ev, steps = sweep_vdd(ses, d, 0, v, f"c0_{v:g}", sense, log, tries)
        return row_of(v, up, dn, ev), steps

    for v in vdds:
        got[v] = one(v)
    # each round halves the remaining steps of state change; a count, not a time, bounds it
    for _ in range(64 if refine > 0 else 0):
        new = [v for v in bisect_points([(v, r[0][1]) for v, r in got.items()], refine) if v not in got]
        if not new:
            break
        for v in new:
            got[v] = one(v)
    # A jump between branches away from a fold depends on the input step; a state of the cell does not.
    # So a state seen at one VDD alone is swept at every input step, and the state most sweeps show
    # stands (none: erratic). The sweep that shows it is written last, so the files show it too.
    for v in isolated([(v, r[0][1]) for v, r in got.items()]) if refine > 0 else []:
        tries = [got[v]] + [one(v, (s,)) for s in (STEPS,) + RETRY_STEPS if s != got[v][1]]
        states = [r[0][1] for r in tries]
        win = max(states, key=states.count)
        if states.count(win) * 2 <= len(states):
            got[v] = ((v, "erratic", None, None, None), tries[-1][1])
        else:
            best = next(r for r in tries if r[0][1] == win)
            got[v] = best if best is tries[-1] else one(v, (best[1],))
        checked[v] = states
    return got


def run_session(rundir, netlists, cells, corner, temp_c, vdds, refine=REFINE_MV, checked=None):
    """One ngspice session sweeps every cell (module doc). {cell: [(row, steps)] by VDD}, CPU s;
    checked: {cell: {vdd: states}} of the states seen at one VDD alone, filled."""
    rundir = pathlib.Path(rundir)
    circuits = {}
    for c in cells:
        bad = no_dc_path(netlists, c)
        if bad:
            raise BenchError(f"{c}: node(s) with no DC path, joined only by capacitors or gates: "
                             f"{', '.join(bad)} (ngspice stops on a singular matrix; the netlist must not hold them)")
        circuits[c] = circuit(netlists, [c], corner, temp_c, options=BENCH_OPTIONS)
    for c in cells:
        d = cell_dir(rundir, c)
        d.mkdir(parents=True, exist_ok=True)
        for f in list(d.glob("c*_*.txt")) + [d / "bench.sp"]:
            f.unlink(missing_ok=True)
        (d / "circuit.sp").write_text("\n".join(circuits[c] + [".end"]) + "\n")
    ses = Session(rundir)
    res = {}
    try:
        for c in cells:
            d = cell_dir(rundir, c)
            ses.do([f"cd {c}", "source circuit.sp"])
            log = []
            res[c] = sweep_cell(ses, d, c, vdds, refine, log, None if checked is None else checked.setdefault(c, {}))
            ses.do(["remcirc", "destroy all", "cd .."])
            # the same commands as a deck of its own (a run of it alone writes the same files)
            (d / "bench.sp").write_text("\n".join(circuits[c] + [".control", "set wr_singlescale"] + log
                                                  + [".endc", ".end"]) + "\n")
    finally:
        cpu = ses.close()
    return res, cpu


# ---------------------------------------------------------------- CSVs and report
def merge_csv(path, cols, rows, key):
    """Replace the rows of this run (same netlist and corner) in `path`, keep the others; under a lock,
    as two runs (schematic, extracted) may write at once."""
    with open(f"{path}.lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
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


def mv(x):
    return f"{x:g}"


def width_at(res, v):
    for vv, s, w, *_ in res:
        if vv == v:
            return f"{w:.1f}" if s == "hysteresis" else s
    return "-"


def ranges_text(rs):
    return ", ".join(f"{mv(a)}..{mv(b)}" for a, b in rs) or "-"


def report(a, corner, n, vdds, table, cpu, retried, alone=()):
    """Per cell: onset beside the prediction, widths at 100 and 200 mV, the VDDs where it is stuck;
    and the acceptance verdict of use case 1 on this netlist."""
    lines = [f"# Hysteresis onsets: {a.label} netlist, {corner}", "",
             f"One ngspice session, each cell in a circuit of its own, DC sweeps up and down, VDD "
             f"{mv(vdds[0])}..{mv(vdds[-1])} mV in {mv(vdds[1] - vdds[0]) if len(vdds) > 1 else 0} mV steps, "
             + (f"every change of state bisected to {a.refine:g} mV or finer, " if a.refine > 0 else "")
             + f"input step VDD/{STEPS}; "
             f"hysteresis = window > {HYST_MIN_MV:g} mV inside the supply. Predicted: eq. (6) with n = {n:.3f} "
             f"(mean of the unit NMOS and PMOS, gm/Id), eq. (1) for swalt_st6; reported, never a pass mark.", "",
             "| cell | onset (mV) | predicted (mV) | width at 100 mV | width at 200 mV | stuck (mV) | VDDs |",
             "|---|---|---|---|---|---|---|"]
    for c, (on, pr, res) in table.items():
        lines.append(f"| {c} | {mv(on) if on is not None else 'none'} | {fmt(pr) or '-'} | {width_at(res, 100)} | "
                     f"{width_at(res, 200)} | {ranges_text(stuck_ranges([(v, s) for v, s, *_ in res]))} | "
                     f"{len(res)} |")
    errs = judge({c: v[0] for c, v in table.items()}, {c: [s for _, s, *_ in v[2]] for c, v in table.items()})
    lines += ["", f"Sweeps swept again with another input step (a step against the cell's sense): "
              f"{', '.join(retried) or 'none'}. States seen at one VDD alone, swept at every input step "
              f"(the state most sweeps show stands): {', '.join(alone) or 'none'}.",
              "", "Acceptance (K5 < K1 < K1/5, st6 above K5, no hysteresis on swalt_inv_1): "
              + ("PASS" if not errs else "FAIL: " + "; ".join(errs))]
    return "\n".join(lines) + "\n"


def grid(spec):
    lo, hi, st = (float(x) for x in spec.split(":"))
    n = round((hi - lo) / st)
    if st <= 0 or n < 0 or abs(lo + n * st - hi) > 1e-9:
        raise ValueError(f"--vdd {spec}: want lo:hi:step in mV with hi on the grid")
    return [round(lo + k * st, 6) for k in range(n + 1)]


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--netlist", action="append", required=True)
    ap.add_argument("--label", required=True, help="netlist kind for the CSVs: schematic, extracted, ...")
    ap.add_argument("--cells", default=",".join(CELLS))
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=27.0)
    ap.add_argument("--vdd", default="30:250:5", help="coarse grid lo:hi:step in mV")
    # off unless asked (0): a caller that names a grid (faults.py) gets that grid; make asks for REFINE_MV
    ap.add_argument("--refine", type=float, default=0.0, help="bisect changes of state down to this (mV); 0: none")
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
    vdds = grid(a.vdd)
    corner = f"{a.corner}_{a.temp:03.0f}C".replace("-", "n")
    if a.n is None and a.slope is None:
        sys.exit("hysteresis: one of --slope, --n is needed")
    try:
        n = a.n if a.n is not None else slope_n(a.slope, a.corner, a.temp)
        chk = {}
        got, cpu = run_session(a.rundir, a.netlist, cells, a.corner, a.temp, vdds, a.refine, chk)
        sweep, ons, table, retried = [], [], {}, []
        alone = [f"{c} {mv(v)} mV ({', '.join(s)})" for c in cells for v, s in sorted(chk.get(c, {}).items())]
        for c in cells:
            res = [got[c][v][0] for v in sorted(got[c])]
            retried += [f"{c} {mv(v)} mV ({got[c][v][1]} steps)" for v in sorted(got[c])
                        if got[c][v][1] != STEPS and v not in chk.get(c, {})]
            for v, state, w, up, dn in res:
                sweep.append(dict(cell=c, netlist=a.label, corner=corner, vdd_mV=mv(v), vin_up_mV=fmt(up),
                                  vin_dn_mV=fmt(dn), width_mV=fmt(w), state=state))
            on = onset([(v, s) for v, s, *_ in res])
            pr = predicted(c, n, a.temp)
            table[c] = (on, pr, res)
            ons.append(dict(cell=c, netlist=a.label, corner=corner, onset_mV="" if on is None else mv(on),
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
    rep.write_text(report(a, corner, n, vdds, table, cpu, retried, alone))
    if a.record:
        # The bench ran whole (every sweep read and checked): verdict pass. The acceptance of use case 1
        # is a result of it, kept with the onsets and states for the tests.
        import recorded
        errs = judge({c: v[0] for c, v in table.items()}, {c: [s for _, s, *_ in v[2]] for c, v in table.items()})
        recorded.write("hysteresis", a.record, "pass",
                       {"cells": len(cells), "vdds": sum(len(v[2]) for v in table.values()),
                        "acceptance_errors": len(errs), "retried": len(retried), "alone": len(alone)},
                       a.netlist + ([a.slope] if a.slope else []), [rep],
                       {"label": a.label, "corner": corner, "n": n, "vdd_mV": vdds, "refine_mV": a.refine,
                        "cpu_s": round(cpu, 2), "acceptance": errs, "retried": retried, "alone": alone,
                        "cells": {c: {"onset_mV": on, "predicted_mV": pr,
                                      "stuck_mV": stuck_ranges([(v, s) for v, s, *_ in res]),
                                      "sweep": [[v, s, w, up, dn] for v, s, w, up, dn in res]}
                                  for c, (on, pr, res) in table.items()}},
                       started=t0)
    for o in ons:
        print(f"{o['cell']:16s} {a.label} {corner}: onset {o['onset_mV'] or 'none':>6} mV, "
              f"predicted {o['predicted_mV'] or '-'} mV (n = {n:.3f})")
    print(f"hysteresis: {sum(len(v[2]) for v in table.values())} cell-VDDs, ngspice {cpu:.1f} CPU s")


if __name__ == "__main__":
    main()

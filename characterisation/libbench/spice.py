"""ngspice for the bench: the deck head (models, netlist, corner temperature, options), the DUT line,
one run per folder, the waveforms ngspice writes (wrdata), and runs side by side.

Nothing here measures: ngspice only simulates and writes the raw waveforms; crossings and integrals
are found in Python (wave.py). One folder per job; ngspice single-threaded via .spiceinit. The decks
themselves are in runs.py.
"""
import concurrent.futures
import pathlib
import subprocess

# The kit's models through characterisation/models.py (a section's continuous models, no legacy
# discrete ones): the models, not deck or measurement code, so the bench stays independent.
import models

from .liberty import LibertyError

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
# Tight tolerances (TOOL-FACTS): transients at fA-level abstol stall on mA edges, so 1e-15 A there
# (a static fA current over a 15 ns window is 1e-8 of the smallest edge energy).
TRAN_OPTIONS = "gmin=1e-15 abstol=1e-15 reltol=1e-4 vntol=1e-7 chgtol=1e-20 itl1=1000 itl2=1000 method=gear"
# Leakage operating points: gmin is a conductance across every junction, so it adds gmin * V through
# every off junction. At gmin=1e-18 S the ground-side current of swalt_nand2_1 at A=0, B=0, ff_n40C_1v95
# (13 aA, the smallest state of the nine cells) read 15.6 % high, and the inverter's A=0 there 2 % high,
# against gmin=1e-24 S; at 1e-22 S every operating point of the nine cells was within 3e-5 of its 1e-24 S
# value. In the deck shifted VDD down (runs.leak_run) abstol=1e-26 no longer converges (gmin and source
# stepping fail at that state); 1e-19 A, 1/140 of its current, does. That state is at the edge of what
# double precision resolves: it read 2.43e-17 W at abstol 1e-19 and 2.80e-17 W at 1e-17 (compare.py's
# leakage floor).
OP_OPTIONS = "gmin=1e-22 abstol=1e-19 reltol=1e-4 vntol=1e-7 itl1=1000 itl2=1000"
# Transients of a file whose slews run past 1.5 ns (plan.bench_time_scale > 1: a low-supply corner, whose
# cells drive fA to nA): the operating points' gmin, and abstol=1e-17 A. At 60 mV gmin=1e-15 S held the
# inverter's high output 0.05 mV below its operating point (gmin x 54 mV is twice the unit inverter's 30 fA
# drive); at 1e-22 S it starts there. abstol=1e-15 A would be 3 % of that drive; at 1e-19 A tist_k1o5's
# 0.4 V ss run stopped at its first step ("timestep too small" on the input source's branch).
LOW_TRAN_OPTIONS = TRAN_OPTIONS.replace("gmin=1e-15", "gmin=1e-22").replace("abstol=1e-15", "abstol=1e-17")


class SimError(Exception):
    pass


def subckt_ports(netlist, cell):
    """Ports of `cell` in the netlist's own order (continuation lines joined)."""
    lines = []
    for raw in pathlib.Path(netlist).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for ln in lines:
        f = ln.split()
        if len(f) > 1 and f[0].lower() == ".subckt" and f[1] == cell:
            return [p for p in f[2:] if "=" not in p]
    raise SimError(f"{netlist}: no .subckt {cell}")


def head(title, corner, netlist, options):
    try:
        lib = models.line(corner.process)
    except models.ModelError as e:
        raise SimError(str(e))
    return (f"* {title}\n{lib}\n"
            f".include \"{pathlib.Path(netlist).resolve()}\"\n"
            f".temp {corner.temp:g}\n.option {options}\n")


def dut(cell, ports, nodes):
    missing = [p for p in ports if p not in nodes]
    if missing:
        raise LibertyError(f"{cell}: netlist ports {missing} are not pins of the Liberty cell")
    return f"Xdut {' '.join(nodes[p] for p in ports)} {cell}\n"


def run(rundir, deck, outputs):
    """Run a deck in its own folder; return the paths of the files it was to write."""
    rundir = pathlib.Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    for o in outputs:
        (rundir / o).unlink(missing_ok=True)
    (rundir / ".spiceinit").write_text(SPICEINIT)
    (rundir / "bench.sp").write_text(deck)
    p = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=rundir, capture_output=True, text=True)
    log = p.stdout + p.stderr
    (rundir / "ngspice.log").write_text(log)
    if p.returncode != 0:
        raise SimError(f"{rundir}: ngspice exit status {p.returncode}")
    for ln in log.splitlines():
        low = ln.lower()
        if ("error" in low and "no error" not in low) or "timestep too small" in low or "aborted" in low:
            raise SimError(f"{rundir}: {ln.strip()}")
    paths = [rundir / o for o in outputs]
    for q in paths:
        if not q.exists() or q.stat().st_size == 0:
            raise SimError(f"{rundir}: ngspice wrote no {q.name}")
    return paths


def read_wrdata(path, names):
    """wrdata writes (x, y) pairs per vector; -> {'time': [...], name: [...]} in the order given."""
    cols = {n: [] for n in ["time"] + list(names)}
    with open(path) as f:
        for ln in f:
            v = ln.split()
            if not v:
                continue
            if len(v) != 2 * len(names):
                raise SimError(f"{path}: {len(v)} columns, expected {2 * len(names)}")
            cols["time"].append(float(v[0]))
            for k, n in enumerate(names):
                cols[n].append(float(v[2 * k + 1]))
    if len(cols["time"]) < 10:
        raise SimError(f"{path}: only {len(cols['time'])} time points")
    return cols


def run_many(jobs, workers):
    """jobs: {key: callable()} -> {key: result}; at most `workers` ngspice at a time."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, int(workers))) as ex:
        fut = {k: ex.submit(f) for k, f in jobs.items()}
        return {k: f.result() for k, f in fut.items()}

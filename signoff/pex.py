"""Parasitic extraction of each logic cell: R+C (extresist) and C only, as SPICE subcircuits.

    python3 signoff/signoff.py pex CELL   -> <out>/<cell>.pex.spice (R+C), <out>/<cell>.c.spice (C only)

Each netlist must carry the layout's ports in the layout's order (the .mag's `port N` indices) under the
CDL's pin names (each once, no other), the devices, and R and/or C elements. Whether that order is the
CDL's `.subckt` order is LVS's check (lvs.py), not extraction's: a CDL with two ports swapped fails LVS alone.
Both are written from one `.ext`; the R+C netlist has the coupling that extresist counts twice taken
out (`fix_coupling`); pexcap.py checks, per net, that both carry the same capacitance. `extract` is the
recipe alone, on a cell from its .mag (LOAD_MAG) or from a GDS file (LOAD_GDS: characterisation/kitcmp.py
extracts the GDS sign-off wrote and the kit's cells with it, so both sides of its comparison share it).

Tool facts (Magic 8.3.629, sky130A), seen here:
- `extract do resistance` is full R-C extraction in this Magic (`extract do` lists it as "resistance
  (extresist)", lumped R is a separate "lumped R"): `extract all` then writes the .res.ext itself. A
  separate `extresist` in batch mode prints "Couldn't find def corresponding to box" and does nothing
  until a box is set (`box values 0 0 0 0`). Then, in a new Magic run on the .ext `extract all` wrote, it
  writes the .res.ext `extract all` wrote (inv_1: byte for byte); in the run that extracted, it numbers
  the N.t<k> nodes otherwise (same values).
- Magic writes the .ext's `cap` lines in the order of a table hashed on memory addresses, which moves
  from run to run (with address randomisation off, with the length of the working path), and extresist
  adds them into its nodes in file order: the kit's buf_2 gave a node 51.705 or 51.7049 aF, and its
  netlist `C A VNB` 0.08027 or 0.08026 fF, from run to run in one folder. So the recipe sorts them
  (sort_ext_caps) and runs extresist again in a new Magic run: every netlist then the same in every run
  and folder, and our eight logic cells' byte for byte those the one-run recipe wrote before it (7e3b392).
  The numbers of the resistor networks' sub-nodes (N.t<k>) still follow the folder's path length on the
  oscillators: swalt_relosc extracted under a folder of 62 characters or fewer gave sign-off's names, under
  64 or more `VPWR.t10` for `VPWR.t9`, the same lines otherwise (a session's scratch runs; the control of
  tests/test_oscillators.py's layout fault compares up to these numbers).
- extresist adds each coupling capacitance to both of its nodes (ResOpt_Signal, set on every run; no
  extresist, extract or ext2spice option turns it off) and spreads that sum over the net's resistor
  nodes as capacitors to the substrate node, while ext2spice keeps the net's own substrate capacitance
  and the coupling capacitors too (magic#550): on swalt_inv_1 net A carried 0.868 fF against 0.541 fF
  in the C-only netlist. The caps from a net's nodes to the substrate node exceed its substrate
  capacitance by exactly the sum of its coupling capacitors; nets extresist left lumped (no `.tN`/`.nN`
  node) carry no excess.
- The substrate node's preparation differs with `extract do resistance` (extResPrepSubstrate): the
  `.ext` substrate capacitance of nets over the p-well is 0.3-2.5 % larger than in a default extraction
  (st6's small ZN: 5.3 -> 7.8 aF), coupling capacitors unchanged; a net's total up to 1.14 % (inv_1's
  VGND). So the C-only netlist is written from the same `.ext`: the two netlists then differ only by what
  extresist did.
- ext2spice wrote nand2_1's coupling B to a_155_63# (0.84 aF in the .ext) as `0`, while extresist still
  added the 0.84 aF to B: the fix cannot see it (0.14 % left on B).
"""
import re
import shutil
from decimal import Decimal, ROUND_HALF_EVEN
from pathlib import Path

from tools import SignoffError, cdl_subckt, magic, schematic

# Where the cell comes from: the generator's .mag, or a GDS file (all of it read, the cell then loaded from
# memory: kit cells and the GDS sign-off wrote). Either is followed by the one recipe, EXTRACT_TCL.
LOAD_MAG = """
addpath {cells}
load {cell} -dereference
"""
LOAD_GDS = """
gds read {gds}
load {cell}
"""
EXTRACT_TCL = """
# the .ext, its substrate prepared as extresist's (tool facts above); it stays in this job folder
extract path .
extract do resistance
extract all
"""
# extresist in a new Magic run (in the run that extracted, it numbers the nodes otherwise) on the .ext with its
# capacitors sorted (sort_ext_caps), then both netlists
RESIST_TCL = """
extract path .
# extresist takes the cell under the box; in batch there is none until one is set
box values 0 0 0 0
extresist
ext2spice lvs
# `ext2spice lvs` resets the thresholds: keep every C and R
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -p . -o {rc}
# C only, from the same .ext
ext2spice extresist off
ext2spice -p . -o {c}
"""
# A node extresist made inside net N is named N.t<k> (a device terminal) or N.n<k> (a junction).
SUBNODE = re.compile(r"\.[tn][0-9]+$")
# SPICE value suffixes Magic writes, in fF
SCALE = {"a": Decimal("0.001"), "f": Decimal(1), "p": Decimal(1000), "n": Decimal(1000000)}


def spice_pins(path, cell):
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+((?:[^\n]*\n\+[^\n]*)*[^\n]*)$", Path(path).read_text(),
                  re.M | re.I)
    if not m:
        raise SignoffError(f"{path}: no subckt {cell}")
    return m.group(1).replace("\n+", " ").split()


def mag_ports(path):
    """The ports of a .mag in port-index order: each `port N` line names the label above it. A port without a
    label, an index given twice, or no port at all is an error (the extraction could not be judged)."""
    lines = Path(path).read_text().splitlines()
    idx = {}
    for k, line in enumerate(lines):
        m = re.match(r"^port\s+(\d+)\s", line)
        if not m:
            continue
        lab = re.match(r"^[fr]label\s.*\s(\S+)$", lines[k - 1]) if k else None
        n = int(m.group(1))
        if not lab or n in idx:
            raise SignoffError(f"{path}: port {n} {'has no label' if not lab else 'given twice'} (line {k + 1})")
        idx[n] = lab.group(1)
    if not idx:
        raise SignoffError(f"{path}: no port")
    return [idx[n] for n in sorted(idx)]


def count_elements(path):
    lines = [l for l in Path(path).read_text().splitlines() if l and l[0] in "RrCcXx"]
    return {k: sum(l[0].upper() == k for l in lines) for k in "RCX"}


def canonical_caps(text):
    """The netlist with its capacitors in one order: Magic writes them in hash order, which differs from
    run to run for the same layout (same elements and values), and every step reading the netlist would
    then run again; it also writes a capacitor's two nodes in either order from run to run. Each
    capacitor's nodes sorted, then the capacitors by nodes and value, numbered C0.. in that order, in the
    lines they held."""
    lines = text.split("\n")
    at = [k for k, l in enumerate(lines) if l[:1] in "Cc" and len(l.split()) == 4]
    caps = sorted(sorted(f[1:3]) + f[3:] for f in (lines[k].split() for k in at))
    for i, (k, c) in enumerate(zip(at, caps)):
        lines[k] = f"C{i} {' '.join(c)}"
    return "\n".join(lines)


def sort_ext_caps(text):
    """A .ext with its `cap` lines sorted, in the lines they held: extresist then sums them in one order, not
    in the order of Magic's address hash (tool facts above)."""
    lines = text.split("\n")
    at = [k for k, l in enumerate(lines) if l.startswith("cap ")]
    for k, l in zip(at, sorted(lines[k] for k in at)):
        lines[k] = l
    return "\n".join(lines)


def cap_value(token):
    """A capacitor's value as Magic writes it (`0.30192f`, `0`, `-0`), in fF, exactly. `-0`: extresist gave a
    node of the kit's buf_2 -0.185 aF (.res.ext) and ext2spice wrote it so; a zero it is. Any other
    negative value is refused."""
    m = re.fullmatch(r"(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", token)
    if not m or (m.group(2) and m.group(2).lower() not in SCALE):
        raise SignoffError(f"capacitor value {token!r}: not a number with a suffix of {sorted(SCALE)}")
    v = Decimal(m.group(1))
    if v < 0:
        raise SignoffError(f"capacitor value {token!r}: negative")
    return v * SCALE[m.group(2).lower()] if m.group(2) else v * Decimal(10) ** 15


def cap_token(ff):
    """fF to Magic's style: 0.01 aF steps, no trailing zeros, a zero as `0`."""
    q = ff.quantize(Decimal("0.00001"), rounding=ROUND_HALF_EVEN)
    s = format(q, "f").rstrip("0").rstrip(".")
    return "0" if q == 0 else f"{s}f"


def fix_coupling(text):
    """The R+C netlist without the capacitance extresist counts twice; returns (text, {net: (substrate
    before, coupling, substrate after) in fF}) for every net it changed.

    Read from this netlist alone: the substrate node S is the one net the resistor nodes (N.t<k>, N.n<k>)
    have capacitors to. A net with such nodes got the sum of its coupling capacitors (to nets other than
    itself and S) added to its capacitors to S; that sum is taken off them in proportion to their values.
    Left alone: S (its capacitors are the other nets' substrate capacitance) and nets without resistor
    nodes (extresist left them lumped, as ext2spice wrote them from the .ext). A net whose coupling
    exceeds its capacitance to S is not this double count: SignoffError, never a negative capacitor."""
    lines = text.split("\n")
    caps = []
    for k, l in enumerate(lines):
        f = l.split()
        if l[:1] in "Cc" and len(f) == 4:
            caps.append((k, f[1], f[2], cap_value(f[3])))
    net = lambda n: SUBNODE.sub("", n)  # noqa: E731
    networked = {net(n) for l in lines if l[:1] in "RrCc" and len(l.split()) == 4
                 for n in l.split()[1:3] if net(n) != n}
    targets = set()
    for _, a, b, _ in caps:
        if net(a) == net(b):
            continue
        if net(a) != a and net(b) != b:
            raise SignoffError(f"capacitor {a} {b}: between two resistor nodes; extresist writes those only "
                               "to the substrate node, so its double count cannot be told here")
        if net(a) != a or net(b) != b:
            targets.add(net(b) if net(a) != a else net(a))
    if not targets:
        return text, {}
    if len(targets) > 1:
        raise SignoffError(f"resistor nodes have capacitors to {sorted(targets)}: no one substrate node")
    sub, = targets
    changed = {}
    for n in sorted(networked - {sub}):
        mine = [c for c in caps if n in (net(c[1]), net(c[2])) and net(c[1]) != net(c[2])]
        to_sub = [c for c in mine if sub in (net(c[1]), net(c[2]))]
        coupling = sum((c[3] for c in mine if sub not in (net(c[1]), net(c[2]))), Decimal(0))
        total = sum((c[3] for c in to_sub), Decimal(0))
        if coupling == 0:
            continue
        if coupling > total:
            raise SignoffError(f"net {n}: its coupling capacitors sum to {coupling} fF, more than its {total} fF "
                               f"to the substrate node {sub}: not extresist's double count, left as it is")
        keep = (total - coupling) / total
        for k, a, b, v in to_sub:
            lines[k] = f"{lines[k].split()[0]} {a} {b} {cap_token(v * keep)}"
        changed[n] = (total, coupling, total - coupling)
    return "\n".join(lines), changed


def extract(load_tcl, job, cell, rc_sp, c_sp, fix=True):
    """The recipe on the cell `load_tcl` (LOAD_MAG or LOAD_GDS, formatted) loads, in job folder `job` (emptied
    first; two Magic runs, the .ext's capacitors sorted between them): both netlists written with their
    capacitors in canonical order, the R+C one without extresist's double count (fix=False keeps it as Magic
    wrote it). Returns {netlist path: {net: (substrate before, coupling, after) fF}} (fix_coupling; empty for
    the C-only netlist). A .ext, .res.ext or netlist Magic did not write is a miss (SignoffError)."""
    job = Path(job)
    if job.exists():
        shutil.rmtree(job)
    rc_sp, c_sp = Path(rc_sp).resolve(), Path(c_sp).resolve()
    for f in (rc_sp, c_sp):
        if f.exists():
            f.unlink()
    magic(load_tcl + EXTRACT_TCL, job, "ext")
    ext, res_ext = job / f"{cell}.ext", job / f"{cell}.res.ext"
    if not ext.exists():
        raise SignoffError(f"pex {cell}: Magic wrote no {ext.name}; see {job / 'ext.log'}")
    ext.write_text(sort_ext_caps(ext.read_text()))
    if res_ext.exists():
        res_ext.unlink()  # the R network ext2spice reads must be the second run's
    magic(load_tcl + RESIST_TCL.format(rc=rc_sp, c=c_sp), job, "pex")
    if not res_ext.exists():
        raise SignoffError(f"pex {cell}: extresist wrote no {res_ext.name}; see {job / 'pex.log'}")
    res = {}
    for f in (rc_sp, c_sp):
        if not f.exists():
            raise SignoffError(f"pex {cell}: Magic wrote no {f.name}; see {job / 'pex.log'}")
        text, fixed = canonical_caps(f.read_text()), {}
        if f == rc_sp and fix:
            # sorted before (the fix then sees one order, whatever Magic's) and after (its new values)
            text, fixed = fix_coupling(text)
            text = canonical_caps(text)
            for n, (before, coupling, after) in fixed.items():
                print(f"pex {cell}: {n}: {before} fF to the substrate node, less its coupling {coupling} fF "
                      f"counted twice: {after} fF")
        f.write_text(text)
        res[f] = fixed
    return res


def pex_cell(cells_dir, out, cell, fix=True):
    """Both netlists of `cell` from its .mag; returns (ok, {netlist path: {"pins": [...], "R": n, "C": n, "X": n,
    "ok": bool, "fixed": {net: (substrate before, coupling, after) fF} (fix_coupling; empty for the
    C-only netlist)}}). A netlist Magic did not write is a miss (SignoffError). fix=False keeps Magic's R+C
    netlist as written (the tests show the double count on it)."""
    out = Path(out)
    written = extract(LOAD_MAG.format(cells=Path(cells_dir).resolve(), cell=cell), out / "pex" / cell, cell,
                      out / f"{cell}.pex.spice", out / f"{cell}.c.spice", fix)
    # the layout's ports in its order, under the CDL's names (their order against the CDL is LVS's)
    names, _ = cdl_subckt(schematic(cell), cell)
    want = mag_ports(Path(cells_dir) / f"{cell}.mag")
    res = {}
    for f, need in zip(written, ("RC", "C")):
        pins, n = spice_pins(f, cell), count_elements(f)
        ok = pins == want and sorted(want) == sorted(names) and n["X"] > 0 and all(n[k] > 0 for k in need)
        print(f"pex {cell}: {f.name} pins {' '.join(pins)} devices {n['X']} R {n['R']} C {n['C']} "
              f"{'ok' if ok else 'MISS (pins must be the layout ports ' + ' '.join(want) + ', named as the CDL ' + ' '.join(sorted(names)) + ', R/C present)'}")
        res[f] = {"pins": pins, **n, "ok": ok, "fixed": written[f]}
    return all(r["ok"] for r in res.values()), res

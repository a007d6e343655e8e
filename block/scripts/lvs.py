#!/usr/bin/env python3
"""LVS of a block: Magic extraction of the merged GDS against the flow's netlist.

Layout:    Magic reads the merged GDS (flow routing + our cells' GDS), extracts it hierarchically
           and writes SPICE (ext2spice lvs).
Schematic: the final .odb written by OpenROAD as Verilog with power pins (write_verilog
           -include_pwr_gnd), read by netgen on top of the cells' CDL subckts (cells/*.cdl, written as source).
Pass (judged on netgen's report file): the last "Final result:" line says exactly "Circuits match
uniquely.", no property error is reported for any cell (netgen prints those after the final result,
and still says "match uniquely" for a wrong W), and no cell other than the kit's devices was compared
as a black box (a cell missing from the schematic is a black box on one side and can still "match").
Each CDL (any number of them) is read by its own netgen command. The comparison counts only when
netgen ran it to its final result: a missing input, a failed extraction or write_verilog, a schematic
without its top module or cut before an `endmodule`, a Tcl error, a non-zero exit, a missing report or
final result, an `Error` while reading a netlist, or a cell that no netlist defines (or compared as a
black box) makes the check "could not run", a failure.
Prints KEY=VALUE (LVS=PASS|FAIL (...), the layout's instances per cell master in the top cell and its
FET count, flattened); exit 1 unless the comparison passes. --record STEP ITEM writes the verdict and
the layout's counts as a record (blockrec.py).
--layout SPICE compares an earlier extraction instead of extracting a GDS, and --schematic V a given
Verilog (with power pins) instead of writing one from an .odb: plain inputs, so the tests compare
damaged copies of either side (tests/test_block_lvs.py, tests/test_first5_lvs_sim.py).
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "signoff"))
from lvs import verdict  # noqa: E402  (one netgen verdict for cells, rows and the block)
import blockrec  # noqa: E402


class CouldNotRun(Exception):
    """The comparison cannot be made: never a pass, never a mismatch either."""


def sh(cmd, cwd, log):
    try:
        p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    except OSError as e:   # the tool is not installed
        pathlib.Path(log).write_text(f"{cmd[0]}: {e}\n")
        raise CouldNotRun(f"{cmd[0]} cannot be started ({e})")
    pathlib.Path(log).write_text(p.stdout + p.stderr)
    return p


def extract(gds, a, work):
    tcl = work / "extract.tcl"
    spice = work / f"{a.top}.lay.spice"
    spice.unlink(missing_ok=True)   # an extraction left by an earlier run must not be compared as this one
    tcl.write_text(f"""
gds read {gds}
load {a.top}
select top cell
extract path {work}/ext
extract all
ext2spice lvs
ext2spice -p {work}/ext -o {spice}
puts "SWALT_EXTRACT_DONE"
quit -noprompt
""")
    (work / "ext").mkdir(exist_ok=True)
    p = sh(["magic", "-dnull", "-noconsole", "-rcfile", a.magicrc, str(tcl)], work, work / "extract.log")
    if p.returncode != 0 or "SWALT_EXTRACT_DONE" not in p.stdout or not spice.exists():
        raise CouldNotRun(f"magic extraction failed (rc {p.returncode}); see {work}/extract.log")
    return spice


def write_schematic(odb, a, work):
    v = work / f"{a.top}.pwr.v"
    v.unlink(missing_ok=True)
    tcl = work / "write_pwr_v.tcl"
    tcl.write_text(f"read_db {odb}\nwrite_verilog -include_pwr_gnd {v}\nexit\n")
    p = sh(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], work, work / "write_pwr_v.log")
    if p.returncode != 0 or not v.exists():
        raise CouldNotRun(f"openroad write_verilog failed (rc {p.returncode}); see {work}/write_pwr_v.log")
    return v


def tcl_word(path):
    """A path as one Tcl word (braced, so a folder with spaces stays one argument)."""
    s = str(pathlib.Path(path).resolve())
    if any(c in s for c in "{}\\"):
        raise CouldNotRun(f"path not usable in netgen's Tcl: {s}")
    return "{" + s + "}"


DONE = "SWALT_NETGEN_DONE"   # printed by our Tcl after lvs returns: its absence means the script stopped


def defined_cells(paths):
    """Subcircuit names the CDLs define (SPICE is case-insensitive: netgen folds them)."""
    return {m.lower() for f in paths for m in re.findall(r"^\s*\.subckt\s+(\S+)",
                                                         pathlib.Path(f).read_text(errors="replace"), re.M | re.I)}


def incomplete(rc, log, rep_text, cdl_cells):
    """Why a netgen run cannot be judged (None when it ran to its final result on inputs it read
    whole). A Tcl error stops the script before or inside lvs (netgen still exits 0); an `Error` line
    while reading means a netlist was not read as written (netgen goes on and still prints a final
    result); a call to a cell that no netlist defines makes netgen invent an empty placeholder."""
    tcl_err = re.search(r"^(.*)\n\s+while executing\n", log, re.M)
    if tcl_err:
        return f"Tcl error: {tcl_err.group(1).strip()}"
    if rc != 0:
        return f"netgen exit status {rc}"
    if DONE not in log:
        return "netgen stopped before the end of its script"
    if "SWALT tolerance" not in log:  # --setup must be signoff/netgen_setup.tcl (one-grid-step W/L)
        return "our netgen tolerance was not applied"
    errors = re.findall(r"^Error\b.*$", log, re.M)
    if errors:
        return f"{len(errors)} error(s) reading the netlists, first: {errors[0].strip()}"
    undefined = sorted({c for c in re.findall(r"^Call to undefined subcircuit (\S+)", log, re.M)
                        if not c.startswith("sky130_fd_pr__") and c.lower() not in cdl_cells})
    modules = sorted({c for c in re.findall(r"^Creating placeholder cell definition for module (\S+?)\.?$", log, re.M)
                      if not c.startswith("sky130_fd_pr__")})
    if undefined or modules:
        return f"cells no netlist defines: {','.join(undefined + modules)}"
    if rep_text is None:
        return "no report"
    if not re.search(r"^Final result:", rep_text, re.M) or verdict(rep_text)[1] == "no result":
        return "no final result in the report"
    return None


def netgen(a, work, lay, sch_v):
    """The netgen comparison. Returns (pass, final result, property errors, black boxes); raises
    CouldNotRun unless netgen compared every cell and ran to its final result."""
    tcl = work / "lvs_block.tcl"
    rep = work / "lvs_block.out"
    rep.unlink(missing_ok=True)   # a report left by an earlier run must not be judged as this one
    # every CDL on its own readnet line into the schematic's netlist ($c2): any number of them
    reads = "\n".join(f"readnet spice {tcl_word(c)} $c2" for c in a.cdl[1:])
    tcl.write_text(f"""
set c1 [readnet spice {tcl_word(lay)}]
set c2 [readnet spice {tcl_word(a.cdl[0])}]
{reads}
readnet verilog {tcl_word(sch_v)} $c2
lvs "$c1 {a.top}" "$c2 {a.top}" {tcl_word(a.setup)} {tcl_word(rep)}
puts stdout "{DONE}"
quit
""")
    log = work / "netgen_block.log"
    p = sh(["netgen", "-batch", "source", str(tcl)], work, log)
    rep_text = rep.read_text() if rep.exists() else None
    problem = incomplete(p.returncode, p.stdout + p.stderr, rep_text, defined_cells(a.cdl))
    boxes = []
    if problem is None:
        ok, final, prop, boxes = verdict(rep_text)
        if not boxes:
            return ok, final, prop, boxes
        # a cell one side lacks is not compared at all: neither a match nor a mismatch
        problem = f"compared as black boxes: {','.join(boxes)}"
    e = CouldNotRun(f"{problem}; see {log}")
    e.boxes = boxes
    raise e


def spice_cards(text):
    """The netlist's lines with `+` continuations joined and comments dropped."""
    cards = []
    for line in text.splitlines():
        s = line.strip()
        if s.startswith("+") and cards:
            cards[-1] += " " + s[1:].strip()
        elif s and not s.startswith("*"):
            cards.append(s)
    return cards


def subckts(text):
    """{subckt name: [(instance, master)]} of a SPICE netlist: every X card's master (its last word
    that is not a parameter), FETs included."""
    out, cur = {}, None
    for c in spice_cards(text):
        w = c.split()
        if w[0].lower() == ".subckt":
            cur = out.setdefault(w[1], [])
        elif w[0].lower() == ".ends":
            cur = None
        elif cur is not None and w[0][0] in "Xx":
            master = [t for t in w[1:] if "=" not in t][-1]
            cur.append((w[0], master))
    return out


FET = re.compile(r"^sky130_fd_pr__(special_)?[np]fet_")


def layout_counts(lay, top):
    """(instances per cell master in the top cell, FETs of the top cell with its hierarchy flattened,
    FETs per subcircuit) of the extracted netlist."""
    cells = subckts(pathlib.Path(lay).read_text(errors="replace"))
    if top not in cells:
        raise CouldNotRun(f"no .subckt {top} in the layout netlist {lay}")
    per_master = {}
    for _, m in cells[top]:
        per_master[m] = per_master.get(m, 0) + 1
    memo = {}

    def fets(cell, depth=0):
        if cell not in memo:
            if depth > 64:
                raise CouldNotRun(f"the layout netlist's hierarchy loops at {cell}")
            memo[cell] = sum(1 if FET.match(m) else fets(m, depth + 1) if m in cells else 0
                             for _, m in cells[cell])
        return memo[cell]
    return dict(sorted(per_master.items())), fets(top), {c: fets(c) for c in sorted(cells) if c != top}


def verilog_cut(path, top):
    """Why a schematic Verilog is not whole (None when it is): netgen reads a file cut after its last
    instance, before its `endmodule`, as a whole module and can still match."""
    text = pathlib.Path(path).read_text(errors="replace")
    opened = re.findall(r"^\s*module\s+(\w+)", text, re.M)
    closed = len(re.findall(r"^\s*endmodule\b", text, re.M))
    if top not in opened:
        return f"no module {top} in the schematic {path}"
    if closed != len(opened) or not re.search(r"^\s*endmodule\s*\Z", text, re.M):
        return f"the schematic {path} is cut: {len(opened)} module(s), {closed} endmodule(s), not ending on one"
    return None


def readable(paths):
    """The first input that cannot be read, or None (netgen reads a missing file as an empty one)."""
    for f in paths:
        try:
            pathlib.Path(f).read_bytes()
        except OSError as e:
            return f"input {f} cannot be read ({e.strerror})"
    return None


def main():
    ap = argparse.ArgumentParser()
    lay_in = ap.add_mutually_exclusive_group(required=True)
    lay_in.add_argument("--gds", help="merged GDS, extracted by Magic")
    lay_in.add_argument("--layout", help="layout netlist extracted from the block's GDS already (skips Magic)")
    sch_in = ap.add_mutually_exclusive_group(required=True)
    sch_in.add_argument("--odb", help="the flow's final .odb, written as Verilog with power pins")
    sch_in.add_argument("--schematic", help="Verilog with power pins (skips write_verilog)")
    ap.add_argument("--top", required=True)
    ap.add_argument("--cdl", nargs="+", required=True)
    ap.add_argument("--work", required=True)
    ap.add_argument("--magicrc", required=True)
    ap.add_argument("--setup", required=True)
    blockrec.add_args(ap)
    a = ap.parse_args()
    work = pathlib.Path(a.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for f in ("lvs_block.out", "netgen_block.log"):   # an earlier run's must not pass for this run's
        (work / f).unlink(missing_ok=True)
    given = [f for f in (a.gds, a.layout, a.odb, a.schematic) if f]
    lay = sch = None
    made = []   # the netlists this run wrote (the outputs beside netgen's report and log)
    match, final, prop, boxes, insts, n_fet, per_cell = False, "no result", False, [], {}, 0, {}
    try:
        missing = readable([*given, *a.cdl, a.magicrc, a.setup])
        if missing:
            raise CouldNotRun(missing)
        if a.layout:
            lay = pathlib.Path(a.layout).resolve()
        else:
            lay = extract(pathlib.Path(a.gds).resolve(), a, work)
            made.append(lay)
        if a.schematic:
            sch = pathlib.Path(a.schematic).resolve()
        else:
            sch = write_schematic(pathlib.Path(a.odb).resolve(), a, work)
            made.append(sch)
        cut = verilog_cut(sch, a.top)
        if cut:
            raise CouldNotRun(cut)
        insts, n_fet, per_cell = layout_counts(lay, a.top)
        match, final, prop, boxes = netgen(a, work, lay, sch)
        check = "pass" if match else "fail"
        lvs = f"{check.upper()} ({final}{'; property errors' if prop else ''})"
    except CouldNotRun as e:
        check, lvs, boxes = "could not run", f"FAIL (could not run: {e})", getattr(e, "boxes", [])
    print(f"LVS={lvs}")
    print(f"LAYOUT_INSTANCES={','.join(f'{m}:{n}' for m, n in insts.items()) or 'none'}")
    print(f"LAYOUT_FETS={n_fet}")
    passed = check == "pass"
    counts = {"layout_instances": sum(insts.values()), "layout_fets": n_fet, "black_boxes": len(boxes),
              **{f"layout_instances_{m}": n for m, n in insts.items()}}
    # a run that could not start lists the inputs that exist (a record names files, never a missing one)
    read = [f for f in [*given, *a.cdl, a.magicrc, a.setup, os.environ.get("SWALT_NETGEN_KIT_SETUP")]
            if f and pathlib.Path(f).is_file()]
    written = [f for f in (*made, work / "lvs_block.out", work / "netgen_block.log") if f.exists()]
    blockrec.write(a, passed, counts, read, written,
                   {"lvs": lvs, "check": check, "match": match, "final": final, "property_errors": bool(prop),
                    "black_boxes": boxes, "layout_instances": insts, "layout_fets_per_cell": per_cell})
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    main()

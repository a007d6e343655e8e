#!/usr/bin/env python3
"""LVS of the block: Magic extraction of the merged GDS against the flow's netlist.

Layout:    Magic reads the merged GDS (flow routing + our cells' GDS), extracts it hierarchically
           and writes SPICE (ext2spice lvs).
Schematic: the final .odb written by OpenROAD as Verilog with power pins (write_verilog
           -include_pwr_gnd), read by netgen on top of the cells' hand-written CDL subckts.
Pass (judged on netgen's report file): the last "Final result:" line says exactly "Circuits match
uniquely.", no property error is reported for any cell (netgen prints those after the final result,
and still says "match uniquely" for a wrong W), and no cell other than the kit's devices was compared
as a black box (a cell missing from the schematic is a black box on one side and can still "match").
Negative control: the same schematic with the inputs of the first and last inverters swapped
(same cells, same net count, other wiring) must not match.
Each CDL (any number of them) is read by its own netgen command. A comparison counts only when netgen
ran it to its final result: a Tcl error, a non-zero exit, a missing report or final result, an
`Error` while reading a netlist, or a cell that no netlist defines (or compared as a black box)
makes the check "could not run" (a failure), and the control then "could not run" too: the control
is "rejected" only when both comparisons ran and the mutant's final result says the circuits differ.
Prints KEY=VALUE (LVS=PASS|FAIL (...), LVS_MUTANT_REJECTED=yes|no|could not run (...)); exit 1 unless
the real comparison passes and the control is rejected. --record STEP ITEM writes both verdicts
(data: check, control) and the layout's counts as a record (blockrec.py). --layout SPICE compares an
earlier extraction of the same GDS (the make step's, for cases that change only the schematic).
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


def sh(cmd, cwd, log):
    p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    pathlib.Path(log).write_text(p.stdout + p.stderr)
    return p


def extract(a, work):
    tcl = work / "extract.tcl"
    tcl.write_text(f"""
gds read {pathlib.Path(a.gds).resolve()}
load {a.top}
select top cell
extract path {work}/ext
extract all
ext2spice lvs
ext2spice -p {work}/ext -o {work}/{a.top}.lay.spice
puts "SWALT_EXTRACT_DONE"
quit -noprompt
""")
    (work / "ext").mkdir(exist_ok=True)
    p = sh(["magic", "-dnull", "-noconsole", "-rcfile", a.magicrc, str(tcl)], work, work / "extract.log")
    spice = work / f"{a.top}.lay.spice"
    if p.returncode != 0 or "SWALT_EXTRACT_DONE" not in p.stdout or not spice.exists():
        sys.exit(f"magic extraction failed (rc {p.returncode}); see {work}/extract.log")
    return spice


def schematic(a, work):
    v = work / f"{a.top}.pwr.v"
    tcl = work / "write_pwr_v.tcl"
    tcl.write_text(f"read_db {pathlib.Path(a.odb).resolve()}\nwrite_verilog -include_pwr_gnd {v}\nexit\n")
    p = sh(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], work, work / "write_pwr_v.log")
    if p.returncode != 0 or not v.exists():
        sys.exit(f"openroad write_verilog failed; see {work}/write_pwr_v.log")
    return v


def mutate(vtext):
    """Swap the A inputs of the first inverter (A = in) and the last one (Y = out): the same cells
    and nets, wired differently (in -> one inverter -> out, the other seven in a ring)."""
    insts = list(re.finditer(r"\bswalt_inv_1\s+(\S+)\s*\((.*?)\);", vtext, re.S))
    first = [m for m in insts if re.search(r"\.A\(in\)", m.group(2))]
    last = [m for m in insts if re.search(r"\.Y\(out\)", m.group(2))]
    if len(first) != 1 or len(last) != 1 or first[0] is last[0]:
        raise SystemExit("cannot find the first and last inverters of the chain")
    a_last = re.search(r"\.A\(([^)]*)\)", last[0].group(2)).group(1)
    out, pos = [], 0
    for m, new_a in sorted(((first[0], a_last), (last[0], "in")), key=lambda t: t[0].start()):
        out.append(vtext[pos:m.start(2)])
        out.append(re.sub(r"\.A\([^)]*\)", f".A({new_a})", m.group(2)))
        pos = m.end(2)
    out.append(vtext[pos:])
    return "".join(out)


def tcl_word(path):
    """A path as one Tcl word (braced, so a folder with spaces stays one argument)."""
    s = str(pathlib.Path(path).resolve())
    if any(c in s for c in "{}\\"):
        raise SystemExit(f"path not usable in netgen's Tcl: {s}")
    return "{" + s + "}"


# netgen's final results that say the two circuits differ (netgen.tcl's lvs proc and its `verify only`).
NO_MATCH = ("Netlists do not match.", "Top level cell failed pin matching.", "Subcell(s) failed matching.")
DONE = "SWALT_NETGEN_DONE"   # printed by our Tcl after lvs returns: its absence means the script stopped


def defined_cells(paths):
    """Subcircuit names the CDLs define (SPICE is case-insensitive: netgen folds them)."""
    return {m.lower() for f in paths for m in re.findall(r"^\s*\.subckt\s+(\S+)", pathlib.Path(f).read_text(),
                                                         re.M | re.I)}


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


def netgen(a, work, lay, sch_v, tag):
    """One netgen comparison. Returns (problem, pass, final result, property errors, black boxes):
    problem is None when netgen compared every cell and ran to its final result, else why not (the
    comparison then neither passes nor rejects anything)."""
    tcl = work / f"lvs_{tag}.tcl"
    rep = work / f"lvs_{tag}.out"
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
    p = sh(["netgen", "-batch", "source", str(tcl)], work, work / f"netgen_{tag}.log")
    rep_text = rep.read_text() if rep.exists() else None
    problem = incomplete(p.returncode, p.stdout + p.stderr, rep_text, defined_cells(a.cdl))
    ok, final, prop, boxes = verdict(rep_text) if problem is None else (False, "no result", False, [])
    if boxes:  # a cell one side lacks is not compared at all: neither a match nor a mismatch
        problem = f"compared as black boxes: {','.join(boxes)}"
    if problem:
        problem += f"; see {work / f'netgen_{tag}.log'}"
    return problem, ok, final, prop, boxes


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--gds", required=True)
    ap.add_argument("--odb", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--cdl", nargs="+", required=True)
    ap.add_argument("--work", required=True)
    ap.add_argument("--magicrc", required=True)
    ap.add_argument("--setup", required=True)
    ap.add_argument("--layout", help="layout netlist extracted from --gds already (skips Magic)")
    blockrec.add_args(ap)
    a = ap.parse_args()
    work = pathlib.Path(a.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    lay = pathlib.Path(a.layout).resolve() if a.layout else extract(a, work)
    sch = schematic(a, work)
    mut = work / f"{a.top}.mutant.pwr.v"
    mut.write_text(mutate(sch.read_text()))
    problem, ok, res, prop, boxes = netgen(a, work, lay, sch, "block")
    mproblem, _, mres, _, _ = netgen(a, work, lay, mut, "mutant")
    lay_text = lay.read_text()
    top_body = lay_text.split(f".subckt {a.top} ", 1)[1].split(".ends", 1)[0]
    n_inv = len(re.findall(r"^X\S*\s.*\bswalt_inv_1\s*$", top_body, re.M))
    devices = len(re.findall(r"^X\S*\s.*sky130_fd_pr__[np]fet", lay_text, re.M))
    if problem:
        check, lvs = "could not run", f"FAIL (could not run: {problem})"
    else:
        check = "pass" if ok else "fail"
        lvs = f"{check.upper()} ({res}{'; property errors' if prop else ''})"
    # The control tells something only when both comparisons ran to their final result: a mutant
    # that netgen never compared (or compared next to a real schematic it could not) is not rejected.
    if mproblem or problem:
        control, why = "could not run", mproblem or f"the check itself could not run: {problem}"
    else:
        control, why = ("rejected" if mres in NO_MATCH else "not rejected"), mres
    mutant = f"{ {'rejected': 'yes', 'not rejected': 'no', 'could not run': 'could not run'}[control]} ({why})"
    lines = [f"LVS={lvs}", f"LVS_MUTANT_REJECTED={mutant}", f"LAYOUT_INV_INSTANCES={n_inv}",
             f"LAYOUT_FETS_PER_INV_SUBCKT={devices}"]
    print("\n".join(lines))
    passed = check == "pass" and control == "rejected"
    written = [work / f for f in ("lvs_block.out", "lvs_mutant.out", "netgen_block.log", "netgen_mutant.log")]
    blockrec.write(a, passed, {"layout_inv_instances": n_inv, "layout_fets_per_inv_subckt": devices,
                               "black_boxes": len(boxes)},
                   [a.gds, a.odb, *a.cdl, a.magicrc, a.setup, os.environ["SWALT_NETGEN_KIT_SETUP"],
                    *([lay] if a.layout else [])],
                   [lay, sch, *(f for f in written if f.exists())],
                   {"lvs": lvs, "check": check, "match": ok, "property_errors": bool(prop), "black_boxes": boxes,
                    "control": control, "mutant_rejected": mutant, "mutant_final": mres})
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    main()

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
Prints KEY=VALUE; exit 1 unless the real comparison passes and the control fails. --record STEP ITEM
writes both verdicts and the layout's counts as a record (blockrec.py). --layout SPICE compares an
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


def netgen(a, work, lay, sch_v, tag):
    cdl = " ".join(f"readnet spice {pathlib.Path(c).resolve()} $c2" for c in a.cdl[1:])
    tcl = work / f"lvs_{tag}.tcl"
    rep = work / f"lvs_{tag}.out"
    tcl.write_text(f"""
set c1 [readnet spice {lay}]
set c2 [readnet spice {pathlib.Path(a.cdl[0]).resolve()}]
{cdl}
readnet verilog {sch_v} $c2
lvs "$c1 {a.top}" "$c2 {a.top}" {a.setup} {rep}
quit
""")
    p = sh(["netgen", "-batch", "source", str(tcl)], work, work / f"netgen_{tag}.log")
    if p.returncode != 0 or not rep.exists():
        return False, f"netgen failed (rc {p.returncode})", False, []
    if "SWALT tolerance" not in p.stdout:  # --setup must be signoff/netgen_setup.tcl (one-grid-step W/L)
        return False, "our netgen tolerance was not applied", False, []
    return verdict(rep.read_text())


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
    ok, res, prop, boxes = netgen(a, work, lay, sch, "block")
    mok, mres, _, _ = netgen(a, work, lay, mut, "mutant")
    lay_text = lay.read_text()
    top_body = lay_text.split(f".subckt {a.top} ", 1)[1].split(".ends", 1)[0]
    n_inv = len(re.findall(r"^X\S*\s.*\bswalt_inv_1\s*$", top_body, re.M))
    devices = len(re.findall(r"^X\S*\s.*sky130_fd_pr__[np]fet", lay_text, re.M))
    lvs = (f"{'PASS' if ok else 'FAIL'} ({res}{'; property errors' if prop else ''}"
           f"{'; black boxes: ' + ','.join(boxes) if boxes else ''})")
    mutant = f"{'yes' if not mok else 'no'} ({mres})"
    lines = [f"LVS={lvs}", f"LVS_MUTANT_REJECTED={mutant}", f"LAYOUT_INV_INSTANCES={n_inv}",
             f"LAYOUT_FETS_PER_INV_SUBCKT={devices}"]
    print("\n".join(lines))
    passed = ok and not mok
    blockrec.write(a, passed, {"layout_inv_instances": n_inv, "layout_fets_per_inv_subckt": devices,
                               "black_boxes": len(boxes)},
                   [a.gds, a.odb, *a.cdl, a.magicrc, a.setup, os.environ["SWALT_NETGEN_KIT_SETUP"],
                    *([lay] if a.layout else [])],
                   [lay, sch, work / "lvs_block.out", work / "lvs_mutant.out"],
                   {"lvs": lvs, "match": ok, "property_errors": bool(prop), "black_boxes": boxes,
                    "mutant_rejected": mutant, "mutant_match": mok})
    sys.exit(0 if passed else 1)


if __name__ == "__main__":
    main()

"""LVS: Magic ext2spice lvs against the hand-written CDL with netgen, per cell and per row.

    python3 signoff/signoff.py lvs CELL|row_CELL     (make -C signoff lvs: every one, $(JOBS) at a time)

netgen runs with our setup netgen_setup.tcl (the kit's setup, then W/L tolerance 1e-4 on every FET,
so one grid step of W or L is a property error). A comparison passes only when the last
`Final result:` line of the report says `Circuits match uniquely.`, no property error is reported for
any cell (netgen prints "Property errors were found" for the top but only "The following cells had
property errors" for a subcell, and says "match uniquely" for a wrong W either way), and no cell other
than the kit's devices was compared as a black box (a cell missing on one side can still "match").
netgen exits 0 on any mismatch, and a subcircuit's "Circuits match uniquely." earlier in the report
says nothing about the top. block/scripts/lvs.py judges the block with the same verdict().
"""
import re
from pathlib import Path

from arrange import write_arrangement
from tools import HERE, NETGEN_KIT_SETUP, TAP, SignoffError, cdl_subckt, cell_list, magic, run, schematic

NETGEN_SETUP = HERE / "netgen_setup.tcl"

EXT_TCL = """
addpath {cells}
addpath {arr}
load {top} -dereference
{flatten}
# .ext files into this job folder, never next to the input cells (a stale one could be read back)
extract path .
extract all
ext2spice lvs
ext2spice -p . -o {spice}
"""
FLATTEN = "select top cell\nflatten {top}__flat\nload {top}__flat\n"


def extract_lvs(cells_dir, out, top, job, flat=False):
    """Magic LVS netlist of `top` (flattened for rows, so labels of the cells become its pins)."""
    spice = Path(job).resolve() / f"{top}.spice"
    if spice.exists():
        spice.unlink()
    magic(EXT_TCL.format(cells=Path(cells_dir).resolve(), arr=(Path(out) / "arr").resolve(), top=top,
                         spice=spice, flatten=FLATTEN.format(top=top) if flat else ""), job, f"ext_{top}")
    if not spice.exists() or ".subckt" not in spice.read_text():
        raise SignoffError(f"extraction of {top} wrote no netlist")
    if flat:  # name the flattened top back to the arrangement name
        spice.write_text(spice.read_text().replace(f"{top}__flat", top))
    return spice


def verdict(report):
    """(pass, final result, property errors, black-box cells) from a netgen report."""
    lines = report.splitlines()
    idx = [i for i, l in enumerate(lines) if l.startswith("Final result:")]
    final = "no result"
    if idx:  # the verdict may sit on the line after "Final result:"
        rest = [lines[idx[-1]][len("Final result:"):].strip()] + [l.strip() for l in lines[idx[-1] + 1:]]
        final = next((l for l in rest if l), "no result")
    prop = bool(re.search(r"property error", report, re.I))
    boxes = sorted({c for c in re.findall(r"cell (\S+) is a (?:black box|placeholder)", report)
                    if not c.startswith("sky130_fd_pr__")})
    ok = final == "Circuits match uniquely." and not prop and not boxes
    return ok, final, prop, boxes


def netgen(lay, lay_cell, sch, sch_cell, job, name, setup=NETGEN_SETUP):
    """Returns (pass, match, property errors, report path)."""
    rpt = Path(job).resolve() / f"{name}.lvs.out"
    if rpt.exists():
        rpt.unlink()
    rc, txt = run(["netgen", "-batch", "lvs", f"{lay} {lay_cell}", f"{sch} {sch_cell}", str(setup), str(rpt)],
                  job, Path(job) / f"{name}.netgen.log", env={"SWALT_NETGEN_KIT_SETUP": str(NETGEN_KIT_SETUP)})
    if not rpt.exists():
        raise SignoffError(f"netgen {name}: no report (rc={rc})")
    if setup == NETGEN_SETUP and "SWALT tolerance" not in txt:
        raise SignoffError(f"netgen {name}: our tolerance was not applied; see {Path(job) / (name + '.netgen.log')}")
    ok, final, props, _ = verdict(rpt.read_text())
    return ok, final == "Circuits match uniquely.", props, rpt


def row_schematic(cells, name, path):
    """Row schematic from the cells' CDLs (never from layout): the taps tie VPB to VPWR and VNB
    (the substrate) to VGND, so a row's logic cells see VPB=VPWR, VNB=VGND. Logic pins get the
    instance index so two logic cells in a row are separate nets."""
    txt, seen, inst, pins = [], set(), [], ["VGND", "VPWR"]
    for k, c in enumerate(cells):
        cpins, ctext = cdl_subckt(schematic(c), c)
        if c not in seen:
            txt.append(ctext)
            seen.add(c)
        conn = []
        for p in cpins:
            if p in ("VGND", "VPWR"):
                conn.append(p)
            elif p == "VNB":
                conn.append("VGND")
            elif p == "VPB":
                conn.append("VPWR")
            else:
                conn.append(p if sum(x != TAP for x in cells) == 1 else f"{p}_{k}")
                if conn[-1] not in pins:
                    pins.append(conn[-1])
        inst.append(f"X{k} {' '.join(conn)} {c}")
    txt.append(f".SUBCKT {name} {' '.join(pins)}\n" + "\n".join(inst) + "\n.ENDS\n")
    Path(path).write_text("\n".join(txt))
    return path


def lvs_cell(cells_dir, out, cell, sch=None, setup=NETGEN_SETUP):
    """LVS of one cell against `sch` (default: its CDL in cells/; the tests pass damaged copies)."""
    job = Path(out) / "lvs" / cell
    lay = extract_lvs(cells_dir, out, cell, job)
    return netgen(lay, cell, Path(sch or schematic(cell)).resolve(), cell, job, cell, setup)


def lvs_row(cells_dir, out, cell, arranged=False):
    """tap has no devices and netgen does not check an empty cell: the row tap|cell|tap shows
    that the taps tie the wells/substrate to the rails and that abutment connects the rails.
    arranged: <out>/arr/row_<cell>.mag is already written (make's arrange step); else it is written here."""
    name = f"row_{cell}"
    job = Path(out) / "lvs" / name
    if not arranged:
        (Path(out) / "arr").mkdir(parents=True, exist_ok=True)
        write_arrangement(Path(out) / "arr" / f"{name}.mag", [([TAP, cell, TAP], False)], cells_dir, pins=True)
    lay = extract_lvs(cells_dir, out, name, job, flat=True)
    sch = row_schematic([TAP, cell, TAP], name, job / f"{name}.sch.spice")
    return netgen(lay, name, sch, name, job, name)

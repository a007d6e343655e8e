"""LVS: Magic ext2spice lvs against the CDL written as source with netgen, per cell and per row.

    python3 signoff/signoff.py lvs CELL|row_CELL     (make -C signoff lvs: every one, $(JOBS) at a time)

netgen runs with our setup netgen_setup.tcl (the kit's setup, then W/L tolerance 1e-4 on every FET,
so one grid step of W or L is a property error). A comparison passes only when the last
`Final result:` line of the report says `Circuits match uniquely.`, no property error is reported for
any cell (netgen prints "Property errors were found" for the top but only "The following cells had
property errors" for a subcell, and says "match uniquely" for a wrong W either way), no cell other
than the kit's devices was compared as a black box (a cell missing on one side can still "match"),
and the extracted netlist's `.subckt` port order is the schematic's, name for name and place for place.
netgen exits 0 on any mismatch, and a subcircuit's "Circuits match uniquely." earlier in the report
says nothing about the top. block/scripts/lvs.py judges the block with the same verdict().

Port order: netgen pairs a top cell's pins by name, so a CDL whose `.subckt` line lists A and B the
other way round still "matches uniquely", while every bench, parent netlist and CDL user instantiates
the cell by position. So the port lists of the two `.subckt` lines are compared here, outside netgen.
The generator numbers each pin label `port N` by the pin's place on the CDL's `.subckt` line, and
`ext2spice` writes the ports by that number: the comparison holds the layout to the CDL written as source.
A netlist or CDL whose header cannot be read (no `.subckt` of the cell, two of them, no port, a port
listed twice) raises SignoffError: a miss, never a pass.
Rows: row_<cell> is sign-off's own arrangement, instantiated by no one by position; its schematic is
row_schematic's, from the CDLs: VGND VPWR (the first tap's rails), then the cell's signal pins in the
order of its CDL's `.subckt` line. Its layout ports are arrange.py's labels: the first tap's VGND VPWR,
then the cell's signal pins as its .mag lists them. The row is held to the same rule (the extracted
order equals row_schematic's), so a row passes only when layout and schematic agree by place as well
as by name; the cell's own item is what checks the cell's port order (supplies included) against its CDL.
"""
import re
from pathlib import Path
from typing import NamedTuple

from arrange import write_arrangement
from tools import HERE, NETGEN_KIT_SETUP, TAP, SignoffError, cdl_subckt, magic, run, schematic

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
    """netgen alone (no port order). Returns (pass, match, property errors, report path)."""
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


def subckt_ports(path, cell):
    """The ports of `.subckt cell` in a SPICE netlist or CDL, `+` continuation lines joined, in order.
    Parameters (`name=value`, after the ports) are not ports. A file that cannot be read, or holds no
    `.subckt cell` or more than one, or one with no port or a port twice, raises SignoffError."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise SignoffError(f"{path}: cannot be read ({e})")
    lines = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        elif s and not s.startswith("*"):
            lines.append(s)
    heads = [l.split()[2:] for l in lines if l.split()[0].lower() == ".subckt" and len(l.split()) > 1
             and l.split()[1] == cell]
    if len(heads) != 1:
        raise SignoffError(f"{path}: {len(heads)} `.subckt {cell}` line(s), not one: its port order cannot be read")
    ports = []
    for tok in heads[0]:
        if "=" in tok or tok.lower() == "params:":
            break
        ports.append(tok)
    if not ports or len(set(ports)) != len(ports):
        raise SignoffError(f"{path}: `.subckt {cell}` has ports {' '.join(ports) or '(none)'}: "
                           "no port, or a port twice")
    return ports


def port_order(lay, lay_cell, sch, sch_cell):
    """(same, layout ports, schematic ports, message) of the two `.subckt` lines (SignoffError when
    either cannot be read). The message names both orders when they differ."""
    lp, sp = subckt_ports(lay, lay_cell), subckt_ports(sch, sch_cell)
    same = lp == sp
    msg = "port order equal" if same else (f"port order differs: layout ({Path(lay).name}) {' '.join(lp)}; "
                                           f"schematic ({Path(sch).name}) {' '.join(sp)}")
    return same, lp, sp, msg


class Result(NamedTuple):
    """One LVS comparison. ok: netgen's verdict and the port order both pass."""
    ok: bool
    match: bool           # netgen's final result is "Circuits match uniquely."
    props: bool           # netgen reported a property error
    rpt: Path             # netgen's report
    ports_same: bool
    lay_ports: list
    sch_ports: list
    ports_msg: str
    final: str
    boxes: list           # cells other than the kit's devices compared as black boxes


def compare(lay, lay_cell, sch, sch_cell, job, name, setup=NETGEN_SETUP):
    """netgen and the port order of one extracted netlist against one schematic (the tests reuse one
    extraction with many schematics)."""
    same, lp, sp, msg = port_order(lay, lay_cell, sch, sch_cell)
    ok, match, props, rpt = netgen(lay, lay_cell, sch, sch_cell, job, name, setup)
    _, final, _, boxes = verdict(rpt.read_text())
    return Result(ok and same, match, props, rpt, same, lp, sp, msg, final, boxes)


def row_schematic(cells, name, path):
    """Row schematic from the cells' CDLs (never from layout): the taps tie VPB to VPWR and VNB
    (the substrate) to VGND, so a row's logic cells see VPB=VPWR, VNB=VGND. Logic pins get the
    instance index so two logic cells in a row are separate nets."""
    txt, seen, inst, pins = [], set(), [], ["VGND", "VPWR"]
    for k, c in enumerate(cells):
        _, ctext = cdl_subckt(schematic(c), c)
        cpins = subckt_ports(schematic(c), c)  # `+` lines joined, as the port-order check reads it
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


def check_cell(cells_dir, out, cell, sch=None, setup=NETGEN_SETUP):
    """LVS of one cell against `sch` (default: its CDL in cells/; the tests pass damaged copies): a Result."""
    job = Path(out) / "lvs" / cell
    lay = extract_lvs(cells_dir, out, cell, job)
    return compare(lay, cell, Path(sch or schematic(cell)).resolve(), cell, job, cell, setup)


def check_row(cells_dir, out, cell, arranged=False):
    """tap has no devices and netgen does not check an empty cell: the row tap|cell|tap shows
    that the taps tie the wells/substrate to the rails and that abutment connects the rails.
    arranged: <out>/arr/row_<cell>.mag is already written (make's arrange step); else it is written here.
    A Result; its port order is row_schematic's (see the module's notes on rows)."""
    name = f"row_{cell}"
    job = Path(out) / "lvs" / name
    if not arranged:
        (Path(out) / "arr").mkdir(parents=True, exist_ok=True)
        write_arrangement(Path(out) / "arr" / f"{name}.mag", [([TAP, cell, TAP], False)], cells_dir, pins=True)
    lay = extract_lvs(cells_dir, out, name, job, flat=True)
    sch = row_schematic([TAP, cell, TAP], name, job / f"{name}.sch.spice")
    return compare(lay, name, sch, name, job, name)


def lvs_cell(cells_dir, out, cell, sch=None, setup=NETGEN_SETUP):
    """(pass, match, property errors, report path) of check_cell; pass includes the port order."""
    r = check_cell(cells_dir, out, cell, sch, setup)
    return r.ok, r.match, r.props, r.rpt


def lvs_row(cells_dir, out, cell, arranged=False):
    """(pass, match, property errors, report path) of check_row; pass includes the port order."""
    r = check_row(cells_dir, out, cell, arranged)
    return r.ok, r.match, r.props, r.rpt

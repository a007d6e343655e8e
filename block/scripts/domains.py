#!/usr/bin/env python3
"""The first5 block's two supplies as built: every instance kept, in its region, on its supply.

OpenROAD reads the final .odb and lists every instance (master, placement box, region, the nets on
VPWR, VPB, VGND and VNB), the rows and the DUT region's box. Pass needs all of:
  * every instance of the block's Verilog (--rtl) is in the odb with the same master: nothing was
    removed, resized or renamed; and the flow added only taps (swalt_tap: tapcell's and the fillers);
  * the DUT region exists and every instance named by --dut lies inside its box, every other instance
    of the Verilog outside it;
  * every cell inside the region box has VPWR and VPB on VDD_DUT, every cell outside on VPWR, and all
    have VGND and VNB on VGND (taps and fillers included: a filler's rails touch the rows' rails; the
    tap has no VPB or VNB pin, it ties its wells through VPWR and VGND);
  * the rows inside the region are whole DUT rows, and between the highest row below the region and
    the region's lowest row lies one empty row's height with no row (the two supplies' wells and
    straps apart).
Prints KEY=VALUE and the problems; exit 1 on any. --record STEP ITEM writes the record (blockrec.py).

    domains.py --odb ODB --rtl V --top NAME --dut INST... --work DIR [--record STEP ITEM]
"""
import argparse
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blockrec  # noqa: E402

DUMP = r"""
read_db {%(odb)s}
set block [ord::get_db_block]
set dbu [$block getDefUnits]
puts "SWALT_DBU $dbu"
foreach r [$block getRows] {
  set b [$r getBBox]
  puts "SWALT_ROW [$r getName] [$b xMin] [$b yMin] [$b xMax] [$b yMax]"
}
foreach g [$block getRegions] {
  foreach b [$g getBoundaries] {
    puts "SWALT_REGION [$g getName] [$b xMin] [$b yMin] [$b xMax] [$b yMax]"
  }
}
foreach i [$block getInsts] {
  set b [$i getBBox]
  set nets {}
  foreach p {VPWR VPB VGND VNB} {
    set it [$i findITerm $p]
    if {$it eq "NULL"} { lappend nets - } else {
      set n [$it getNet]
      lappend nets [expr {$n eq "NULL" ? "(none)" : [$n getName]}]
    }
  }
  set rg [$i getRegion]
  puts "SWALT_INST [$i getName] [[$i getMaster] getName] [$i isPlaced] [$b xMin] [$b yMin] [$b xMax] [$b yMax] [expr {$rg eq "NULL" ? "-" : [$rg getName]}] $nets"
}
puts "SWALT_DUMP_DONE"
"""


def dump(odb, work):
    work.mkdir(parents=True, exist_ok=True)
    tcl = work / "dump.tcl"
    tcl.write_text(DUMP % {"odb": pathlib.Path(odb).resolve()})
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    (work / "dump.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or "SWALT_DUMP_DONE" not in p.stdout:
        return None, f"openroad could not list the odb (exit {p.returncode}); see {work / 'dump.log'}"
    return p.stdout, None


def parse(text):
    dbu = int(re.search(r"^SWALT_DBU (\d+)$", text, re.M).group(1))
    rows = [(n, *(int(v) for v in c)) for n, *c in
            (ln.split()[1:] for ln in re.findall(r"^SWALT_ROW .*$", text, re.M))]
    regions = [(n, *(int(v) for v in c)) for n, *c in
               (ln.split()[1:] for ln in re.findall(r"^SWALT_REGION .*$", text, re.M))]
    insts = {}
    for ln in re.findall(r"^SWALT_INST .*$", text, re.M):
        f = ln.split()
        if len(f) != 13:
            raise ValueError(f"unparsed instance line: {ln}")
        insts[f[1]] = {"master": f[2], "placed": f[3] == "1", "box": tuple(int(v) for v in f[4:8]),
                       "region": f[8], "VPWR": f[9], "VPB": f[10], "VGND": f[11], "VNB": f[12]}
    return dbu, rows, regions, insts


def rtl_instances(text):
    """{instance: master} of a structural Verilog module (comments dropped)."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    return {n: m for m, n in re.findall(r"^\s*(?:\(\*.*?\*\)\s*)?(swalt_\w+)\s+(\w+)\s*\(", text, re.M)}


def inside(box, reg):
    return box[0] >= reg[0] and box[1] >= reg[1] and box[2] <= reg[2] and box[3] <= reg[3]


def judge(dump_text, rtl_text, duts, region_name="DUT"):
    """(problems, figures) of one listing against the Verilog and the DUT names."""
    dbu, rows, regions, insts = parse(dump_text)
    want = rtl_instances(rtl_text)
    problems = []
    if not want:
        problems.append("no swalt_* instance in the Verilog")
    for n in duts:
        if n not in want:
            problems.append(f"DUT {n} is not an instance of the Verilog")
    for n, m in sorted(want.items()):
        if n not in insts:
            problems.append(f"{n} ({m}) of the Verilog is not in the block")
        elif insts[n]["master"] != m:
            problems.append(f"{n} is {insts[n]['master']} in the block, {m} in the Verilog")
    added = sorted(n for n, i in insts.items() if n not in want and i["master"] != "swalt_tap")
    if added:
        problems.append(f"instances the Verilog does not have, other than taps: {','.join(added)}")
    boxes = [r[1:] for r in regions if r[0] == region_name]
    if len(boxes) != 1:
        problems.append(f"{len(boxes)} boxes of region {region_name} (one expected)")
        return problems, {}
    reg = boxes[0]
    on = {"VPWR": 0, "VDD_DUT": 0}
    for n, i in sorted(insts.items()):
        if not i["placed"]:
            problems.append(f"{n} is not placed")
            continue
        in_dut = inside(i["box"], reg)
        if n in want and (n in duts) != in_dut:
            problems.append(f"{n} lies {'inside' if in_dut else 'outside'} the DUT region")
        pwr = "VDD_DUT" if in_dut else "VPWR"
        for pin, net in (("VPWR", pwr), ("VPB", pwr), ("VGND", "VGND"), ("VNB", "VGND")):
            if i[pin] == "-" and pin in ("VPB", "VNB"):
                continue  # a cell without body pins (the tap ties its wells through VPWR and VGND)
            if i[pin] != net:
                problems.append(f"{n}/{pin} on {i[pin]}, {net} expected")
        on[pwr] += 1
    in_rows = [r for r in rows if inside(r[1:], reg)]
    cut = [r[0] for r in rows if not inside(r[1:], reg) and r[2] < reg[3] and r[4] > reg[1]]
    if cut:
        problems.append(f"rows partly inside the DUT region: {','.join(cut)}")
    if not in_rows:
        problems.append("no row inside the DUT region")
    below = [r for r in rows if r[4] <= reg[1]]
    height = rows[0][4] - rows[0][2] if rows else 0
    gap = (reg[1] - max(r[4] for r in below)) if below else None
    if gap is not None and gap < height:
        problems.append(f"{gap / dbu:g} um between the logic rows and the DUT region: one empty row "
                        f"({height / dbu:g} um) expected")
    fig = {"INSTANCES": len(insts), "VERILOG_INSTANCES": len(want), "DUT_INSTANCES": len(duts),
           "CELLS_ON_VPWR": on["VPWR"], "CELLS_ON_VDD_DUT": on["VDD_DUT"], "DUT_ROWS": len(in_rows),
           "LOGIC_ROWS": len(below), "EMPTY_GAP_UM": None if gap is None else gap / dbu}
    return problems, fig


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--odb", required=True)
    ap.add_argument("--rtl", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--dut", nargs="+", required=True, help="the DUT instances of the Verilog")
    ap.add_argument("--work", required=True)
    blockrec.add_args(ap)
    a = ap.parse_args()
    work = pathlib.Path(a.work)
    text, why = dump(a.odb, work)
    if why:
        problems, fig = [why], {}
    else:
        try:
            problems, fig = judge(text, pathlib.Path(a.rtl).read_text(), a.dut)
        except (ValueError, AttributeError) as e:
            problems, fig = [f"listing not understood: {e}"], {}
    for k, v in fig.items():
        print(f"{k}={v}")
    for p in problems:
        print(p, file=sys.stderr)
    ok = not problems and bool(fig)
    print(f"DOMAINS={'PASS' if ok else 'FAIL'}")
    blockrec.write(a, ok, {k.lower(): v for k, v in fig.items()}, [a.odb, a.rtl],
                   [work / "dump.log"], {"problems": problems, "duts": a.dut})
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()

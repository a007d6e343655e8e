#!/usr/bin/env python3
"""DRC of the merged block GDS: Magic drc(full) or KLayout sky130A_mr.drc (feol, beol, offgrid).

magic:   reads the GDS, full DRC of the top cell and everything under it, counts the error boxes
         of `drc listall why` (per rule).
klayout: the flow writes pin shapes on datatype 16 only (no drawing under an I/O pin); a copy of
         the GDS gets each x/16 pin shape also on x/20 (drawing) first. Counts lyrdb items.

Prints KEY=VALUE, then one line `  N rule` per rule reported; exit 1 when the count is not 0.
--record STEP ITEM writes the verdict, the count and the count per rule as a record (blockrec.py).
The tests run it on damaged copies of the GDS (tests/test_block.py: a met1 rectangle either side of
met1.width); it plants nothing itself.
"""
import argparse
import collections
import pathlib
import re
import subprocess
import sys
import xml.etree.ElementTree as ET

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blockrec  # noqa: E402

# sky130 drawing layers that have a pin purpose (16) in the flow's layer map
PIN_LAYERS = {67: "li1", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}


def prepare(gds, top, out, pin_copy):
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        sys.exit(f"{gds}: no top cell {top}")
    copied = 0
    if pin_copy:
        for num in PIN_LAYERS:
            pin = ly.find_layer(num, 16)
            if pin is None:
                continue
            draw = ly.layer(num, 20)
            for c in ly.each_cell():
                for s in c.shapes(pin).each():
                    if s.is_box() or s.is_polygon() or s.is_path():
                        c.shapes(draw).insert(s)
                        copied += 1
    ly.write(str(out))
    return copied


def magic(a, gds, work):
    tcl = work / "drc.tcl"
    tcl.write_text(f"""
gds read {gds}
load {a.top}
select top cell
drc style drc(full)
drc check
drc catchup
set n 0
set out [open {work}/drc_magic.txt w]
foreach {{why boxes}} [drc listall why] {{
  puts $out "RULE [llength $boxes] $why"
  foreach b $boxes {{ puts $out "  $b" }}
  incr n [llength $boxes]
}}
close $out
puts "SWALT_MAGIC_DRC_COUNT=$n"
quit -noprompt
""")
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", a.magicrc, str(tcl)],
                       cwd=work, capture_output=True, text=True)
    (work / "magic.log").write_text(p.stdout + p.stderr)
    m = re.search(r"SWALT_MAGIC_DRC_COUNT=(\d+)", p.stdout)
    if p.returncode != 0 or not m:
        sys.exit(f"magic failed (rc {p.returncode}); see {work}/magic.log")
    rules = collections.Counter()
    for line in (work / "drc_magic.txt").read_text().splitlines():
        if line.startswith("RULE "):
            _, k, why = line.split(" ", 2)
            rules[why] += int(k)
    return int(m.group(1)), rules


def klayout(a, gds, work):
    rep = work / "drc_klayout.lyrdb"
    if rep.exists():
        rep.unlink()
    cmd = ["klayout", "-b", "-r", a.deck, "-rd", f"input={gds}", "-rd", f"top_cell={a.top}",
           "-rd", f"report={rep}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
           "-rd", f"thr={a.threads}"]
    p = subprocess.run(cmd, cwd=work, capture_output=True, text=True)
    (work / "klayout.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not rep.exists():
        sys.exit(f"klayout failed (rc {p.returncode}); see {work}/klayout.log")
    root = ET.parse(rep).getroot()
    rules = collections.Counter(
        (it.findtext("category") or "?").strip("'") for it in root.iter("item"))
    return sum(rules.values()), rules


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("tool", choices=("magic", "klayout"))
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--work", required=True)
    ap.add_argument("--magicrc")
    ap.add_argument("--deck")
    # one thread: make runs the independent DRCs side by side instead
    ap.add_argument("--threads", default="1")
    blockrec.add_args(ap)
    a = ap.parse_args()
    work = pathlib.Path(a.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    gds = work / f"{a.top}.gds"
    copied = prepare(pathlib.Path(a.gds).resolve(), a.top, gds, a.tool == "klayout")
    count, rules = (magic if a.tool == "magic" else klayout)(a, gds, work)
    key = "MAGIC" if a.tool == "magic" else "KLAYOUT"
    lines = [f"{key}_DRC_ERRORS={count}"]
    if a.tool == "klayout":
        lines.append(f"PIN_SHAPES_COPIED_TO_DRAWING={copied}")
    lines += [f"  {n} {why}" for why, n in rules.most_common()]
    ok = count == 0
    lines.append(f"DRC_CHECK={'PASS' if ok else 'FAIL'}")
    print("\n".join(lines))
    counts = {"errors": count}
    if a.tool == "klayout":
        counts["pin_shapes_copied"] = copied
    tool_in = [a.magicrc] if a.tool == "magic" else [a.deck]
    report = work / ("drc_magic.txt" if a.tool == "magic" else "drc_klayout.lyrdb")
    blockrec.write(a, ok, counts, [a.gds, *tool_in], [report], {"rules": dict(rules.most_common())})
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()

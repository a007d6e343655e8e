"""Faults drawn in layout, each of which must be caught by the checks that own it (use cases 1 and 4).

    python3 faults.py ITEM --work DIR [--vdd 30:250:10] [--slope slope.csv]   one fault, its record
    python3 faults.py report --out FILE                                        the report of the records

Items, each on copies of one generated cell (build/cells) in DIR/<item>/fault and DIR/<item>/clean:
    cut_tist_k5, cut_tist_k1   the feedback inverter's output cut in layout (layout_faults.plan_cut):
                               LVS must fail, Magic's extraction must show inverter 3's drains on nodes
                               of their own, the bench on the RC-extracted cell must show no hysteresis
                               (no `hysteresis`, no `stuck`) at any VDD of the grid. The acceptance
                               (hysteresis.judge) with the other cells' clean extracted onsets (record
                               hysteresis/extracted) and this cell's onset none, or this cell missing,
                               must return errors naming the cell that the clean onsets do not give.
    contacts_tist_k5           every licon of one diffusion node removed (layout_faults.plan_contacts):
                               Z's n diffusion beside inverter 1 and inverter 3, whose two contacts are
                               each other's spares; LVS and the contact count must fail. The bench
                               reports what the cell's hysteresis became. The node is inverter 1's only
                               pull-down of Z, shared with one finger of inverter 3: its loss tells most,
                               a rising input no longer reaches Z. Not every licon of the net Z: inverter 2's gate
                               would then float, a node with no DC path that stops the DC bench.

The clean copy (the control) goes through the same checks and must pass them: LVS, the contact count,
hysteresis on the same bench. The extraction is sign-off's pex (pex.pex_cell: R+C), the LVS sign-off's
(lvs.lvs_cell), the count sign-off's (contacts: a fresh GDS from Magic, KLayout connectivity). The
verdict is pass when the fault is caught by every check this step runs and the control passes them; a
fault not caught writes a fail record and exits 1. The acceptance is judged on the hysteresis step's
record, whose own verdict does not stop make on it: its errors, clean and with the damaged cell, are
kept in the record for the tests (tests/test_faults.py), which fail unless the clean onsets pass it and
the damaged cell adds an error of its own.
CPU seconds (this process and its tools) are kept per copy.
"""
import argparse
import csv
import pathlib
import resource
import shutil
import subprocess
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "characterisation"))
sys.path.insert(0, str(ROOT / "signoff"))
sys.path.insert(0, str(ROOT / "record"))
import record  # noqa: E402

import hysteresis  # noqa: E402
import layout_faults as lf  # noqa: E402
from tools import MAGIC_KIT, NETGEN_KIT_SETUP, SignoffError  # noqa: E402

CELLS = ROOT / "build" / "cells"
SUPPLIES = {"VGND", "VPWR", "VNB", "VPB"}
# item -> (cell, fault)
ITEMS = {"cut_tist_k5": ("swalt_tist_k5", "cut"), "cut_tist_k1": ("swalt_tist_k1", "cut"),
         "contacts_tist_k5": ("swalt_tist_k5", "contacts")}
INNER, OUT = "Z", "X"                       # the TI-ST's inner node and output (cells/tist_*.cdl)
CONTACT_NODE = ("Z", "n", {"X", "A"})      # net, diffusion kind, gates beside it
HYST_STATES = ("hysteresis", "stuck")       # stuck: a window wider than the supply is hysteresis too


class FaultStepError(Exception):
    pass


def cpu():
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def copy_cell(cell, d):
    """A folder holding a copy of the cell's .mag and the generator's report (the count's reference)."""
    if d.exists():
        shutil.rmtree(d)
    cells = d / "cells"
    cells.mkdir(parents=True)
    for ext in ("mag", "report"):
        src = CELLS / f"{cell}.{ext}"
        if not src.exists():
            raise FaultStepError(f"no {src}: run `make cells`")
        shutil.copy(src, cells)
    return cells


def damage(cells, cell, fault, d):
    """Draw the fault into cells/<cell>.mag; returns what was drawn."""
    import contacts
    gds = contacts.write_gds(cells, d / "before", [cell])[cell]
    mag = cells / f"{cell}.mag"
    if fault == "cut":
        gaps = lf.plan_cut(gds, cell, INNER, OUT)
        mag.write_text(lf.apply_gaps(mag.read_text(), [b for b, _ in gaps]))
        after = contacts.write_gds(cells, d / "after", [cell])[cell]
        n = lf.check_cut(after, cell, INNER, OUT)
        return {"kind": "gap in the drain diffusion", "gates": n,
                "shapes": [{"box": list(b), "what": w} for b, w in gaps]}
    net, kind, beside = CONTACT_NODE
    ctype, boxes, what = lf.plan_contacts(gds, cell, net, kind, beside)
    text, gone = lf.remove_contacts(mag.read_text(), ctype, boxes)
    mag.write_text(text)
    return {"kind": f"every {ctype} of one node removed", "node": what,
            "shapes": [{"box": list(b), "what": ctype} for b in gone]}


def feedback_nodes(spice, out=OUT):
    """From Magic's LVS netlist (ext2spice lvs: X<n> d g s b model): the non-supply terminal of every
    transistor gated by `out`, and the gates of every transistor on that node."""
    devs = []
    for line in pathlib.Path(spice).read_text().replace("\n+", " ").splitlines():
        t = line.split()
        if t and t[0][:1] in "Xx" and len(t) >= 6 and "=" not in t[4]:
            devs.append((t[0], t[1], t[2], t[3]))
    nodes = {}
    for _, d, g, s in devs:
        if g == out:
            for n in {d, s} - SUPPLIES:
                nodes.setdefault(n, set())
    for _, d, g, s in devs:
        for n in {d, s} & set(nodes):
            nodes[n].add(g)
    return [{"node": n, "gates": sorted(gs)} for n, gs in sorted(nodes.items())]


def bench(netlist, cell, d, vdd, slope):
    """The hysteresis bench (hysteresis.py, its CLI) on one extracted cell: [[vdd, state, width]] and
    the onset (hysteresis.onset) of its sweep."""
    p = subprocess.run([sys.executable, str(HERE / "hysteresis.py"), "--netlist", str(netlist), "--cells", cell,
                        "--label", d.name, "--vdd", vdd, "--slope", str(slope), "--rundir", str(d / "run"),
                        "--out", str(d / "bench")], cwd=HERE, capture_output=True, text=True)
    (d / "bench.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise FaultStepError(f"bench on {netlist}: {(p.stdout + p.stderr).strip().splitlines()[-1:]}")
    with (d / "bench" / "sweep.csv").open() as f:
        rows = [r for r in csv.DictReader(f) if r["cell"] == cell and r["netlist"] == d.name]
    if not rows:
        raise FaultStepError(f"bench on {netlist}: no sweep of {cell}")
    sweep = sorted([float(r["vdd_mV"]), r["state"], float(r["width_mV"]) if r["width_mV"] else None] for r in rows)
    sweep = [[int(v) if v == int(v) else v, s, w] for v, s, w in sweep]
    return sweep, hysteresis.onset([(v, s) for v, s, _ in sweep]), d / "bench" / "sweep.csv"


def checks(cells, cell, fault, d, vdd, slope):
    """LVS, the contact count, the extraction and the bench on one copy: {figures}, [files written]."""
    import contacts
    import lvs
    import pex
    t0 = cpu()
    ok, match, props, rpt = lvs.lvs_cell(cells, d / "out", cell)
    _, final, _, _ = lvs.verdict(rpt.read_text())
    gds = contacts.write_gds(cells, d / "out", [cell])[cell]
    lines, bad = contacts.check_cell(cells, gds, cell)
    nodes = [l for l in lines if "DISAGREE" in l]
    fb = feedback_nodes(d / "out" / "lvs" / cell / f"{cell}.spice") if fault == "cut" else None
    pok, res = pex.pex_cell(cells, d / "out", cell)
    if not pok:
        raise FaultStepError(f"pex of {cells / cell}.mag: {res}")
    net = d / "out" / f"{cell}.pex.spice"
    sweep, on, csvf = bench(net, cell, d, vdd, slope)
    fig = {"lvs": {"pass": ok, "final": final, "property_errors": props}, "contacts": {"pass": not bad, "disagree": nodes},
           "bench": {"netlist": "R+C extracted (sign-off pex)", "onset_mV": on, "sweep": sweep}}
    if fb is not None:
        fig["feedback_nodes"] = fb
    fig["cpu_s"] = round(cpu() - t0, 2)
    return fig, [rpt, net, csvf]


def clean_acceptance():
    """(onsets, states, record path) of the clean extracted bench (record hysteresis/extracted)."""
    try:
        r = record.load("hysteresis", "extracted")
    except record.RecordError as e:
        raise FaultStepError(str(e))
    cells = r["data"]["cells"]
    return ({c: v["onset_mV"] for c, v in cells.items()}, {c: [row[1] for row in v["sweep"]] for c, v in cells.items()},
            record.folder() / "hysteresis" / "extracted.json")


def has_hysteresis(sweep):
    return any(s in HYST_STATES for _, s, _ in sweep)


def run_item(item, work, vdd, slope):
    """Both copies of one item through the checks; the record faults/<item>. True when caught."""
    cell, fault = ITEMS[item]
    t0, c0 = time.time(), cpu()
    onsets, states, recpath = clean_acceptance()
    d = pathlib.Path(work) / item
    clean, w_clean = checks(copy_cell(cell, d / "clean"), cell, fault, d / "clean", vdd, slope)
    c1 = cpu()
    cells = copy_cell(cell, d / "fault")
    drawn = damage(cells, cell, fault, d / "fault")
    fl, w_fault = checks(cells, cell, fault, d / "fault", vdd, slope)
    fl["cpu_s"] = round(cpu() - c1, 2)  # the drawing of the fault included
    fo, fs = fl["bench"]["onset_mV"], [s for _, s, _ in fl["bench"]["sweep"]]
    acc = {"clean": hysteresis.judge(onsets, states),
           "fault": hysteresis.judge({**onsets, cell: fo}, {**states, cell: fs}),
           "missing": hysteresis.judge({c: v for c, v in onsets.items() if c != cell},
                                       {c: v for c, v in states.items() if c != cell})}
    caught = {"lvs": not fl["lvs"]["pass"]}
    control = {"lvs": clean["lvs"]["pass"], "contacts": clean["contacts"]["pass"],
               "bench": has_hysteresis(clean["bench"]["sweep"]) and clean["bench"]["onset_mV"] is not None}
    if fault == "cut":
        caught["own_nodes"] = bool(fl["feedback_nodes"]) and \
            all(n["node"] != INNER and n["gates"] == [OUT] for n in fl["feedback_nodes"])
        caught["bench"] = not has_hysteresis(fl["bench"]["sweep"]) and fo is None
        control["own_nodes"] = [n["node"] for n in clean["feedback_nodes"]] == [INNER]
    else:
        caught["contacts"] = not fl["contacts"]["pass"]
    ok = all(caught.values()) and all(control.values())
    data = {"cell": cell, "fault": fault, "vdd": vdd, "drawn": drawn, "caught": caught, "control": control,
            "acceptance": acc, "clean": clean, "damaged": fl}
    import recorded
    inputs = [CELLS / f"{cell}.mag", CELLS / f"{cell}.report", ROOT / "cells" / f"{cell[len('swalt_'):]}.cdl",
              slope, recpath, ROOT / "signoff" / "netgen_setup.tcl", NETGEN_KIT_SETUP, *MAGIC_KIT] + \
        record.loaded_code((ROOT / "signoff",))
    recorded.write("faults", item, "pass" if ok else "fail",
                   {"caught": sum(caught.values()), "checks": len(caught), "controls_passed": sum(control.values()),
                    "controls": len(control), "cpu_s_damaged": fl["cpu_s"], "cpu_s_clean": clean["cpu_s"]},
                   inputs, w_clean + w_fault + [cells / f"{cell}.mag"], data, started=t0)
    print("\n".join(describe(item, data)))
    print(f"== faults {item}: {'PASS' if ok else 'FAIL'} (cpu {cpu() - c0:.1f} s: damaged copy {fl['cpu_s']} s, "
          f"clean copy {clean['cpu_s']} s)")
    return ok


# ---------------------------------------------------------------- what each fault became, in words
def runs(sweep):
    """'30-50 amplifier, 60-240 hysteresis 3.1..225.8, 250 stuck': the states over the grid, runs joined
    (a hysteresis run with its first and last width in mV)."""
    out = []
    for v, s, w in sweep:
        if out and out[-1][2] == s:
            out[-1][1], out[-1][4] = v, w
        else:
            out.append([v, v, s, w, w])
    return ", ".join((f"{a}" if a == b else f"{a}-{b}") + f" {s}" +
                     ((f" {w0:.1f}" if a == b else f" {w0:.1f}..{w1:.1f}") if s == "hysteresis" else "")
                     for a, b, s, w0, w1 in out)


def new_errors(data):
    """Errors of the acceptance with the damaged cell that name it and that the clean onsets do not give."""
    a, cell = data["acceptance"], data["cell"]
    return [e for e in a["fault"] if e.startswith(f"{cell}:") and e not in a["clean"]]


def verdict_of(data):
    a = data["acceptance"]
    if a["clean"]:
        return "not shown: the clean onsets fail it too"
    return "yes, it fails" if new_errors(data) else "NO, it passes"


def describe(item, data):
    fl, cl = data["damaged"], data["clean"]
    lines = [f"{item}: {data['drawn']['kind']} in {data['cell']}"]
    if "node" in data["drawn"]:
        lines.append(f"  node: {data['drawn']['node']}")
    lines += [f"  drawn: {s['what']} {s['box']}" for s in data["drawn"]["shapes"]]
    for name, f in (("damaged", fl), ("clean", cl)):
        lines.append(f"  {name}: LVS {f['lvs']['final']}{' (property errors)' if f['lvs']['property_errors'] else ''};"
                     f" contact count {'agrees' if f['contacts']['pass'] else 'DISAGREES: ' + '; '.join(f['contacts']['disagree'])}")
        if "feedback_nodes" in f:
            lines.append("    drains of the transistors gated by X: " +
                         ", ".join(f"{n['node']} (gates {'/'.join(n['gates'])})" for n in f["feedback_nodes"]))
        on = f["bench"]["onset_mV"]
        lines.append(f"    bench: onset {on if on is not None else 'none'} mV; {runs(f['bench']['sweep'])}")
    a = data["acceptance"]
    lines.append(f"  acceptance, clean extracted onsets: {'PASS' if not a['clean'] else 'FAIL: ' + '; '.join(a['clean'])}")
    lines.append(f"  acceptance with the damaged cell: {'PASS' if not a['fault'] else 'FAIL: ' + '; '.join(a['fault'])}")
    lines.append(f"  acceptance catches it: {verdict_of(data)}")
    lines.append(f"  caught: {', '.join(k + (' yes' if v else ' NO') for k, v in data['caught'].items())};"
                 f" control passes: {', '.join(k + (' yes' if v else ' NO') for k, v in data['control'].items())}")
    return lines


def report(out):
    """The report of the faults' records (science/reports/faults.md, by `make update-reports`)."""
    t0 = time.time()
    recs, text = [], ["# Faults drawn in layout", "",
                      "Each fault is drawn into a copy of a generated cell's .mag (science/layout_faults.py, the "
                      "shapes found by KLayout connectivity on a GDS Magic wrote from the copy); the damaged copy "
                      "and a clean copy go through sign-off's LVS (netgen), sign-off's contact count and sign-off's "
                      "R+C extraction, then the hysteresis bench on the extracted cell alone (science/faults.py). "
                      "The acceptance of use case 1 is judged with the other cells' clean extracted onsets "
                      "(record hysteresis/extracted). Boxes are in .mag units (0.005 um).", ""]
    loaded = {}
    for item in ITEMS:
        try:
            loaded[item] = record.load("faults", item)
        except record.RecordError as e:
            sys.exit(f"faults report: {e}")
        recs.append(record.folder() / "faults" / f"{item}.json")
    text += ["| fault | cell | drawn | LVS | contact count | hysteresis became (damaged) | clean copy | acceptance catches it |",
             "|---|---|---|---|---|---|---|---|"]
    for item, r in loaded.items():
        d, fl, cl = r["data"], r["data"]["damaged"], r["data"]["clean"]
        text.append(f"| {item} | {d['cell']} | {d['drawn']['kind']}, {len(d['drawn']['shapes'])} shape(s) | "
                    f"{'pass' if fl['lvs']['pass'] else 'fail'} | {'pass' if fl['contacts']['pass'] else 'fail'} | "
                    f"onset {fl['bench']['onset_mV'] if fl['bench']['onset_mV'] is not None else 'none'}: "
                    f"{runs(fl['bench']['sweep'])} | onset {cl['bench']['onset_mV']} mV, LVS "
                    f"{'pass' if cl['lvs']['pass'] else 'fail'}, count {'pass' if cl['contacts']['pass'] else 'fail'} | "
                    f"{verdict_of(d)} |")
    text.append("")
    for item, r in loaded.items():
        data = r["data"]
        text += [f"## {item}: {'caught' if r['verdict'] == 'pass' else 'NOT CAUGHT'}", "", f"VDD {data['vdd']} mV.", "",
                 "```"] + describe(item, data) + ["```", ""]
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text))
    import recorded
    recorded.write("faults", "report", "pass", {"items": len(recs)}, recs, [out], started=t0)
    print(out.read_text())


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("item", choices=list(ITEMS) + ["report"])
    ap.add_argument("--work", default=str(ROOT / "build" / "faults"))
    ap.add_argument("--vdd", default="30:250:10", help="lo:hi:step in mV, the bench's grid")
    ap.add_argument("--slope", default=str(ROOT / "build" / "hysteresis" / "slope.csv"))
    ap.add_argument("--out", default=str(ROOT / "build" / "reports" / "faults.md"))
    a = ap.parse_args(argv)
    if a.item == "report":
        return report(a.out)
    try:
        ok = run_item(a.item, a.work, a.vdd, pathlib.Path(a.slope))
    except (FaultStepError, lf.FaultError, SignoffError) as e:
        sys.exit(f"faults {a.item}: {e}")
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()

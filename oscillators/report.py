"""The oscillators' report, from the records of `make oscillators`; and a draft of the stated figures.

    report.py report --out build/oscillators/report.md [--record report]
    report.py stated-draft --results build/oscillators --out build/oscillators/stated.toml

`report` reads the records osc/<cell>_<corner>, osc/<cell>_enstart and osc/swalt_relosc_cap through
record.load (a missing or stale one stops it) and writes one table a cell and corner (frequency, swing and
supply current against VDD), the lowest VDDs, the currents at 60 mV, 100 mV and 1.8 V, whether each cell
starts with EN high and no EN edge (the reason for its EN, in words from osc.en_reason), and the capacitance
of swalt_relosc's node A against VDD with its capacitor's gate area; every table names the record it comes
from. No time, date or CPU
figure is written, so the same records always give the same file (oscillators/report.md is its committed
copy, compared by the tests).

`stated-draft` is a developer's step: it reads the measurement files the bench wrote (whatever the verdict)
and writes stated.toml's tables as measured (the lowest VDD down to which every point oscillates with the
stated swing, and the frequency at each point from the top down to it), the base of an edit of stated.toml,
committed with the run it comes from.
"""
import argparse
import json
import pathlib
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "record"))
sys.path.insert(0, str(HERE))
import osc  # noqa: E402
import record  # noqa: E402

ITEMS = [f"{c}_{k}" for c in osc.CELLS for k in osc.CORNERS]
CAP_ITEM = "swalt_relosc_cap"
EN_ITEMS = [f"{c}_enstart" for c in osc.CELLS]
MAKE = "`make oscillators`"


def num(x, digits=4):
    return "-" if x is None else f"{x:.{digits}g}"


def mv(v):
    return f"{v * 1e3:g}"


def amps(x):
    """A current with its SI prefix, 4 digits."""
    if x is None:
        return "-"
    for f, p in ((1, "A"), (1e-3, "mA"), (1e-6, "uA"), (1e-9, "nA"), (1e-12, "pA"), (1e-15, "fA"), (1e-18, "aA")):
        if abs(x) >= f or p == "aA":
            return f"{x / f:.4g} {p}"


def hz(x):
    if x is None:
        return "-"
    for f, p in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz"), (1, "Hz")):
        if abs(x) >= f or p == "Hz":
            return f"{x / f:.4g} {p}"


def netname(path):
    return record.key(path) if path else "-"


def item_section(item, r):
    d = r["data"]
    lo, bound = d.get("lowest_vdd_v"), d.get("swing_bound")
    lines = [f"### {d['cell']} at {d['corner']} (record {osc.STEP}/{item}: {r['verdict']})", "",
             f"Netlist `{netname(d.get('netlist'))}`; stated lowest VDD {mv(lo)} mV, swing bound {bound:g} of VDD, "
             f"frequency band x/÷ {d.get('freq_factor'):g} of the stated frequency (oscillators/stated.toml). "
             "Points below the stated lowest VDD are measured, not judged.", "",
             "| VDD (mV) | judged | periods | frequency | swing (mV) | swing / VDD | supply current | EN low |",
             "|---|---|---|---|---|---|---|---|"]
    for p in d["points"]:
        judged = "yes" if p["vdd_v"] >= lo - 1e-9 else "no"
        if p["oscillates"]:
            lines.append(f"| {mv(p['vdd_v'])} | {judged} | {p['periods']} | {hz(p['freq_hz'])} | "
                         f"{p['swing_v'] * 1e3:.4g} | {p['swing_frac']:.3f} | {amps(p['idd_a'])} | "
                         f"{amps(p['standby_a'])} |")
        else:
            lines.append(f"| {mv(p['vdd_v'])} | {judged} | {p['periods']} | does not oscillate | - | - | "
                         f"{amps(p.get('idd_a'))} | {amps(p['standby_a'])} |")
    if d.get("reasons"):
        lines += ["", "Fails: " + "; ".join(d["reasons"])]
    return lines + [""]


def cap_section(r):
    d = r["data"]
    ga = d["gate_area_by_kind_um2"]
    devs = d["devices"]
    kinds = {}
    for x in devs:
        kinds.setdefault((x["kind"], x["w"], x["l"]), 0)
        kinds[(x["kind"], x["w"], x["l"])] += x["m"]
    desc = ", ".join(f"{n} x {k} w={w:g} l={l:g}" for (k, w, l), n in sorted(kinds.items()))
    lines = [f"## The capacitor of swalt_relosc (record {osc.STEP}/{CAP_ITEM}: {r['verdict']})", "",
             f"Netlist `{netname(d['netlist'])}`. Capacitor devices (gate on node A, drain and source on one supply): "
             f"{desc}; gate area {d['gate_area_um2']:.4g} um^2 (nfet {ga['nfet']:.4g}, pfet {ga['pfet']:.4g}).",
             "",
             f"C of node A by AC at {d['freq_hz']:g} Hz with A forced and EN low (the loop open), at "
             f"{d['points_per_vdd']} levels of A from 0 to VDD; 'mean' is the charge over 0..VDD divided by VDD. "
             "'node A' is the whole node in the cell (the capacitor, the gates and drains on it, the wiring); "
             "'capacitor' its devices alone.", "",
             "| VDD (V) | " + " | ".join(f"{k}: node A mean (fF) | {k}: capacitor mean (fF) | {k}: capacitor at A = 0 / VDD/2 / VDD (fF)"
                                         for k in osc.CORNERS) + " |",
             "|---|" + "---|---|---|" * len(osc.CORNERS)]
    vdds = list(d["corners"]["tt"])
    for v in vdds:
        cells = []
        for k in osc.CORNERS:
            s = d["corners"][k][v]
            cells += [f"{s['node_mean_f'] * 1e15:.4g}", f"{s['cap_mean_f'] * 1e15:.4g}",
                      f"{s['cap_at_0_f'] * 1e15:.4g} / {s['cap_at_mid_f'] * 1e15:.4g} / {s['cap_at_vdd_f'] * 1e15:.4g}"]
        lines.append(f"| {v} | " + " | ".join(cells) + " |")
    return lines + [""]


def en_section(ens):
    lines = ["## The enable: does each cell start without an EN edge?", "",
             f"At {osc.ENSTART_CORNER}, {' and '.join(f'{v * 1e3:g} mV' for v in osc.ENSTART_VDDS)}: the DC operating "
             "point with EN high, then a transient from it with EN high throughout (no EN edge), its length by the "
             f"bench's rule for the stated period at that VDD ({osc.PERIODS + osc.SKIP + 2} stated periods after the half "
             f"period and the 20th that a point with an EN edge gives EN's delay and rise, four times longer up to {osc.MAX_EXT} more times while fewer than "
             f"{osc.PERIODS} periods are seen); the "
             f"cell starts when Y gives at least {osc.PERIODS} full periods after the first {osc.SKIP} crossings of "
             "VDD/2. 'leaves' is the first time Y is a tenth of VDD away from its DC value.", ""]
    for item in EN_ITEMS:
        r = ens[item]
        d = r["data"]
        needed, reason = osc.en_reason(d["cell"], d["points"])
        lines += [f"### {d['cell']} (record {osc.STEP}/{item}: {r['verdict']})", "", reason, "",
                  "| VDD (mV) | DC point with EN high (mV) | supply current there | starts | periods | leaves after | "
                  "Y moved at most | transient |",
                  "|---|---|---|---|---|---|---|---|"]
        for p in d["points"]:
            nets = ", ".join(f"{n} {x * 1e3:.4g}" for n, x in p["dc_v"].items())
            leave = "-" if p["t_leave_s"] is None else osc.si(p["t_leave_s"], "s")
            lines.append(f"| {mv(p['vdd_v'])} | {nets} | {amps(p['dc_idd_a'])} | {'yes' if p['starts'] else 'no'} | "
                         f"{p['periods']} | {leave} | "
                         f"{osc.si(p['y_dev_v'], 'V')} | {osc.si(p['tstop_s'], 's')} |")
        lines.append("")
    return lines


def build(recs, cap, ens):
    lines = ["# Oscillators: frequency, swing and supply current against VDD", "",
             f"Written by {MAKE} (oscillators/osc.py, oscillators/report.py) from its records; every figure names its "
             f"record, `build/record/{osc.STEP}/<item>.json`. The cells' extracted (R+C) netlists, models "
             f"build/models/sky130_<corner>.spice, {osc.TEMP_C:g} C. One ngspice session a cell and corner: EN low at "
             "the operating point, EN raised, the first two crossings of VDD/2 of Y skipped, then the frequency over "
             f"at least {osc.PERIODS} full periods (both edges of Y), the swing of Y (max - min over those periods) and "
             "the mean supply current over them; Y drives one unit inverter on a supply of its own. 'EN low' is the "
             "supply current at the operating point with EN low. A point that does not oscillate shows the mean "
             "current over the second half of its last transient.", "",
             "## Summary", "",
             "| cell | corner | record | verdict | stated lowest VDD (mV) | lowest with the swing bound, measured (mV) | "
             "swing bound | frequency at 1.8 V | supply current, EN high, at 60 mV | at 100 mV | at 1.8 V | EN low at 60 mV | "
             "EN low at 1.8 V |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for item in ITEMS:
        d = recs[item]["data"]
        top = next((p for p in d["points"] if abs(p["vdd_v"] - 1.8) < 1e-9), None)
        ca, sa = d["current_a"], d["standby_a"]
        by = {osc.vkey(p["vdd_v"]): p for p in d["points"]}

        def enabled(v):
            # a point that does not oscillate says so beside its current
            return amps(ca[v]) + ("" if by.get(v, {}).get("oscillates") else " (no oscillation)")
        lines.append(f"| {d['cell']} | {d['corner']} | {osc.STEP}/{item} | {recs[item]['verdict']} | "
                     f"{mv(d['lowest_vdd_v'])} | {'-' if d['lowest_measured_v'] is None else mv(d['lowest_measured_v'])} | "
                     f"{d['swing_bound']:g} | {hz(top.get('freq_hz') if top else None)} | {enabled('0.06')} | "
                     f"{enabled('0.1')} | {enabled('1.8')} | {amps(sa['0.06'])} | {amps(sa['1.8'])} |")
    lines += [""]
    lines += en_section(ens)
    lines += cap_section(cap)
    lines += ["## Frequency, swing and current against VDD", ""]
    for item in ITEMS:
        lines += item_section(item, recs[item])
    return "\n".join(lines).rstrip() + "\n"


def cmd_report(a):
    t0 = time.time()
    recs = {}
    for item in ITEMS + EN_ITEMS + [CAP_ITEM]:
        try:
            recs[item] = record.load(osc.STEP, item)
        except record.RecordError as e:
            sys.exit(f"report: {e}")
    text = build({k: recs[k] for k in ITEMS}, recs[CAP_ITEM], {k: recs[k] for k in EN_ITEMS})
    out = pathlib.Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    if a.record:
        files = [record.folder() / osc.STEP / f"{i}.json" for i in ITEMS + EN_ITEMS + [CAP_ITEM]]
        bad = [i for i in ITEMS + EN_ITEMS + [CAP_ITEM] if recs[i]["verdict"] != "pass"]
        record.write(osc.STEP, a.record, "fail" if bad else "pass", {"items": len(files), "failed": len(bad)},
                     files + record.loaded_code((HERE,)), [out], {"failed": bad}, t0)
        if bad:
            sys.exit(f"report: items not passed: {', '.join(bad)}")
    print(f"report: {out}")
    return 0


def cmd_draft(a):
    res = pathlib.Path(a.results)
    st = osc.stated(a.stated)
    out = ["# Draft of stated.toml's tables from the measurement files in " + str(res) + ": an edit of stated.toml "
           "made from it is committed with the run it comes from."]
    for c in osc.CELLS:
        bound = st["cells"].get(c, {}).get("swing_bound", a.swing)
        out += ["", f"[{c}]", f"swing_bound = {bound:g}"]
        for k in osc.CORNERS:
            f = res / f"{c}_{k}.json"
            if not f.exists():
                out += [f"# {c} at {k}: no measurement {f}"]
                continue
            d = json.loads(f.read_text())
            pts = d.get("points") or []
            lo = osc.lowest_measured(pts, bound)
            out += ["", f"[{c}.{k}]", f"# measured by {MAKE}, record {osc.STEP}/{c}_{k} ({netname(d.get('netlist'))})",
                    f"lowest_vdd_v = {lo if lo is not None else 'nan'}", f"[{c}.{k}.freq_hz]"]
            out += [f'"{osc.vkey(p["vdd_v"])}" = {p["freq_hz"]:.6g}' for p in pts
                    if lo is not None and p["vdd_v"] >= lo - 1e-9 and p.get("freq_hz")]
    pathlib.Path(a.out).write_text("\n".join(out) + "\n")
    print(f"stated-draft: {a.out}")
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("report")
    r.add_argument("--out", required=True)
    r.add_argument("--record")
    s = sub.add_parser("stated-draft")
    s.add_argument("--results", required=True)
    s.add_argument("--stated", default=str(HERE / "stated.toml"))
    s.add_argument("--swing", type=float, default=0.5, help="bound where stated.toml states none")
    s.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    return cmd_report(a) if a.cmd == "report" else cmd_draft(a)


if __name__ == "__main__":
    sys.exit(main())

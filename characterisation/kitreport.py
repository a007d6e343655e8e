"""The kit comparison's report (kitcmp.py `report`): markdown from the pair, device and extraction figures.

Deterministic text (figures to three significant digits, no times or paths of this machine), so the
committed characterisation/reports/kit_comparison.md can be compared with a fresh one byte for byte.
"""
import difflib
import math
import pathlib
import re

import fo4lib
import kitcmp
from common import CharError

PREFIX = ((1e-18, "a"), (1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "µ"), (1e-3, "m"), (1.0, ""))


def sig(x, n=3):
    """x to n significant digits, trailing zeros kept ('1.50', '132', '0.0123'); large numbers whole."""
    if x == 0 or not math.isfinite(x):
        return f"{x:g}"
    if abs(x) >= 10 ** n:
        return f"{round(x, n - 1 - int(math.floor(math.log10(abs(x))))):.0f}"
    s = format(x, f"#.{n}g")
    return s.rstrip(".") if "e" not in s else s


def eng(x, unit, n=3):
    """x in SI prefixes: 1.32e-10, 's' -> '132 ps'."""
    if x == 0:
        return f"0 {unit}"
    for scale, p in reversed(PREFIX):
        if abs(x) >= scale * (1 - 5e-4 * 10 ** (3 - n)):
            return f"{sig(x / scale, n)} {p}{unit}"
    scale, p = PREFIX[0]
    return f"{sig(x / scale, n)} {p}{unit}"


def share(x):
    return "< 0.01 %" if x < 1e-4 else f"{sig(100 * x, 2)} %"


def row(what, v, ours, kit, unit):
    r = ours / kit if kit else math.nan
    return f"| {what} | {v} | {eng(ours, unit)} | {eng(kit, unit)} | {sig(r)} |"


def hvt_range(dev):
    """(least, most) older/combined ratio of the kit's hvt PMOS current below 1 V."""
    cur = dev["currents"]
    r = [cur["ngspice"]["pfet_01v8_hvt@kit"][f"{v:g}"] / cur["combined"]["pfet_01v8_hvt@kit"][f"{v:g}"]
         for v in dev["vdds"] if v < 1.0]
    return min(r), max(r)


def pair_table(p, dev):
    o, k = p["sides"]["ours"], p["sides"]["kit"]
    pin = o["pins"][0]
    lines = [f"## {o['cell']} beside {k['cell']}", "",
             f"| quantity | VDD | {o['cell']} | {k['cell']} | ours/kit |", "|---|---|---|---|---|",
             f"| area (LEF SIZE) | | {sig(o['area']['area'])} µm² ({o['area']['w']:g} x {o['area']['h']:g}) | "
             f"{sig(k['area']['area'])} µm² ({k['area']['w']:g} x {k['area']['h']:g}) | "
             f"{sig(o['area']['area'] / k['area']['area'])} |"]
    for v in p["vdds"]:
        key, vv = f"{v:g}", f"{v:g} V"
        fo, fk = o["fo4"][key], k["fo4"][key]
        lo, lk = o["leakage"][key], k["leakage"][key]
        lines += [row("FO4 delay, output rise", vv, fo["rise"], fk["rise"], "s"),
                  row("FO4 delay, output fall", vv, fo["fall"], fk["fall"], "s"),
                  row("FO4 delay, mean", vv, fo["mean"], fk["mean"], "s"),
                  row("energy per transition (cycle / 2)", vv, fo["energy"], fk["energy"], "J"),
                  row("  of it without the static power", vv, fo["energy_switching"], fk["energy_switching"], "J"),
                  row(f"leakage (mean over {pin} = 0, 1)", vv, lo["mean"], lk["mean"], "W")]
    lo, hi = hvt_range(dev)
    lows = " and ".join(f"{v:g}" for v in p["vdds"] if v < 1.0)
    lines += ["", f"At {lows} V the kit's pull-up is its hvt PMOS, which draws {sig(lo, 2)} to {sig(hi, 2)} times "
              "as much current in the older ngspice models as in `combined` (the models section below): its "
              "figures and the ratios there are those of `combined`.",
              "", "Bench figures (the report's bench section defines them):", "",
              "| VDD | cycle | input transition at the cell, for the output rise / fall (ours; kit) | measured FO4 "
              "load (ours; kit) | static share of the cycle's energy (ours; kit) |", "|---|---|---|---|---|"]
    for v in p["vdds"]:
        key = f"{v:g}"
        fo, fk = o["fo4"][key], k["fo4"][key]
        lines.append(f"| {v:g} V | {eng(fo['cycle_s'], 's')} | "
                     f"{eng(fo['tin_rise'], 's')} / {eng(fo['tin_fall'], 's')}; "
                     f"{eng(fk['tin_rise'], 's')} / {eng(fk['tin_fall'], 's')} | "
                     f"{eng(fo['load_rise_f'], 'F')}; {eng(fk['load_rise_f'], 'F')} | "
                     f"{share(fo['static_share'])}; {share(fk['static_share'])} |")
    return lines


def model_note(dev):
    cur, geo = dev["currents"], dev["geometry"]
    lines = ["## The models: the kit's hvt PMOS in the combined and the older model sets", "",
             "The kit's cells use `sky130_fd_pr__pfet_01v8_hvt` for their PMOS, ours `pfet_01v8` and `nfet_01v8`. "
             "Every deck here loads the kit's `combined` models through characterisation/models.py (section tt, "
             "which keeps the hvt device: its entry includes the continuous models that define it, and the runs "
             "below read it from there). Drain current at |Vgs| = |Vds| = V, source and body at 0, 25 C, each "
             "device at our unit W/L and the kit's (the devices of each side's inv_1, their extracted diffusion "
             "areas), in `combined` (models.py, tt) and in the older `$PDK_ROOT/sky130A/libs.tech/ngspice/"
             "sky130.lib.spice` tt (loaded as a new user would):", "",
             "| device | W/L (µm) | V | combined | older ngspice | older / combined |", "|---|---|---|---|---|---|"]
    worst = {}
    for key in cur["combined"]:
        d, side = key.split("@")
        g = geo[side][d[0]]
        for v in dev["vdds"]:
            c, o = cur["combined"][key][f"{v:g}"], cur["ngspice"][key][f"{v:g}"]
            lines.append(f"| {d} | {g['w']:g}/{g['l']:g} ({side}) | {v:g} | {eng(c, 'A')} | {eng(o, 'A')} | "
                         f"{sig(o / c)} |")
            worst.setdefault(key, []).append((v, o / c))
    lo, hi = hvt_range(dev)
    ours = [abs(r - 1) for key in ("nfet_01v8@ours", "pfet_01v8@ours") for _, r in worst[key]]
    lines += ["", f"At 0.2 and 0.4 V the kit's hvt PMOS (at its W/L) draws {sig(lo, 2)} to {sig(hi, 2)} "
              "times as much current in the older models as in `combined`; our devices at our W/L differ by at most "
              f"{sig(100 * max(ours), 2)} % "
              "between the two. The kit's pull-up is that device: its figures at 0.4 and 0.2 V above, and the "
              "ratios there, are those of the `combined` models."]
    return lines


def bench_text(pairs):
    tus = {name: p["t_unit"] for name, p in pairs.items()}
    per_tu = [f[e] / p["t_unit"][v] for p in pairs.values() for s in p["sides"].values() for v, f in s["fo4"].items()
              for e in ("rise", "fall")]
    lines = ["## The bench", "",
             "- Extraction: each of the four cells extracted by our own Magic run from its GDS (ours: the GDS "
             "sign-off's drc step wrote; the kit's: `libs.ref/sky130_fd_sc_hd/gds`), sign-off's recipe "
             "(signoff/pex.py `extract`: R+C by extresist, run on the .ext with its capacitors sorted so that every "
             "run and folder gives the same netlists; the coupling it counts twice taken off, capacitors in one "
             "order). The kit's netlists stay under build/.",
             "- Area: the LEF SIZE (ours views/lef/swalt.lef, the kit's `libs.ref/sky130_fd_sc_hd/lef`).",
             "- FO4: a ramp drives a copy of the cell (the shaping copy), which drives the cell under test and three "
             "more copies; the cell under test drives four copies of itself through a 0 V source (the charge into "
             "them gives the measured FO4 load); each of those seven copies drives four copies (the C-only netlist "
             "extracted with the cell) with open outputs, so each load's input sees an FO4 stage's Miller charge. "
             "Delays 50 % to 50 % from the cell's input to its output, input transitions 20-80 % at the cell's "
             "input. tt models, 25 C.",
             "- Energy per transition: the energy drawn from the DUT's supplies (VPWR and VPB, its own sources) over "
             "one full input cycle (rise, hold, fall, hold), halved. Beside it, the same less the static power of "
             "each input level (the DUT's supply power late in that level's hold, settled) over the time it is "
             "held (from the input's 50 % crossings); the bench rows give the static share. The decks sit VDD "
             "lower (ground rail at -VDD, supplies at 0 V), where the supply currents resolve fA.",
             "- Leakage: supply power (VPWR and VPB) of the cell alone with its input at each rail, operating point "
             "at gmin 1e-22 S (the deck shifted VDD down, as the characteriser's), mean of the two input levels.",
             "- Time scales with the supply: t_u = 1 fF x VDD / I_weak, I_weak the smallest drain current of the "
             "pair's devices (the table above, `combined`) at |Vgs| = |Vds| = VDD. Both cells of a pair share "
             f"t_u, so they run one input cycle: the input ramp lasts {kitcmp.RAMP_TU:g} t_u, each hold "
             f"{kitcmp.HOLD_TU:g} t_u, the longest time step is {kitcmp.STEP_TU:g} t_u. The FO4 delays came out "
             f"at {sig(min(per_tu), 2)} to {sig(max(per_tu), 2)} t_u. When the bench was set up, holds of 50 t_u "
             "failed the settle gate (our cells at 1.8 V), and a quarter of the step moved the delays by less than "
             "0.2 %, the cycle's charge by less than 0.12 % and the input transitions by less than 2 %. The settle "
             f"gate: at the end of each hold the cell's output lies within {kitcmp.SETTLE * 100:g} % of VDD of its "
             "operating point at that input (computed in the same deck), and the operating points within "
             f"{kitcmp.SWING * 100:g} % of VDD of the rails. Transients at gmin 1e-18 S (1e-15 S moved the low-VDD "
             "cycles' charge by up to 1.2 %), abstol " + abstols(pairs) + ".", "",
"| pair | " + " | ".join(f"t_u at {v:g} V" for v in kitcmp.VDDS) + " |",
             "|---|" + "---|" * len(kitcmp.VDDS)]
    for name, tu in tus.items():
        lines.append(f"| {name} | " + " | ".join(eng(tu[f'{v:g}'], 's') for v in kitcmp.VDDS) + " |")
    return lines


def abstols(pairs):
    """'1e-15 A at 1.8 V, 1e-17 A at 0.4 and 0.2 V' from the decks' settings."""
    by = {}
    for p in pairs.values():
        for s in p["sides"].values():
            for v, b in s["bench"].items():
                by.setdefault(b["abstol"], [])
                if v not in by[b["abstol"]]:
                    by[b["abstol"]].append(v)
    return ", ".join(f"{a:g} A at {' and '.join(vs)} V" for a, vs in sorted(by.items(), reverse=True))


def check_line(c):
    who = f"{c['cell']} at {c['vdd']:g} V against {c['lib']}"
    if not c["switches"]:
        return f"- {who}: the file marks it not switching ({c['reason']}): not compared."
    r, f = c["edges"]["rise"], c["edges"]["fall"]
    out = " (outside the table: extended)" if not (r["inside"] and f["inside"]) else ""
    return (f"- {who}: rise {eng(r['measured_s'], 's')} against {eng(r['file_s'], 's')} ({sig(c['ratio_rise'])}), "
            f"fall {eng(f['measured_s'], 's')} against {eng(f['file_s'], 's')} ({sig(c['ratio_fall'])}), at input "
            f"transitions {eng(r['slew_s'], 's')} / {eng(f['slew_s'], 's')} and loads {eng(r['load_f'], 'F')} / "
            f"{eng(f['load_f'], 'F')}{out}; mean {sig(c['ratio_mean'])}: "
            f"{'pass' if c['pass'] else 'FAIL'} (gate {1 - c['gate']:g} to {1 + c['gate']:g})")


def sanity_text(pairs):
    lines = ["## Sanity check of the bench against the Liberty files", "",
             f"The mean of the rise and fall FO4 delays must lie within {fo4lib.GATE * 100:g} % of the mean the file "
             "gives at the same input transitions and load (each table read bilinearly at the transition measured "
             "at the cell's input and the load 4 x the file's capacitance of the cell's input for that edge, "
             "rise_capacitance for the output rising, fall_capacitance for falling; no wiring, the bench has "
             "none). The kit's cells against its tt_025C_1v80 file; ours against views/lib at every supply a file "
             "is there for. Each edge's ratio is given beside the mean's.", ""]
    for name, p in pairs.items():
        for c in p["checks"]:
            lines.append(check_line(c))
        have = {c["vdd"] for c in p["checks"] if c["side"] == "ours"}
        for v in kitcmp.VDDS:
            if v not in have:
                lines.append(f"- {p['cells']['ours']} at {v:g} V: views/lib/{kitcmp.our_lib(v).name} is not there "
                             "yet; checked once it is.")
    return lines


def text(pairs, dev):
    lines = ["# The SWALT cells beside the kit's (sky130_fd_sc_hd)", "",
             "Made by `make kit-comparison` (characterisation/kitcmp.py, kitreport.py; records kitcmp/*): do not "
             "edit. tt models (`combined`, through characterisation/models.py), 25 C; every cell extracted by our "
             "own Magic run from its GDS; ratios are ours / kit. The bench and its sanity check are described "
             "below the tables.", ""]
    for p in pairs.values():
        lines += pair_table(p, dev) + [""]
    lines += model_note(dev) + [""] + bench_text(pairs) + [""] + sanity_text(pairs)
    return "\n".join(lines) + "\n"


def write(out, copy=None):
    out = pathlib.Path(out)
    pairs = {n: kitcmp.read_json(out / f"pair_{n}.json") for n in kitcmp.PAIRS}
    dev = kitcmp.read_json(out / "devices.json")
    bad = [f"{n}: {e}" for n, p in pairs.items() for e in p["errors"]]
    if bad:
        raise CharError("the pairs have errors: " + "; ".join(bad))
    md = out / "kit_comparison.md"
    tmp = md.with_name(md.name + ".tmp")
    tmp.write_text(text(pairs, dev))
    tmp.replace(md)
    outs = [md]
    if copy:
        copy = pathlib.Path(copy)
        copy.parent.mkdir(parents=True, exist_ok=True)
        ctmp = copy.with_name(copy.name + ".tmp")
        ctmp.write_text(md.read_text())
        ctmp.replace(copy)
        outs.append(copy)
    ins = [out / f"pair_{n}.json" for n in pairs] + [out / "devices.json"]
    checks = [c for p in pairs.values() for c in p["checks"]]
    data = {"checks": len(checks), "compared": sum(1 for c in checks if c["switches"]),
            "ratios": {n: {"area": p["sides"]["ours"]["area"]["area"] / p["sides"]["kit"]["area"]["area"],
                           **{f"fo4_{v:g}": p["sides"]["ours"]["fo4"][f"{v:g}"]["mean"] /
                              p["sides"]["kit"]["fo4"][f"{v:g}"]["mean"] for v in p["vdds"]}}
                       for n, p in pairs.items()}}
    return ins, outs, data, {"pairs": len(pairs), "checks": len(checks)}


# ---------------------------------------------------------------- the committed report against a fresh one
QUANTITIES = ("FO4 delay, output rise", "FO4 delay, output fall", "FO4 delay, mean",
              "energy per transition (cycle / 2)", "  of it without the static power", "leakage (mean over")
SECTIONS = ("## The models: the kit's hvt PMOS in the combined and the older model sets", "## The bench",
            "## Sanity check of the bench against the Liberty files")
FIGURE = re.compile(r"-?[0-9]+(\.[0-9]+)? [afpnµm]?[sJW]")   # eng(): '842 µs', '1.46 pW', '0 J'
RATIO = re.compile(r"-?[0-9]+(\.[0-9]+)?")                   # sig() of a ratio of two figures


def missing(text):
    """What a whole report holds and `text` lacks: the title, each pair's section with its area row, one row of
    every quantity at every supply (ours, the kit's and their ratio each a figure) and one bench row at every
    supply, and the sections after the pairs."""
    lines = text.splitlines()
    out = [] if lines[:1] == ["# The SWALT cells beside the kit's (sky130_fd_sc_hd)"] else ["the title line"]
    heads = [k for k, l in enumerate(lines) if l.startswith("## ")] + [len(lines)]
    sections = {lines[a]: lines[a + 1:b] for a, b in zip(heads, heads[1:])}
    for ours, kit in kitcmp.PAIRS.values():
        head = f"## {ours} beside {kit}"
        rows = [l for l in sections.get(head, []) if l.startswith("|")]
        if not rows:
            out.append(f"section {head!r}")
            continue
        want = [("area", re.compile(r"\| area \(LEF SIZE\) \| \| "), None)]
        for v in kitcmp.VDDS:
            want += [(f"{q.strip().removesuffix(' (mean over')} at {v:g} V",
                      re.compile(rf"\| {re.escape(q)}[^|]* \| {v:g} V \| "), q) for q in QUANTITIES]
            want.append((f"bench row at {v:g} V", re.compile(rf"\| {v:g} V \| "), None))
        for what, pat, q in want:
            found = [r for r in rows if pat.match(r)]
            if len(found) != 1:
                out.append(f"{head}: {len(found)} rows of {what}, not one")
            elif q is not None:
                cells = [c.strip() for c in found[0].strip().strip("|").split("|")]
                if len(cells) != 5 or not (FIGURE.fullmatch(cells[2]) and FIGURE.fullmatch(cells[3])
                                           and RATIO.fullmatch(cells[4])):
                    out.append(f"{head}: the row of {what} is not two figures and a ratio: {found[0]}")
    out += [f"section {s!r}" for s in SECTIONS if s not in sections]
    return out


def differences(committed, fresh):
    """Every difference of the committed report (path) from the fresh one the step wrote (path): what either
    lacks of a whole report (`missing`), then each line that differs. Compared as text: the extraction is the
    same in every run and folder (kitcmp.py's docstring), so the step prints the same figures on every clone,
    and a figure one unit off in its last printed digit is a difference."""
    texts, out = {}, []
    for what, path in (("committed", committed), ("fresh", fresh)):
        try:
            texts[what] = pathlib.Path(path).read_bytes().decode()  # as written: line ends too
        except (OSError, UnicodeDecodeError) as e:
            out.append(f"{what} report {path}: {e}")
    if out:
        return out
    for what, t in texts.items():
        out += [f"{what} report lacks {m}" for m in missing(t)]
    c, f = texts["committed"].splitlines(), texts["fresh"].splitlines()
    for tag, i1, i2, j1, j2 in difflib.SequenceMatcher(None, c, f, autojunk=False).get_opcodes():
        if tag != "equal":
            out.append(f"committed line {i1 + 1}: {c[i1:i2]} / fresh line {j1 + 1}: {f[j1:j2]}")
    if not out and texts["committed"] != texts["fresh"]:
        out.append("the reports differ in their line ends")
    return out

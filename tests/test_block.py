"""The SWALT test block (block/): eight swalt_inv_1 in a chain through OpenROAD-flow-scripts on our
own platform, then STA at each block corner, Magic and KLayout DRC, LVS and Icarus simulation.

`make block` runs each step once and writes its record (build/record/block-*/, record/record.py);
the tests of the real block read those records (a missing or stale one fails) and print their figures.
Each gate is also shown on both sides of its limit: just inside passes, just past fails. Those cases
run the step's own script on copies (or with another SDC/SPEF/CDL) in the test's tmp_path, reading the
flow's results in build/block/ and writing nothing there.
"""
import json
import math
import os
import re
import subprocess
import sys

import pytest

from conftest import PDK_ROOT, ROOT, rec, record

BUILD = ROOT / "build" / "block"
RES = BUILD / "flow" / "results" / "swalt" / "inv_chain" / "base"
SCRIPTS = ROOT / "block" / "scripts"
SDC = ROOT / "block" / "constraint.sdc"
LEF = ROOT / "views" / "lef" / "swalt.lef"
sys.path.insert(0, str(SCRIPTS))
sys.path.insert(0, str(ROOT / "rules"))
CORNERS = re.search(r"^STA_CORNERS\s*:=\s*(.*)$", (ROOT / "block" / "Makefile").read_text(), re.M).group(1).split()


def show(r):
    print(f"--- {r.step}/{r.item}: {r.verdict} {json.dumps(r.counts)}\n{json.dumps(r.data)[:3000]}")
    return r


@pytest.fixture(scope="module")
def flow():
    """The figures of the flow's run (record block-flow); its results in build/block/ are the
    record's outputs, so they are what the flow wrote."""
    r = show(rec("block-flow", "inv_chain"))
    assert r.passed, f"block flow failed (see build/block/flow.log): {r.data.get('problems')}"
    return r.counts


@pytest.fixture(scope="module")
def sta(flow):
    """{corner: readout} of the real run at every block corner (records block-sta/<corner>)."""
    recs = {c: rec("block-sta", c) for c in CORNERS}
    assert all(r.passed for r in recs.values()), {c: r.data["failed"] for c, r in recs.items()}
    return {c: r.data["readout"] for c, r in recs.items()}


def run_sta(corner, base, work, sdc_text=None, spef=None):
    """OpenSTA and sta_check.py as `make sta-<corner>` runs them, with another SDC or SPEF; the same
    Liberty as the real run. Returns (sta_check passed, readout, sta_check output)."""
    work.mkdir(parents=True, exist_ok=True)
    sdc = work / "constraint.sdc"
    sdc.write_text(SDC.read_text() if sdc_text is None else sdc_text)
    env = dict(os.environ, SWALT_TOP="inv_chain", SWALT_LIB=base["libraries"][0]["file"],
               SWALT_NETLIST=str(RES / "6_final.v"),
               SWALT_SDC=str(sdc), SWALT_SPEF=str(spef or BUILD / "sta" / corner / "inv_chain.spef"))
    p = subprocess.run(["sta", "-no_init", "-exit", str(SCRIPTS / "sta.tcl")], cwd=work, env=env,
                       capture_output=True, text=True)
    (work / "sta.log").write_text(p.stdout + p.stderr + f"\nSWALT_STA_EXIT={p.returncode}\n")
    c = subprocess.run([sys.executable, str(SCRIPTS / "sta_check.py"), "--corner", corner,
                        "--log", str(work / "sta.log"), "--rcx-log", str(BUILD / "sta" / corner / "rcx.log"),
                        "--json", str(work / "readout.json")], capture_output=True, text=True)
    return c.returncode == 0, json.loads((work / "readout.json").read_text()), c.stdout


def sdc_set(text, prefix, value):
    """The SDC with the number after `prefix` (a regex for the start of one line) set to value."""
    new, n = re.subn(rf"^({prefix})\S+", rf"\g<1>{value}", text, flags=re.M)
    assert n == 1, prefix
    return new


def test_tap_pitch_from_latchup_rule():
    """The tap bound is derived from latchup.max; the placement pitch keeps a site of margin below it."""
    from make_platform import tap_pitch
    from rules import Rules
    r = Rules()
    tap_w = r["site.width"]
    pitch, p_max = tap_pitch(r, tap_w)
    print(f"tap pitch {pitch} um, bound {p_max} um (latchup.max {r['latchup.max']})")
    # at the bound, the farthest logic diffusion (midway) sits exactly latchup.max from a tap's diffusion
    assert abs((p_max - tap_w) / 2 + r["edge.inset.diff"] - r["latchup.max"]) < 1e-9
    # at the placement pitch it sits at least half a site closer
    worst = (pitch - tap_w) / 2 + r["edge.inset.diff"]
    assert worst <= r["latchup.max"] - r["site.width"] / 2 + 1e-9
    assert abs(pitch / r["site.width"] - round(pitch / r["site.width"])) < 1e-9
    assert p_max - 2 * r["site.width"] < pitch < p_max  # a margin, but not needlessly dense


def _tap_row_def(gap_um, path):
    """A one-row DEF: two swalt_tap `gap_um` apart (left edge to left edge) with an inverter midway."""
    from rules import Rules
    r = Rules()
    dbu, h, site = 1000, round(r["cell.height"] * 1000), r["site.width"]
    x0 = round(10 * site * dbu)
    x1 = x0 + round(gap_um * dbu)
    mid = x0 + round(round(gap_um / 2 / site) * site * dbu)
    path.write_text(f"""VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps ;
UNITS DISTANCE MICRONS {dbu} ;
DIEAREA ( 0 0 ) ( {x1 + x0} {3 * h} ) ;
COMPONENTS 3 ;
    - TAP_L swalt_tap + FIXED ( {x0} {h} ) N ;
    - u0 swalt_inv_1 + PLACED ( {mid} {h} ) N ;
    - TAP_R swalt_tap + FIXED ( {x1} {h} ) N ;
END COMPONENTS
END DESIGN
""")
    return path


@pytest.mark.parametrize("case,passes", [("at_bound", True), ("bound_plus_grid", False),
                                         ("sites_within", True), ("one_site_past", False)])
def test_tap_check_cases(case, passes, tmp_path):
    """Synthetic rows (written here from the rule table): a tap distance at the latch-up bound passes,
    one grid step past fails; the widest whole number of sites within it passes, one site more fails."""
    from make_platform import tap_pitch
    from rules import Rules
    r = Rules()
    _, p_max = tap_pitch(r, r["site.width"])
    on_sites = math.floor(p_max / r["site.width"] + 1e-9) * r["site.width"]
    gap = {"at_bound": p_max, "bound_plus_grid": p_max + r["grid"], "sites_within": on_sites,
           "one_site_past": on_sites + r["site.width"]}[case]
    d = _tap_row_def(gap, tmp_path / f"{case}.def")
    p = subprocess.run([sys.executable, str(SCRIPTS / "flow_figures.py"), "--taps", str(d), "--lef", str(LEF)],
                       capture_output=True, text=True)
    print(f"tap distance {gap:.3f} um (bound {p_max} um)\n", p.stdout, p.stderr)
    assert (p.returncode == 0) == passes


def test_tap_check_routed_def_one_tap_removed(flow, tmp_path):
    """The routed DEF with one tap removed: the removal that leaves the widest gap fails, one that
    leaves a gap within the bound passes (just inside, on real placement)."""
    from flow_figures import taps_by_row
    text = (RES / "6_final.def").read_text()
    gaps = []  # (gap left by removing this tap, tap name)
    for y, insts in taps_by_row(text).items():
        taps = sorted((x, n) for x, n, m in insts if m == "swalt_tap" and not n.startswith("FILLER"))
        for (xa, _), (xb, name), (xc, _) in zip(taps, taps[1:], taps[2:]):
            gaps.append((round(xc - xa, 4), name))
    bound = float(flow["tap_pitch_limit_um"])
    outside = max(gaps)
    inside = max((g for g in gaps if g[0] <= bound), default=None)
    print(f"bound {bound} um; removals: {sorted(gaps)}")
    for (gap, name), passes in ((outside, False), (inside, True)):
        if gap is None:
            continue
        d = tmp_path / f"no_{name}.def"
        d.write_text(re.sub(rf"^\s*-\s+{re.escape(name)}\s.*\n", "", text, count=1, flags=re.M))
        assert d.read_text() != text
        p = subprocess.run([sys.executable, str(SCRIPTS / "flow_figures.py"), "--taps", str(d),
                            "--lef", str(LEF)], capture_output=True, text=True)
        print(f"without {name}: gap {gap} um\n{p.stdout}{p.stderr}")
        assert (p.returncode == 0) == passes
    assert outside[0] > bound and inside is not None


def test_flow_routes_clean(flow):
    print(flow)
    assert flow["route_drc_errors"] == 0
    assert flow["antenna_nets"] == 0
    assert flow["wirelength_um"] > 0
    # the routed taps sit at the placement pitch, which keeps its margin below the latch-up bound
    assert flow["tap_pitch_max_um"] <= flow["tap_pitch_placed_um"] + 1e-6
    assert flow["tap_pitch_placed_um"] < flow["tap_pitch_limit_um"]


@pytest.mark.parametrize("key", ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"])
def test_route_gates_both_sides(flow, key):
    """The router's DRC and antenna counts of the real run: 0 passes, 1 (just past) fails."""
    from flow_figures import route_check
    logs = BUILD / "flow" / "logs" / "swalt" / "inv_chain" / "base"
    route, rep = (json.loads((logs / f).read_text()) for f in ("5_2_route.json", "6_report.json"))
    assert route[key] == 0 and route_check(route, rep)[0]
    assert not route_check(dict(route, **{key: 1}), rep)[0]


def test_no_kit_cells():
    r = show(rec("block-kitcheck", "inv_chain"))
    assert r.passed
    assert r.counts["foreign_cells"] == 0 and r.counts["kit_files_in_platform"] == 0
    assert set(r.data["masters"]) == {"swalt_inv_1", "swalt_tap"}


@pytest.mark.parametrize("where", ["6_final.v", "6_final.def"])
def test_kitcheck_catches_a_kit_cell(flow, tmp_path, where):
    """A copy of the routed results with one instance's master renamed to a kit cell must fail the
    kit check (the unchanged copy passes, so only the rename decides)."""
    import shutil
    for f in ("1_synth.v", "1_2_yosys.v", "6_final.v", "6_final.def", "6_final.gds"):
        if (RES / f).exists():
            shutil.copy(RES / f, tmp_path / f)
    run = lambda: subprocess.run([sys.executable, str(SCRIPTS / "kitcheck.py"), str(tmp_path),  # noqa: E731
                                  str(BUILD / "platform")], capture_output=True, text=True)
    p = run()
    assert p.returncode == 0, p.stdout + p.stderr
    text = (tmp_path / where).read_text()
    pat = r"^(\s*)swalt_inv_1(\s)" if where.endswith(".v") else r"^(\s*-\s+\S+\s+)swalt_inv_1(\s)"
    new, n = re.subn(pat, r"\1sky130_fd_sc_hd__inv_1\2", text, count=1, flags=re.M)
    assert n == 1, f"no swalt_inv_1 instance found in {where}"
    (tmp_path / where).write_text(new)
    p = run()
    print(p.stdout)
    assert p.returncode == 1 and "FOREIGN_CELLS=1 sky130_fd_sc_hd__inv_1" in p.stdout


def test_sta():
    for corner in CORNERS:
        r = show(rec("block-sta", corner))
        w = r.data["readout"]["worst"]
        assert r.passed, r.data["failed"]
        assert r.counts["warnings"] == 0
        assert w["worst_slack_max_ns"] > 0 and w["worst_slack_min_ns"] > 0


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_gates_just_past(sta, corner, tmp_path):
    """Every slack and limit gate of sta_check.py at this corner, on the routed block: the constraint
    moved so that the worst figure sits just inside (passes) and just past (fails) its limit."""
    base = sta[corner]
    w = base["worst"]
    sdc = SDC.read_text()
    period = base["clocks"]["vclk"]["period_ns"]
    od_min = base["output_delay"]["out"]["min_rise"]
    s, h = w["worst_slack_max_ns"], w["worst_slack_min_ns"]
    cases = []  # (gate, setting, SDC, passes, readout key, expected figure)
    for d in (-0.001, 0.001):  # slack -1 ps / +1 ps
        cases.append(("setup slack", f"period {period - s + d:.6f}",
                      sdc_set(sdc, r"create_clock .*-period ", f"{period - s + d:.6f}"), d > 0,
                      "worst_slack_max_ns", d))
        cases.append(("hold slack", f"output delay -min {od_min - h + d:.6f}",
                      sdc + f"set_output_delay -min {od_min - h + d:.6f} -clock vclk [all_outputs]\n",
                      d > 0, "worst_slack_min_ns", d))
    for d in (-0.001, 0.001):  # max_transition 1 ps below / above the worst slew
        cases.append(("max_transition", f"{w['slew'] + d:.6f} (worst slew {w['slew']} at {w['slew_pin']})",
                      sdc_set(sdc, "set_max_transition ", f"{w['slew'] + d:.6f}"), d > 0, "slew", w["slew"]))
    for d in (-0.00001, 0.00001):  # max_capacitance 0.01 fF below / above the worst capacitance
        cases.append(("max_capacitance",
                      f"{w['capacitance'] + d:.6f} (worst {w['capacitance']} at {w['capacitance_pin']})",
                      sdc_set(sdc, "set_max_capacitance ", f"{w['capacitance'] + d:.6f}"), d > 0,
                      "capacitance", w["capacitance"]))
    f = int(w["fanout"])
    for lim in (f - 1, f):  # max_fanout one below / at the worst fanout
        cases.append(("max_fanout", f"{lim} (worst {f} at {w['fanout_pin']})",
                      sdc_set(sdc, "set_max_fanout ", str(lim)), lim >= f, "fanout", f))
    bad = []
    for i, (gate, setting, text, passes, key, figure) in enumerate(cases):
        ok, r, out = run_sta(corner, base, tmp_path / f"case{i}", text)
        got = r["worst"].get(key)
        print(f"{corner} {gate}: {setting} -> {key} {got} -> {'PASS' if ok else 'FAIL'}")
        if ok != passes:
            bad.append(f"{gate} {setting}: sta_check {'passed' if ok else 'failed'}\n{out}")
        if got is None or abs(got - figure) > 2e-6:
            bad.append(f"{gate} {setting}: {key} is {got}, meant {figure}")
    assert not bad, "\n".join(bad)


def test_sta_warning_gate(sta, tmp_path):
    """No OpenSTA warning is expected, so one fails the run: an SDC naming a port the block lacks."""
    corner = CORNERS[0]
    ok, _, out = run_sta(corner, sta[corner], tmp_path / "inside")
    print(out)
    assert ok
    text = SDC.read_text() + "set_input_delay 4.0 -clock vclk [get_ports no_such_port]\n"
    ok, r, out = run_sta(corner, sta[corner], tmp_path / "outside", text)
    print(out)
    assert not ok
    assert re.search(r"^STA_WARNINGS=[1-9]", out, re.M)
    assert r["worst"]["worst_slack_max_ns"] > 0  # the warning alone fails it


def test_sta_annotation_gate(sta, tmp_path):
    """Every driver must be annotated by the SPEF: the SPEF without one net fails."""
    corner = CORNERS[0]
    spef = (BUILD / "sta" / corner / "inv_chain.spef").read_text()
    cut, n = re.subn(r"^\*D_NET \*5 .*?^\*END\s*$", "", spef, count=1, flags=re.M | re.S)
    assert n == 1
    (tmp_path / "cut.spef").write_text(cut)
    ok, r, out = run_sta(corner, sta[corner], tmp_path / "outside", spef=tmp_path / "cut.spef")
    print(out)
    assert not ok and r["unannotated_drivers"] == 1


def test_drc_magic():
    r = show(rec("block-drc-magic", "inv_chain"))
    assert r.passed
    assert r.counts["errors"] == 0 and not r.data["rules"]


def test_drc_klayout():
    r = show(rec("block-drc-klayout", "inv_chain"))
    assert r.passed
    assert r.counts["errors"] == 0 and not r.data["rules"]


def met1_rect(side):
    """(width, length) in um of the planted met1 rectangle: width one grid step below met1.width
    (outside) or at it (inside); length the shortest on the grid that meets met1.area at the narrower
    width, the same for both, so only the width differs."""
    from rules import Rules
    r = Rules()
    g = r["grid"]
    length = math.ceil(round(r["met1.area"] / (r["met1.width"] - g) / g, 6)) * g
    width = r["met1.width"] - g if side == "outside" else r["met1.width"]
    return round(width, 4), round(length, 4)


@pytest.mark.parametrize("tool", ["magic", "klayout"])
def test_drc_planted_width_both_sides(tool, flow, tmp_path):
    """Deliberate test bug on a copy of the merged GDS: a met1 rectangle out in the die margin. One grid
    step below met1.width it is reported by the tool as the width rule (m1.1) and nothing else (not the
    area rule); at met1.width it adds no error. block/scripts/drc.py runs on each copy as make runs it."""
    import klayout.db as kdb
    rules = {}
    for side in ("outside", "inside"):
        w, length = met1_rect(side)
        ly = kdb.Layout()
        ly.read(str(RES / "6_final.gds"))
        ly.cell("inv_chain").shapes(ly.layer(68, 20)).insert(kdb.DBox(1.0, 1.0, 1.0 + w, 1.0 + length))
        gds = tmp_path / f"inv_chain_met1_{side}.gds"
        ly.write(str(gds))
        tool_args = (["--magicrc", str(PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc")]
                     if tool == "magic" else
                     ["--deck", str(PDK_ROOT / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"),
                      "--threads", "1"])
        p = subprocess.run([sys.executable, str(SCRIPTS / "drc.py"), tool, "--gds", str(gds), "--top", "inv_chain",
                            "--work", str(tmp_path / f"work_{side}"), *tool_args], capture_output=True, text=True)
        print(side, f"{w}x{length}", p.stdout, p.stderr)
        count = int(re.search(rf"^{tool.upper()}_DRC_ERRORS=(\d+)$", p.stdout, re.M).group(1))
        rules[side] = {why: int(n) for n, why in re.findall(r"^  (\d+) (.*)$", p.stdout, re.M)}
        assert sum(rules[side].values()) == count
        if side == "outside":
            assert p.returncode == 1 and count > 0
            assert rules[side] and all(re.search(r"\bm(et)?1\.1\b", x) for x in rules[side]), rules[side]
            assert f"{w}x{length}" == "0.135x0.615"
        else:
            assert p.returncode == 0 and count == 0
            assert f"{w}x{length}" == "0.14x0.615"


def test_lvs(tmp_path):
    """The check passed (record block-lvs/inv_chain): netgen ran to its final result, "Circuits match
    uniquely.", no property error, no black box; the extracted top cell holds the eight inverters.
    Its control, a deliberate test bug on a copy of the same schematic (tests/cases/
    inv_chain_lvs_swap.patch: the first and last inverters' inputs exchanged), compared with make's
    extraction of the same layout, fails on netgen's own final result, not on a run that could not be
    judged (tests/test_block_lvs.py shows such a run is never a pass)."""
    import blockrun
    from testbug import apply
    r = show(rec("block-lvs", "inv_chain"))
    assert r.passed
    assert r.data["check"] == "pass" and r.data["lvs"] == "PASS (Circuits match uniquely.)"
    assert r.data["match"] is True and r.data["property_errors"] is False and r.data["black_boxes"] == []
    assert r.data["layout_instances"] == {"swalt_inv_1": 8} and r.counts["layout_instances_swalt_inv_1"] == 8
    assert r.data["layout_fets_per_cell"]["swalt_inv_1"] == 2 and r.counts["layout_fets"] == 16
    lay, sch = BUILD / "lvs" / "inv_chain.lay.spice", BUILD / "lvs" / "inv_chain.pwr.v"
    assert record.key(lay) in r.outputs and record.key(sch) in r.outputs
    bad = apply(ROOT / "tests" / "cases" / "inv_chain_lvs_swap.patch", sch, tmp_path / "inv_chain.pwr.v")
    rc, out = blockrun.lvs("inv_chain", tmp_path / "lvs", [ROOT / "cells" / "inv_1.cdl", ROOT / "cells" / "tap.cdl"],
                           layout=lay, schematic=bad)
    assert rc == 1
    assert out["LVS"] in ("FAIL (Netlists do not match.)", "FAIL (Top level cell failed pin matching.)")


def _nmos_w(delta_steps):
    """(old, new) line of inv_1.cdl: the NMOS (XMN) line with its width moved by delta_steps grid steps."""
    from rules import Rules
    src = (ROOT / "cells" / "inv_1.cdl").read_text()
    line = re.search(r"^XMN\s.*$", src, re.M).group(0)
    assert "nfet" in line, line
    m = re.search(r"\bw=([0-9.]+)", line)
    if delta_steps == 0:
        return line, line                     # as written, not even reformatted
    w = float(m.group(1)) + delta_steps * Rules()["grid"]
    return line, line[:m.start(1)] + f"{w:.3f}" + line[m.end(1):]


@pytest.mark.parametrize("case,edit,passes", [
    ("as drawn", _nmos_w(0), True),
    ("nmos_w_plus_grid", _nmos_w(+1), False),     # one grid step (0.005 um, 0.5 % of the 1 um NMOS):
    ("nmos_w_minus_grid", _nmos_w(-1), False),    # our tolerance is 1e-4; both "match uniquely"
    ("renamed", ("swalt_inv_1", "other_inv"), False)])  # no schematic for swalt_inv_1: a black box
def test_lvs_judgement(flow, tmp_path, case, edit, passes):
    """lvs.py passes only on "Circuits match uniquely." with no property error and no black box.
    Both sides are make's (the extraction of the GDS and the Verilog written from the .odb, outputs of
    the fresh record block-lvs): only the CDL differs between the cases."""
    import blockrun
    why = {"as drawn": "PASS (Circuits match uniquely.)",
           "renamed": "FAIL (could not run: "}.get(case, "FAIL (Circuits match uniquely.; property errors)")
    lay, sch = BUILD / "lvs" / "inv_chain.lay.spice", BUILD / "lvs" / "inv_chain.pwr.v"
    outputs = rec("block-lvs", "inv_chain").outputs
    assert record.key(lay) in outputs and record.key(sch) in outputs
    src = (ROOT / "cells" / "inv_1.cdl").read_text()
    assert src.count(edit[0]) == 1
    cdl = tmp_path / "inv_1.cdl"
    cdl.write_text(src.replace(edit[0], edit[1]))
    print(f"{case}: {edit[0]!r} -> {edit[1]!r}")
    rc, out = blockrun.lvs("inv_chain", tmp_path / "lvs", [cdl, ROOT / "cells" / "tap.cdl"], layout=lay, schematic=sch)
    assert (rc == 0) == passes
    assert out["LVS"].startswith(why)


def test_simulation(tmp_path):
    """The testbench passes on the RTL and on the routed netlist (record block-sim/inv_chain). Its
    control, a deliberate test bug on a copy of the routed netlist (tests/cases/
    inv_chain_sim_drop_last.patch: the last inverter dropped, out = !in), fails every vector."""
    import blockrun
    from testbug import apply
    r = show(rec("block-sim", "inv_chain"))
    assert r.passed and r.data["tb_top"] == "tb_inv_chain"
    assert r.data["rtl"] == "PASS(32 vectors, 0 mismatches)"
    assert r.data["routed"] == "PASS(32 vectors, 0 mismatches)"
    tb = ROOT / "block" / "tb" / "tb_inv_chain.v"
    assert record.key(RES / "6_final.v") in r.inputs and record.key(tb) in r.inputs
    bad = apply(ROOT / "tests" / "cases" / "inv_chain_sim_drop_last.patch", RES / "6_final.v", tmp_path / "6_final.v")
    rc, out = blockrun.sim(tb, "tb_inv_chain", ROOT / "block" / "src" / "inv_chain.v", bad, tmp_path / "sim")
    assert rc == 1
    assert out["SIM_RTL"] == "PASS(32 vectors, 0 mismatches)"
    assert out["SIM_ROUTED"] == "FAIL(32 vectors, 32 mismatches)"

"""The first5 block (block/first5/): the first five cells as devices under test on their own supply
VDD_DUT, beside an inv_1 chain on VPWR, through OpenROAD-flow-scripts on our platform; its flow, its
two supplies as built (block/scripts/domains.py), taps, the no-kit-cell check, both DRCs and its report.
LVS and simulation: tests/test_first5_lvs_sim.py; STA: tests/test_first5_sta.py and tests/test_spec.py;
the supplies in ngspice: tests/test_first5_supply.py.

`make block` runs each step once and writes its record; the tests of the real block read the records
(a missing or stale one fails). The gates' planted cases run the step's own script on damaged copies in
the test's tmp_path (edit scripts in tests/cases/first5/, each saying it is a deliberate test bug).
"""
import json
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, rec

BUILD = ROOT / "build" / "block" / "first5"
RES = BUILD / "flow" / "results" / "swalt" / "swalt_first5" / "base"
SCRIPTS = ROOT / "block" / "scripts"
F5 = ROOT / "block" / "first5"
CASES = ROOT / "tests" / "cases" / "first5"
LEF = ROOT / "views" / "lef" / "swalt.lef"
DUTS = ["dut_k5", "dut_k1", "dut_st6", "dut_inv"]
sys.path.insert(0, str(SCRIPTS))


def show(r):
    print(f"--- {r.step}/{r.item}: {r.verdict} {json.dumps(r.counts)}\n{json.dumps(r.data)[:3000]}")
    return r


@pytest.fixture(scope="module")
def flow():
    r = show(rec("block-flow", "swalt_first5"))
    assert r.passed, f"first5 flow failed (see build/block/first5/flow.log): {r.data.get('problems')}"
    return r.counts


def test_dut_list_matches_make():
    """The DUT instances the make rules name are the dut_* instances of the Verilog, one each of the
    four cells the issue puts on VDD_DUT."""
    mk = (F5 / "first5.mk").read_text()
    named = re.search(r"^F5_DUTS\s*:=\s*(.*)$", mk, re.M).group(1).split()
    from domains import rtl_instances
    insts = rtl_instances((F5 / "swalt_first5.v").read_text())
    assert named == DUTS
    assert {n: insts[n] for n in named} == {"dut_k5": "swalt_tist_k5", "dut_k1": "swalt_tist_k1",
                                            "dut_st6": "swalt_st6", "dut_inv": "swalt_inv_1"}
    assert sorted(n for n in insts if n.startswith("dut_")) == sorted(named)


def test_flow_routes_clean(flow):
    """Routed with no router DRC or antenna violation; every row holds taps, the widest tap distance is
    within the latch-up bound; area figures present."""
    assert flow["route_drc_errors"] == 0 and flow["antenna_nets"] == 0
    assert flow["wirelength_um"] > 0
    assert flow["tap_pitch_max_um"] <= flow["tap_pitch_limit_um"]
    assert flow["rows"] == 4  # two logic rows and two DUT rows; the empty row has no row
    assert 0 < flow["utilisation"] < 1 and flow["cell_area_um2"] > 0


def test_domains():
    """Every instance of the Verilog kept with its master; the DUTs inside the DUT region, the chain
    outside; every cell on the supply of its rows; one empty row between the supplies."""
    r = show(rec("block-domains", "swalt_first5"))
    assert r.passed and not r.data["problems"]
    assert r.counts["verilog_instances"] == 12 and r.counts["dut_instances"] == 4
    assert r.counts["cells_on_vdd_dut"] > 4 and r.counts["cells_on_vpwr"] > 8
    assert r.counts["dut_rows"] == 2 and r.counts["logic_rows"] == 2
    assert r.counts["empty_gap_um"] >= 4.08


def run_domains(odb, work):
    return subprocess.run([sys.executable, str(SCRIPTS / "domains.py"), "--odb", str(odb),
                           "--rtl", str(F5 / "swalt_first5.v"), "--top", "swalt_first5", "--dut", *DUTS,
                           "--work", str(work)], capture_output=True, text=True)


def edited_odb(case, tmp_path):
    """A copy of the final odb with the edit script tests/cases/first5/<case>.tcl applied."""
    out = tmp_path / f"{case}.odb"
    tcl = tmp_path / f"{case}.edit.tcl"
    tcl.write_text(f"read_db {{{RES / '6_final.odb'}}}\nsource {{{CASES / (case + '.tcl')}}}\n"
                   f"write_db {{{out}}}\nputs SWALT_EDIT_DONE\n")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    assert "SWALT_EDIT_DONE" in p.stdout and out.exists(), p.stdout + p.stderr
    return out


@pytest.mark.parametrize("case,why", [
    ("domains_dut_on_vpwr", r"dut_k5/VPWR on VPWR, VDD_DUT expected"),
    ("domains_filler_on_vpwr", r"FILLER_4_\d+/VPWR on VPWR, VDD_DUT expected"),
    ("domains_vgnd_on_vpwr", r"dut_st6/VGND on VDD_DUT, VGND expected"),
    ("domains_logic_in_region", r"u3 lies inside the DUT region"),
    ("domains_dut_outside", r"dut_inv lies outside the DUT region"),
    ("domains_removed", r"u5 \(swalt_inv_1\) of the Verilog is not in the block"),
    ("domains_resized", r"u0 is swalt_st6 in the block, swalt_inv_1 in the Verilog"),
    ("domains_added", r"instances the Verilog does not have, other than taps: extra_inv"),
    ("domains_row_in_gap", r"between the logic rows and the DUT region: one empty row"),
])
def test_domains_catches(case, why, flow, tmp_path):
    """Each damaged copy of the final odb fails for its own reason (one item wrong, the rest as built)."""
    p = run_domains(edited_odb(case, tmp_path), tmp_path / "work")
    print(p.stdout, p.stderr)
    assert p.returncode == 1 and "DOMAINS=FAIL" in p.stdout
    assert re.search(why, p.stderr), p.stderr


def test_domains_unedited_copy_passes(flow, tmp_path):
    """The copy made as the damage tests make theirs, with no edit, passes: the damage decides."""
    out = tmp_path / "copy.odb"
    shutil.copy(RES / "6_final.odb", out)
    p = run_domains(out, tmp_path / "work")
    print(p.stdout, p.stderr)
    assert p.returncode == 0 and "DOMAINS=PASS" in p.stdout


def test_domains_missing_or_garbled_input(flow, tmp_path):
    """No odb, or a listing line it cannot read: a failure, never a pass."""
    p = run_domains(tmp_path / "absent.odb", tmp_path / "w1")
    assert p.returncode == 1 and "DOMAINS=FAIL" in p.stdout and "could not list" in p.stderr
    from domains import dump, judge
    text, why = dump(RES / "6_final.odb", tmp_path / "w2")
    assert why is None
    garbled = re.sub(r"^(SWALT_INST u2 \S+).*$", r"\1 1 0", text, count=1, flags=re.M)
    assert garbled != text
    with pytest.raises(ValueError):
        judge(garbled, (F5 / "swalt_first5.v").read_text(), DUTS)
    # a Verilog with no instance at all fails rather than passing vacuously
    problems, _ = judge(text, "module swalt_first5 (); endmodule\n", DUTS)
    assert any("no swalt_* instance" in p for p in problems)


def _listing(tmp_path):
    from domains import dump
    text, why = dump(RES / "6_final.odb", tmp_path / "w")
    assert why is None
    return text


def test_domains_edges_one_dbu(flow, tmp_path):
    """The region edge and the empty row, one database unit either side: a DUT exactly on the region's
    lower edge is inside, one unit below is outside; a gap of one row height passes, one unit less fails."""
    from domains import judge, parse
    text = _listing(tmp_path)
    rtl = (F5 / "swalt_first5.v").read_text()
    dbu, rows, regions, insts = parse(text)
    reg = [r for r in regions if r[0] == "DUT"][0]
    assert judge(text, rtl, DUTS)[0] == []
    box = insts["dut_inv"]["box"]
    for shift, ok in ((reg[2] - box[1], True), (reg[2] - box[1] - 1, False)):
        moved = re.sub(r"^(SWALT_INST dut_inv \S+ \S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)",
                       lambda m: f"{m.group(1)} {m.group(2)} {int(m.group(3)) + shift} {m.group(4)} "
                                 f"{int(m.group(5)) + shift}", text, count=1, flags=re.M)
        problems = judge(moved, rtl, DUTS)[0]
        print(shift, problems)
        assert (not any("dut_inv lies" in p for p in problems)) == ok
    below = max((r for r in rows if r[4] <= reg[2]), key=lambda r: r[4])
    gap = reg[2] - below[4]
    height = below[4] - below[2]
    assert gap == height
    raised = text.replace(f"SWALT_ROW {below[0]} {below[1]} {below[2]} {below[3]} {below[4]}",
                          f"SWALT_ROW {below[0]} {below[1]} {below[2]} {below[3]} {below[4] + 1}")
    assert raised != text
    assert any("one empty row" in p for p in judge(raised, rtl, DUTS)[0])


def _tap_run(def_text, path):
    path.write_text(def_text)
    return subprocess.run([sys.executable, str(SCRIPTS / "flow_figures.py"), "--taps", str(path),
                           "--lef", str(LEF)], capture_output=True, text=True)


@pytest.mark.parametrize("row", ["ROW_1", "ROW_3_DUT"])
def test_tap_gap_one_row_each_region(row, flow, tmp_path):
    """In one row of each region (the others as routed), the middle taps moved so that the widest gap is
    one site inside the latch-up bound (passes), then one site past it (fails); a row left with no tap
    fails."""
    from flow_figures import taps_by_row
    from rules import Rules
    site = Rules()["site.width"]
    text = (RES / "6_final.def").read_text()
    bound = flow["tap_pitch_limit_um"]
    y = {r[0]: r[1] for r in re.findall(r"^ROW\s+(\S+)\s+\S+\s+-?\d+\s+(-?\d+)\s", text, re.M)}[row]
    taps = sorted((x, n) for x, n, m in taps_by_row(text)[int(y) / 1000]
                  if m == "swalt_tap" and not n.startswith("FILLER"))
    (x0, first), (xl, last) = taps[0], taps[-1]
    middle = [n for _, n in taps[1:-1]]
    assert middle, taps
    inside = round((bound // site) * site, 4)
    cases = [(inside, True), (round(inside + site, 4), False)]
    assert inside <= bound < inside + site
    for gap, passes in cases:
        # one middle tap moved to x0 + gap, the others taken out; the row's last tap stays
        t = text
        for n in middle[1:]:
            t = re.sub(rf"^\s*-\s+{re.escape(n)}\s.*\n", "", t, count=1, flags=re.M)
        t, k = re.subn(rf"^(\s*-\s+{re.escape(middle[0])}\s+swalt_tap\s.*?\(\s*)(-?\d+)(\s+-?\d+\s*\))",
                       lambda m: f"{m.group(1)}{round((x0 + gap) * 1000)}{m.group(3)}", t, count=1, flags=re.M)
        assert k == 1
        assert x0 + gap < xl, "the row is too short for this gap"
        p = _tap_run(t, tmp_path / f"{row}_{gap}.def")
        print(row, gap, p.stdout, p.stderr)
        assert (p.returncode == 0) == passes
    no_taps = text
    for _, n in taps:
        no_taps = re.sub(rf"^\s*-\s+{re.escape(n)}\s.*\n", "", no_taps, count=1, flags=re.M)
    p = _tap_run(no_taps, tmp_path / f"{row}_none.def")
    assert p.returncode == 1 and "no tap" in p.stderr


def test_no_kit_cells():
    r = show(rec("block-kitcheck", "swalt_first5"))
    assert r.passed
    assert r.counts["foreign_cells"] == 0 and r.counts["kit_files_in_platform"] == 0
    assert set(r.data["masters"]) == {"swalt_inv_1", "swalt_tap", "swalt_tist_k5", "swalt_tist_k1", "swalt_st6"}


def test_kitcheck_catches_a_kit_cell_in_first5(flow, tmp_path):
    """A copy of the first5 results with the DUT tist_k5's master renamed to a kit cell fails."""
    for f in ("1_synth.v", "1_2_yosys.v", "6_final.v", "6_final.def", "6_final.gds"):
        if (RES / f).exists():
            shutil.copy(RES / f, tmp_path / f)
    run = lambda: subprocess.run([sys.executable, str(SCRIPTS / "kitcheck.py"), str(tmp_path),  # noqa: E731
                                  str(ROOT / "build" / "block" / "platform"), "--top", "swalt_first5"],
                                 capture_output=True, text=True)
    p = run()
    assert p.returncode == 0, p.stdout + p.stderr
    text = (tmp_path / "6_final.def").read_text()
    new, n = re.subn(r"^(\s*-\s+dut_k5\s+)swalt_tist_k5(\s)", r"\1sky130_fd_sc_hd__buf_1\2", text, count=1, flags=re.M)
    assert n == 1
    (tmp_path / "6_final.def").write_text(new)
    p = run()
    print(p.stdout)
    assert p.returncode == 1 and "FOREIGN_CELLS=1 sky130_fd_sc_hd__buf_1" in p.stdout


@pytest.mark.parametrize("tool", ["magic", "klayout"])
def test_drc(tool):
    r = show(rec(f"block-drc-{tool}", "swalt_first5"))
    assert r.passed
    assert r.counts["errors"] == 0 and not r.data["rules"]


def test_report_fresh():
    """The committed report (block/first5/report.md) is the one `make` wrote from the current records."""
    r = show(rec("block-report", "swalt_first5"))
    assert r.passed
    made = (BUILD / "report.md").read_text()
    committed = (F5 / "report.md").read_text()
    assert committed == made, ("block/first5/report.md differs from build/block/first5/report.md: "
                               "copy the one `make -C block first5-report` wrote")
    for corner in ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"):
        assert f"STA worst setup / hold slack, {corner}" in made and f"block-sta/swalt_first5.{corner}" in made


def _report_with(tmp_path, edit):
    """first5_report.py run on a copy of the record folder changed by `edit(folder)`."""
    import os
    recs = tmp_path / "record"
    src = ROOT / "build" / "record"
    for step in ("block-flow", "block-domains", "block-sta", "block-kitcheck", "block-drc-magic",
                 "block-drc-klayout", "block-lvs", "block-sim", "block-supply"):
        (recs / step).mkdir(parents=True)
        for f in (src / step).glob("swalt_first5*.json"):
            shutil.copy(f, recs / step / f.name)
    edit(recs)
    return subprocess.run([sys.executable, str(SCRIPTS / "first5_report.py"), "--out", str(tmp_path / "r.md")],
                          capture_output=True, text=True, env=dict(os.environ, SWALT_RECORD=str(recs)))


def test_report_from_copied_records_matches(tmp_path):
    rec("block-report", "swalt_first5")
    p = _report_with(tmp_path, lambda d: None)
    assert p.returncode == 0, p.stderr
    assert (tmp_path / "r.md").read_text() == (F5 / "report.md").read_text()


@pytest.mark.parametrize("damage", ["missing_sta_corner", "failed_lvs", "garbled_flow"])
def test_report_refuses(damage, tmp_path):
    """A record gone, one whose check failed, or one unreadable: the report stops with an error naming
    it and writes nothing."""
    rec("block-report", "swalt_first5")

    def edit(d):
        if damage == "missing_sta_corner":
            (d / "block-sta" / "swalt_first5.ss_100C_1v60.json").unlink()
        elif damage == "failed_lvs":
            f = d / "block-lvs" / "swalt_first5.json"
            j = json.loads(f.read_text())
            j["verdict"] = "fail"
            f.write_text(json.dumps(j))
        else:
            f = d / "block-flow" / "swalt_first5.json"
            f.write_text(f.read_text()[:200])
    p = _report_with(tmp_path, edit)
    print(p.stdout, p.stderr)
    assert p.returncode != 0 and not (tmp_path / "r.md").exists()
    assert {"missing_sta_corner": "swalt_first5.ss_100C_1v60", "failed_lvs": "block-lvs/swalt_first5",
            "garbled_flow": "block-flow"}[damage] in p.stderr


@pytest.mark.parametrize("layer,passes", [((14, 0), False), ((71, 20), True)])
def test_kitcheck_foreign_layer(layer, passes, flow, tmp_path):
    """A copy of the merged GDS with one box on a layer the kit's layer map lacks (14/0, the layer
    KLayout once gave the DUT region) fails the kit check; the same box on met4.drawing (71/20) passes."""
    import klayout.db as kdb
    for f in ("1_synth.v", "1_2_yosys.v", "6_final.v", "6_final.def"):
        if (RES / f).exists():
            shutil.copy(RES / f, tmp_path / f)
    ly = kdb.Layout()
    ly.read(str(RES / "6_final.gds"))
    top = ly.cell("swalt_first5")
    top.shapes(ly.layer(*layer)).insert(kdb.Box(0, 0, 1000, 1000))
    ly.write(str(tmp_path / "6_final.gds"))
    p = subprocess.run([sys.executable, str(SCRIPTS / "kitcheck.py"), str(tmp_path),
                        str(ROOT / "build" / "block" / "platform"), "--top", "swalt_first5"],
                       capture_output=True, text=True)
    print(p.stdout, p.stderr)
    assert (p.returncode == 0) == passes
    assert ("FOREIGN_LAYERS=0" in p.stdout) == passes
    if not passes:
        assert "FOREIGN_LAYERS=1 14/0" in p.stdout

"""The first5 block's LVS and simulation (block/first5/first5.mk: `make -C block first5-lvs first5-sim`,
records block-lvs/swalt_first5 and block-sim/swalt_first5), and their controls.

The tests of the real block read the records and the files they list. The controls are deliberate test
bugs on copies in the test's tmp_path (patches in tests/cases/first5/, applied by tests/testbug.py, and
a met4 bridge drawn on a copy of the GDS): a DUT on the wrong supply on either side of LVS, a port swap,
routed netlists wired otherwise; each must fail, and the same copy undamaged must pass, so the failure
is the damage's. A missing or cut input must fail too, never pass. Nothing is written under build/.
"""
import re

import pytest

import blockrun
from conftest import ROOT, rec, record
from testbug import apply

F5 = "swalt_first5"
BUILD = ROOT / "build" / "block" / "first5"
RES = BUILD / "flow" / "results" / "swalt" / F5 / "base"
LAY = BUILD / "lvs" / f"{F5}.lay.spice"
SCH = BUILD / "lvs" / f"{F5}.pwr.v"
CASES = ROOT / "tests" / "cases" / "first5"
TB = ROOT / "block" / "first5" / "tb_swalt_first5.v"
RTL = ROOT / "block" / "first5" / f"{F5}.v"
DUTS = {"dut_k5": "swalt_tist_k5", "dut_k1": "swalt_tist_k1", "dut_st6": "swalt_st6", "dut_inv": "swalt_inv_1"}
LOGIC = [f"u{i}" for i in range(8)]
# netgen's final results that say two circuits differ (a comparison that ran to its end)
NO_MATCH = ("FAIL (Netlists do not match.)", "FAIL (Top level cell failed pin matching.)")
MET4 = (71, 20)   # sky130 met4 drawing, GDS layer/datatype


def show(r):
    print(f"--- {r.step}/{r.item}: {r.verdict} {r.counts}\n{r.data}")
    return r


@pytest.fixture(scope="module")
def lvs_rec():
    r = show(rec("block-lvs", F5))
    assert record.key(LAY) in r.outputs and record.key(SCH) in r.outputs
    return r


def cdls(r):
    """The CDLs make's LVS read (its record's inputs), the same for every copy compared here."""
    out = [ROOT / k for k in r.inputs if k.endswith(".cdl")]
    assert {p.name for p in out} == {"inv_1.cdl", "tap.cdl", "tist_k5.cdl", "tist_k1.cdl", "st6.cdl"}, out
    return out


def top_cell(text, top=F5):
    """(ports, {instance: (nodes, master)}) of `.subckt top` in a SPICE netlist, `+` lines joined."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            cards.append(line)
    head = next(i for i, c in enumerate(cards) if re.match(rf"\.subckt\s+{top}\s", c, re.I))
    ports = cards[head].split()[2:]
    insts = {}
    for c in cards[head + 1:]:
        if c.lower().startswith(".ends"):
            break
        w = [t for t in c.split() if "=" not in t]
        insts[w[0]] = (w[1:-1], w[-1])
    return ports, insts


def verilog_supplies(text):
    """{instance: (its VPWR net, its VPB net)} of a Verilog netlist with power pins."""
    out = {}
    for m in re.finditer(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\);", text, re.S | re.M):
        pins = dict(re.findall(r"\.(\w+)\(([^)]*)\)", m.group(3)))
        if "VPWR" in pins and "VPB" in pins:
            out[m.group(2)] = (pins["VPWR"].strip(), pins["VPB"].strip())
    return out


def cdl_fets(name):
    """FETs of a CDL of cells/, each multiplier m counted."""
    n = 0
    for line in (ROOT / "cells" / name).read_text().splitlines():
        if re.match(r"^X\S*\s.*sky130_fd_pr__[np]fet", line, re.I):
            m = re.search(r"\bm=(\d+)", line)
            n += int(m.group(1)) if m else 1
    return n


# ---------------------------------------------------------------- the real block
def test_first5_lvs(lvs_rec):
    """Magic's extraction of the merged GDS matches the flow's netlist with power pins: netgen's final
    result "Circuits match uniquely.", no property error, no black box. The extracted top cell has
    VDD_DUT, VPWR and VGND as three ports, each DUT on VDD_DUT and the logic chain on VPWR, and the
    schematic it matched says the same, so LVS held the two supplies apart."""
    r = lvs_rec
    assert r.passed and r.data["check"] == "pass"
    assert r.data["lvs"] == "PASS (Circuits match uniquely.)"
    assert r.data["match"] is True and r.data["property_errors"] is False and r.data["black_boxes"] == []
    assert r.data["layout_instances"] == {"swalt_inv_1": 9, "swalt_st6": 1, "swalt_tist_k1": 1, "swalt_tist_k5": 1}
    per_cell = r.data["layout_fets_per_cell"]
    for cell, cdl in (("swalt_inv_1", "inv_1.cdl"), ("swalt_st6", "st6.cdl"), ("swalt_tist_k1", "tist_k1.cdl"),
                      ("swalt_tist_k5", "tist_k5.cdl")):
        assert per_cell[cell] == cdl_fets(cdl), (cell, per_cell[cell])
    assert r.counts["layout_fets"] == sum(n * per_cell[c] for c, n in r.data["layout_instances"].items())
    ports, insts = top_cell(LAY.read_text())
    assert {"VDD_DUT", "VPWR", "VGND"} <= set(ports), ports
    on = {"VDD_DUT": {}, "VPWR": {}}
    for name, (nodes, master) in insts.items():
        supply = [s for s in on if s in nodes]
        assert len(supply) == 1, (name, nodes)
        on[supply[0]][master] = on[supply[0]].get(master, 0) + 1
    assert on == {"VDD_DUT": {"swalt_tist_k5": 1, "swalt_tist_k1": 1, "swalt_st6": 1, "swalt_inv_1": 1},
                  "VPWR": {"swalt_inv_1": 8}}, on
    sup = verilog_supplies(SCH.read_text())
    assert all(sup[d] == ("VDD_DUT", "VDD_DUT") for d in DUTS), {d: sup[d] for d in DUTS}
    assert all(sup[u] == ("VPWR", "VPWR") for u in LOGIC), {u: sup[u] for u in LOGIC}


def test_first5_sim():
    """The testbench (out == in; k5_x == k5_a, k1_x == k1_a, st6_y == !st6_a, inv_y == !inv_a) passes
    every vector on the RTL and on the routed netlist."""
    r = show(rec("block-sim", F5))
    assert r.passed and r.data["tb_top"] == "tb_swalt_first5"
    assert r.data["rtl"] == "PASS(32 vectors, 0 mismatches)"
    assert r.data["routed"] == "PASS(32 vectors, 0 mismatches)"
    assert record.key(RES / "6_final.v") in r.inputs and record.key(TB) in r.inputs


# ---------------------------------------------------------------- LVS controls, schematic side
@pytest.mark.parametrize("patch", [None, "lvs_k5_on_vpwr.patch", "lvs_k5_pins_swapped.patch"])
def test_lvs_schematic_damage(lvs_rec, tmp_path, patch):
    """A copy of make's schematic against make's extraction: as written it passes; with dut_k5 on VPWR
    (its VPWR and VPB pins) or with dut_k5's A and X exchanged it fails on netgen's own final result."""
    sch = tmp_path / SCH.name
    if patch:
        apply(CASES / patch, SCH, sch)
    else:
        sch.write_bytes(SCH.read_bytes())
    sup = verilog_supplies(sch.read_text())
    assert sup["dut_k5"] == (("VPWR", "VPWR") if patch == "lvs_k5_on_vpwr.patch" else ("VDD_DUT", "VDD_DUT"))
    rc, out = blockrun.lvs(F5, tmp_path / "lvs", cdls(lvs_rec), layout=LAY, schematic=sch)
    if patch is None:
        assert rc == 0 and out["LVS"] == "PASS (Circuits match uniquely.)"
    else:
        assert rc == 1 and out["LVS"] in NO_MATCH


# ---------------------------------------------------------------- LVS controls, layout side
def gds_copy(dst, bridge):
    """The merged GDS read and written by KLayout, with the met4 bridge drawn in the top cell or not."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(RES / "6_final.gds"))
    if bridge:
        ly.cell(F5).shapes(ly.layer(*MET4)).insert(blockrun.met4_bridge(RES / "6_final.gds", F5))
    ly.write(str(dst))
    return dst


@pytest.mark.parametrize("bridge", [False, True])
def test_lvs_layout_damage(lvs_rec, tmp_path, bridge):
    """A copy of the merged GDS, extracted by Magic, against make's schematic: as written it passes;
    with a met4 box joining a VDD_DUT strap to a VPWR strap (a deliberate test bug: the DUT supply
    shorted to the logic supply in layout) the extraction has one supply where the schematic has two,
    and LVS fails on netgen's own final result."""
    flow = rec("block-flow", F5)
    assert record.key(RES / "6_final.gds") in flow.outputs and record.key(RES / "6_final.def") in flow.outputs
    gds = gds_copy(tmp_path / f"{F5}.gds", bridge)
    rc, out = blockrun.lvs(F5, tmp_path / "lvs", cdls(lvs_rec), gds=gds, schematic=SCH)
    ports, insts = top_cell((tmp_path / "lvs" / f"{F5}.lay.spice").read_text())
    dut_nodes = [nodes for nodes, master in insts.values() if master != "swalt_inv_1" or "inv_a" in nodes]
    assert len(dut_nodes) == 4
    if bridge:   # the damage as meant: no VDD_DUT left, every DUT on VPWR
        assert "VDD_DUT" not in ports and all("VPWR" in n for n in dut_nodes), (ports, dut_nodes)
        assert rc == 1 and out["LVS"] in NO_MATCH
    else:
        assert "VDD_DUT" in ports and all("VDD_DUT" in n and "VPWR" not in n for n in dut_nodes)
        assert rc == 0 and out["LVS"] == "PASS (Circuits match uniquely.)"


# ---------------------------------------------------------------- LVS: inputs missing or cut
def test_lvs_missing_cdl(lvs_rec, tmp_path):
    """One of the five CDLs missing: could not run, a failure (netgen reads a missing file as empty)."""
    files = [tmp_path / "st6.cdl" if p.name == "st6.cdl" else p for p in cdls(lvs_rec)]
    rc, out = blockrun.lvs(F5, tmp_path / "lvs", files, layout=LAY, schematic=SCH)
    assert rc == 1
    assert out["LVS"].startswith(f"FAIL (could not run: input {tmp_path / 'st6.cdl'} cannot be read")


def test_lvs_truncated_gds(lvs_rec, tmp_path):
    """The merged GDS cut in half: Magic's extraction stops, the check could not run, a failure."""
    data = (RES / "6_final.gds").read_bytes()
    gds = tmp_path / f"{F5}.gds"
    gds.write_bytes(data[:len(data) // 2])
    rc, out = blockrun.lvs(F5, tmp_path / "lvs", cdls(lvs_rec), gds=gds, schematic=SCH)
    assert rc == 1 and out["LVS"].startswith("FAIL (could not run: magic extraction failed")


@pytest.mark.parametrize("cut", ["half", "no_endmodule"])
def test_lvs_truncated_schematic(lvs_rec, tmp_path, cut):
    """make's schematic cut in half (mid-instance) or before its endmodule: could not run, a failure
    (netgen alone crashed on the first and matched the second: every instance is there)."""
    text = SCH.read_text()
    sch = tmp_path / SCH.name
    sch.write_text(text[:len(text) // 2] if cut == "half" else text[:text.rindex("endmodule")])
    rc, out = blockrun.lvs(F5, tmp_path / "lvs", cdls(lvs_rec), layout=LAY, schematic=sch)
    assert rc == 1
    assert out["LVS"].startswith(f"FAIL (could not run: the schematic {sch} is cut: 1 module(s), 0 endmodule(s)")


# ---------------------------------------------------------------- simulation controls
# mismatching output comparisons of the 32 vectors: st6_y inverted misses all 32; k5_x from k1_a misses
# where the two patterns differ, popcount(0x3C6A0F59 ^ 0xE1D24B87) = 18; out = !in misses all 32
@pytest.mark.parametrize("patch,mismatches", [("sim_st6_inverted.patch", 32), ("sim_k5_x_from_k1_a.patch", 18),
                                              ("sim_chain_drop_last.patch", 32)])
def test_sim_damage(tmp_path, patch, mismatches):
    """A copy of the routed netlist wired otherwise fails the testbench; the RTL beside it passes."""
    r = rec("block-sim", F5)
    assert record.key(RES / "6_final.v") in r.inputs
    bad = apply(CASES / patch, RES / "6_final.v", tmp_path / "6_final.v")
    rc, out = blockrun.sim(TB, "tb_swalt_first5", RTL, bad, tmp_path / "sim")
    assert rc == 1
    assert out["SIM_RTL"] == "PASS(32 vectors, 0 mismatches)"
    assert out["SIM_ROUTED"] == f"FAIL(32 vectors, {mismatches} mismatches)"


def test_sim_copy_passes(tmp_path):
    """The routed netlist copied as it is passes: the failures above are the patches'."""
    routed = tmp_path / "6_final.v"
    routed.write_bytes((RES / "6_final.v").read_bytes())
    rc, out = blockrun.sim(TB, "tb_swalt_first5", RTL, routed, tmp_path / "sim")
    assert rc == 0 and out["SIM_ROUTED"] == "PASS(32 vectors, 0 mismatches)"


# ---------------------------------------------------------------- simulation: inputs missing or cut
def test_sim_missing_testbench(tmp_path):
    rc, out = blockrun.sim(tmp_path / "tb_swalt_first5.v", "tb_swalt_first5", RTL, RES / "6_final.v", tmp_path / "sim")
    assert rc == 1
    assert out["SIM_RTL"].startswith("NO_INPUT(") and out["SIM_ROUTED"].startswith("NO_INPUT(")


def test_sim_truncated_netlist(tmp_path):
    """The routed netlist cut in half does not compile: a failure."""
    text = (RES / "6_final.v").read_text()
    routed = tmp_path / "6_final.v"
    routed.write_text(text[:len(text) // 2])
    rc, out = blockrun.sim(TB, "tb_swalt_first5", RTL, routed, tmp_path / "sim")
    assert rc == 1 and out["SIM_ROUTED"] == "COMPILE_ERROR"


def test_sim_wrong_top(tmp_path):
    """A testbench top that does not exist (the other block's) does not elaborate: a failure."""
    rc, out = blockrun.sim(TB, "tb_inv_chain", RTL, RES / "6_final.v", tmp_path / "sim")
    assert rc == 1 and out["SIM_RTL"] == "COMPILE_ERROR" and out["SIM_ROUTED"] == "COMPILE_ERROR"


def test_sim_without_result_line(tmp_path):
    """A testbench that checks nothing and prints no result line (its checks and $display cut): no
    result, a failure, never a pass."""
    text = TB.read_text()
    body = text[:text.index("  initial begin")] + "  initial begin\n    #5;\n    $finish;\n  end\nendmodule\n"
    tb = tmp_path / TB.name
    tb.write_text(body)
    rc, out = blockrun.sim(tb, "tb_swalt_first5", RTL, RES / "6_final.v", tmp_path / "sim")
    assert rc == 1 and out["SIM_RTL"] == "NO_RESULT" and out["SIM_ROUTED"] == "NO_RESULT"

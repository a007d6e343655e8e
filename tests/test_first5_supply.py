"""The first5 block's two supplies in ngspice (block/scripts/supply.py, `make -C block first5-supply`,
record block-supply/swalt_first5): VDD_DUT apart from VPWR, and the DUTs switching on VDD_DUT at 60 mV.

The test of the real block reads the record. The controls run supply.py on copies in the test's
tmp_path: deliberate test bugs as patches on a copy of make's flat extraction (tests/cases/first5/
supply_*.patch, applied by tests/testbug.py): a resistor between the supplies just past the bound
(fails) and just inside it (passes), a DUT output tied to VGND (its switching fails), a DUT's PMOS on
VPWR (its output leaves VDD_DUT's rails: fails), the output the bench measures renamed (fails); a met4 box joining a VDD_DUT strap to a VPWR strap on a copy of the GDS
(Magic and KLayout each find one net); a missing or cut GDS and a netlist without its .ends fail.
Nothing is written under build/.
"""
import re
import shutil
import subprocess
import sys

import pytest

import blockrun
from conftest import PDK_ROOT, ROOT, rec, record
from testbug import apply

F5 = "swalt_first5"
BUILD = ROOT / "build" / "block" / "first5"
GDS = BUILD / "flow" / "results" / "swalt" / F5 / "base" / "6_final.gds"
FLAT = BUILD / "supply" / f"{F5}.flat.spice"
SCRIPT = ROOT / "block" / "scripts" / "supply.py"
LIB = ROOT / "views" / "lib" / "swalt_tt_025C_0v06.lib"
RTL = ROOT / "block" / "first5" / f"{F5}.v"
CASES = ROOT / "tests" / "cases" / "first5"
MAGICRC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
DUTS = ["dut_k5", "dut_k1", "dut_st6", "dut_inv"]
JUDGED = {"dut_k5": "swalt_tist_k5", "dut_k1": "swalt_tist_k1", "dut_inv": "swalt_inv_1"}   # timed at 60 mV
VDD, VPWR = 0.06, 1.8
MET4 = (71, 20)


@pytest.fixture(scope="module")
def made():
    """make's record, fresh; its GDS and extraction are what the copies start from."""
    r = rec("block-supply", F5)
    print(f"--- {r.step}/{r.item}: {r.verdict} {r.counts}\n{r.data}")
    assert record.key(GDS) in r.inputs and record.key(FLAT) in r.outputs
    return r


def run(tmp_path, gds=GDS, netlist=None):
    """supply.py as make runs it, without --record; (exit status, {KEY: VALUE})."""
    cmd = [sys.executable, SCRIPT, "--gds", gds, "--top", F5, "--work", tmp_path / "work", "--magicrc", MAGICRC,
           "--lib", LIB, "--rtl", RTL, "--dut", *DUTS]
    if netlist:
        cmd += ["--netlist", netlist]
    p = subprocess.run([str(c) for c in cmd], capture_output=True, text=True)
    print(p.stdout, p.stderr)
    return p.returncode, dict(l.split("=", 1) for l in p.stdout.splitlines() if "=" in l)


def stated_swing(cell):
    """(low, high) of the cell's output pin at 60 mV as the Liberty states it (swalt_swing_low/high), or
    10 % from each rail where it states none (the library's operating range)."""
    sys.path.insert(0, str(ROOT / "characterisation"))
    import libparse
    lib = libparse.load(LIB).groups[0]
    (c,) = lib.find("cell", cell)
    (pin,) = [p for p in c.find("pin") if dict(p.attrs).get("direction") == "output"]
    a = dict(pin.attrs)
    assert ("swalt_swing_low" in a) == ("swalt_swing_high" in a)
    return (float(a["swalt_swing_low"]), float(a["swalt_swing_high"])) if "swalt_swing_low" in a else (0.1, 0.9)


def test_first5_supply(made):
    """make's run: extraction by Magic, KLayout's three supply nets, no current between the supplies
    (below the bound in both input states), and dut_k5, dut_k1, dut_inv switching at 60 mV with their
    swing; dut_st6 measured, not judged (dont_use at 60 mV for its transition)."""
    c, d = made.counts, made.data
    assert made.verdict == "pass" and d["problems"] == [] and d["bench_problems"] == []
    assert d["extraction"] == "magic" and d["klayout"].startswith("PASS")
    assert c["bound_A"] == 0.5e-15 and c["vdd_dut_V"] == VDD and c["vpwr_V"] == VPWR
    for state in ("lo", "hi"):
        assert abs(c[f"supply_current_A_inputs_{state}"]) < c["bound_A"]
        assert c[f"idut_A_inputs_{state}_vpwr_hi"] > 0 and c[f"ipwr_A_inputs_{state}_vpwr_hi"] > 0
    assert c["bound_A"] <= 0.1 * d["bound_reason_current_A"]
    assert c["duts_judged"] == 3 and c["duts_switching"] == 3
    for dut, cell in JUDGED.items():
        lo, hi = stated_swing(cell)
        e = d["duts"][dut]
        assert e["judged"] and e["switches"] and tuple(e["swing"]) == (lo, hi), e
        v0, v1, v2 = e["v0"], e["v1"], e["v2"]
        if dut == "dut_inv":
            assert v0 >= hi * VDD and v1 <= lo * VDD and v2 >= hi * VDD
        else:
            assert v0 <= lo * VDD and v1 >= hi * VDD and v2 <= lo * VDD
        t = d["timing_s"]
        assert t["t1"] < e["t1"] < t["t3"] < e["t2"] < t["t5"]
    st6 = d["duts"]["dut_st6"]
    assert not st6["judged"] and st6["not_judged"].startswith("dont_use at tt_025C_0v06: transition:")
    assert all(st6[k] is not None for k in ("v0", "v1", "v2", "in1", "in2"))


def leak_amps(patch):
    """The current the patch's resistor carries between the supplies, 1.8 V - 60 mV over its value."""
    r = float(re.search(r"^\+Rplanted_leak VPWR VDD_DUT (\S+)$", patch.read_text(), re.M).group(1))
    return (VPWR - VDD) / r


@pytest.mark.parametrize("case,passes", [("supply_leak_past.patch", False), ("supply_leak_inside.patch", True)])
def test_leak_between_supplies(made, tmp_path, case, passes):
    """A resistor between VPWR and VDD_DUT in a copy of the extraction: 10 % past the bound fails, 10 %
    inside passes, and the bench measures the resistor's own current (the layout adds none)."""
    bound = made.counts["bound_A"]
    amps = leak_amps(CASES / case)
    assert (bound < amps <= 1.1 * bound) if not passes else (0.9 * bound <= amps < bound)
    rc, out = run(tmp_path, netlist=apply(CASES / case, FLAT, tmp_path / f"{F5}.flat.spice"))
    for state in ("LO", "HI"):
        got = float(out[f"SUPPLY_CURRENT_INPUTS_{state}"].split()[0])
        assert got == pytest.approx(-amps, rel=1e-3)    # into VDD_DUT from VPWR: the source draws less
        assert ("(below the bound" if passes else "(NOT below the bound") in out[f"SUPPLY_CURRENT_INPUTS_{state}"]
    assert out["SUPPLY"] == "PASS" if passes else out["SUPPLY"].startswith("FAIL (separation:")
    assert rc == (0 if passes else 1)


def test_dut_output_tied(made, tmp_path):
    """dut_k5's output tied to VGND in a copy of the extraction: its output never crosses VDD_DUT/2,
    the measurement fails, and so do dut_k5's switching check and the step; the other DUTs still pass."""
    rc, out = run(tmp_path, netlist=apply(CASES / "supply_k5_x_tied.patch", FLAT, tmp_path / f"{F5}.flat.spice"))
    assert rc == 1 and out["SUPPLY"].startswith("FAIL (")
    assert out["SWITCH_K5"].startswith("FAIL (") and "no first crossing of VDD/2 measured" in out["SWITCH_K5"]
    assert "k5_t1" in out["SUPPLY"]
    assert all(out[f"SWITCH_{t}"].startswith("PASS (") for t in ("K1", "INV"))


def test_dut_on_vpwr(made, tmp_path):
    """dut_inv's PMOS on VPWR in a copy of the extraction (a DUT on the logic supply): its output sits at
    1.8 V, outside VDD_DUT's rails, and its switching check fails though it still inverts."""
    rc, out = run(tmp_path, netlist=apply(CASES / "supply_inv_on_vpwr.patch", FLAT, tmp_path / f"{F5}.flat.spice"))
    assert rc == 1 and out["SUPPLY"].startswith("FAIL (")
    assert out["SWITCH_INV"].startswith("FAIL (") and "outside VDD_DUT's rails" in out["SWITCH_INV"]
    assert all(out[f"SWITCH_{t}"].startswith("PASS (") for t in ("K5", "K1"))


def test_output_renamed(made, tmp_path):
    """The port dut_inv drives renamed in a copy of the extraction: the bench cannot measure it, a failure."""
    rc, out = run(tmp_path, netlist=apply(CASES / "supply_inv_y_renamed.patch", FLAT, tmp_path / f"{F5}.flat.spice"))
    assert rc == 1 and out["SUPPLY"].startswith("FAIL (") and "no port inv_y" in out["SUPPLY"]
    assert not any(k.startswith("SWITCH_") for k in out)


def test_met4_short(made, tmp_path):
    """A copy of the GDS with a met4 box joining a VDD_DUT strap to a VPWR strap (a deliberate test bug:
    the DUT supply shorted to the logic supply): Magic reports the two ports shorted and KLayout puts
    both labels on one net; the step fails."""
    import klayout.db as db
    box = blockrun.met4_bridge(GDS, F5)
    ly = db.Layout()
    ly.read(str(GDS))
    ly.cell(F5).shapes(ly.layer(*MET4)).insert(box)
    gds = tmp_path / f"{F5}.gds"
    ly.write(str(gds))
    rc, out = run(tmp_path, gds=gds)
    assert rc == 1
    assert out["KLAYOUT_SUPPLY_NETS"] == "FAIL (VDD_DUT = VPWR: one net)"
    assert "Magic: ports shorted in the layout: VPWR-VDD_DUT" in out["SUPPLY"] or \
        "Magic: ports shorted in the layout: VDD_DUT-VPWR" in out["SUPPLY"]
    assert not any(k.startswith("SWITCH_") or k.startswith("SUPPLY_CURRENT") for k in out)


@pytest.mark.parametrize("damage", ["missing", "half"])
def test_gds_missing_or_cut(made, tmp_path, damage):
    """No GDS, or the GDS cut in half: nothing can be extracted or checked, a failure, never a pass."""
    gds = tmp_path / f"{F5}.gds"
    if damage == "half":
        data = GDS.read_bytes()
        gds.write_bytes(data[:len(data) // 2])
    rc, out = run(tmp_path, gds=gds)
    assert rc == 1 and out["SUPPLY"].startswith("FAIL (")
    assert out["KLAYOUT_SUPPLY_NETS"].startswith("FAIL (could not run:")
    assert not any(k.startswith("SWITCH_") or k.startswith("SUPPLY_CURRENT") for k in out)


def test_netlist_cut(made, tmp_path):
    """The extraction copy without its .ends: not read whole, a failure before any bench."""
    cut = tmp_path / f"{F5}.flat.spice"
    shutil.copyfile(FLAT, cut)
    cut.write_text(re.sub(r"^\.ends\s*$", "", cut.read_text(), flags=re.M))
    rc, out = run(tmp_path, netlist=cut)
    assert rc == 1 and "has no .ends" in out["SUPPLY"]
    assert not any(k.startswith("SWITCH_") for k in out)

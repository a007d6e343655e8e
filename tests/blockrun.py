"""The block's LVS and simulation scripts (block/scripts/lvs.py, sim.py) run as make runs them, on
other inputs (copies, damaged copies) in a test's tmp_path; nothing is written under build/.
Each returns (exit status, {KEY: VALUE} of the script's output). And the one layout damage the
first5 tests share: a met4 box joining a VDD_DUT strap to a VPWR strap.
"""
import os
import subprocess
import sys

from conftest import PDK_ROOT, ROOT

SCRIPTS = ROOT / "block" / "scripts"
MAGICRC = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
NETGEN_KIT_SETUP = PDK_ROOT / "sky130A" / "libs.tech" / "netgen" / "sky130A_setup.tcl"
VMODEL = ROOT / "views" / "verilog" / "swalt_cells.v"


def _run(cmd, env=None):
    p = subprocess.run([sys.executable, *map(str, cmd)], capture_output=True, text=True, env=env)
    print(p.stdout, p.stderr)
    return p.returncode, dict(l.split("=", 1) for l in p.stdout.splitlines() if "=" in l)


def lvs(top, work, cdls, layout=None, gds=None, schematic=None, odb=None, path_prefix=None, path=None):
    """lvs.py: the layout from an extraction (layout) or a GDS Magic extracts (gds); the schematic a
    Verilog with power pins (schematic) or the one OpenROAD writes from an .odb (odb). path_prefix goes
    before $PATH (a wrapped tool), path replaces it (no tool)."""
    env = dict(os.environ, SWALT_NETGEN_KIT_SETUP=str(NETGEN_KIT_SETUP))
    if path is not None:
        env["PATH"] = str(path)
    if path_prefix:
        env["PATH"] = f"{path_prefix}{os.pathsep}{env['PATH']}"
    cmd = [SCRIPTS / "lvs.py", "--top", top, "--cdl", *cdls, "--work", work, "--magicrc", MAGICRC,
           "--setup", ROOT / "signoff" / "netgen_setup.tcl"]
    cmd += ["--layout", layout] if layout else ["--gds", gds]
    cmd += ["--schematic", schematic] if schematic else ["--odb", odb]
    return _run(cmd, env)


def sim(tb, tb_top, rtl, routed, work, model=VMODEL):
    """sim.py: the testbench (top module tb_top) on the RTL and on the routed netlist."""
    return _run([SCRIPTS / "sim.py", "--model", model, "--tb", tb, "--tb-top", tb_top, "--rtl", rtl,
                 "--routed", routed, "--work", work])


MET4 = 71   # sky130 met4, GDS layer (drawing 20 and pin 16 are both met4 to Magic)


def met4_bridge(gds, top):
    """A deliberate test bug to draw on a copy of a block GDS: a met4 box (dbu) joining the strap under
    the VDD_DUT label to the one under the VPWR label (below it, across the empty row); it touches those
    two straps and no other met4 shape."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    met4 = db.Region()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.layer == MET4 and info.datatype in (20, 16):
            met4 += db.Region(cell.begin_shapes_rec(li))
    met4.merge()
    labels = {s.text_string: s.text_pos for li in ly.layer_indexes() if ly.get_info(li).datatype == 5
              for s in cell.shapes(li).each() if s.is_text()}
    dut, vp = (next(p.bbox() for p in met4.each() if p.bbox().contains(labels[n])) for n in ("VDD_DUT", "VPWR"))
    assert vp.top <= dut.bottom, (dut, vp)
    box = db.Box(min(dut.left, vp.left), vp.top - 500, max(dut.right, vp.right), dut.bottom + 500)
    hit = [p.bbox() for p in met4.interacting(db.Region(box)).each()]
    assert sorted(map(str, hit)) == sorted(map(str, (dut, vp))), (box, hit)
    return box

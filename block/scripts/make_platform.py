#!/usr/bin/env python3
"""Make the SWALT OpenROAD-flow-scripts platform from a copy of sky130hd.

The copy (cp -L, so rcx_patterns.rules is a file, not a dangling relative link) keeps what the
platform knows of the process: the technology LEF layers and vias, RC, KLayout layer map. It loses
every sky130_fd_sc_hd view (cell LEF, Liberty, GDS, CDL, map files), so no kit cell can reach
the block, and gets ours instead:

  * technology LEF: sites unithd/unithddbl replaced by swalt_site (site.width x cell.height);
  * cell LEF / Liberty / GDS: the SWALT views given on the command line;
  * tracks: li1/met1 y at track.pitch.y / track.offset.y (12 a row), li1 and met2 x at the site;
  * PDN: met1 rails of rail.met1.width following the row edges, met4 straps, met4 pins;
  * taps: swalt_tap at both row ends and at the interval derived from latchup.max (see tap_pitch);
  * fill: swalt_tap (the only well-continuous filler we have: wells and implants stay unbroken).

Every number comes from rules/sky130_swalt.rules.
"""
import argparse
import math
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "rules"))
from rules import Rules  # noqa: E402

GRID = None


def snap_down(v, step):
    return math.floor(round(v / step, 6)) * step


def tap_pitch(r, tap_w):
    """In-row distance between the left edges of successive taps (um), a multiple of the site.

    LU.2/LU.3 (latchup.max) bound the distance from any diffusion to the nearest tap. Between two
    taps at pitch P the farthest point of a logic cell lies midway, at (P - tap_w) / 2 from a tap
    cell edge; the tap's own diffusion sits edge.inset.diff inside that edge. So
        (P - tap_w) / 2 + edge.inset.diff <= latchup.max
    gives P <= 2 * (latchup.max - edge.inset.diff) + tap_w = p_max, the bound the tap check holds
    the routed DEF to. The placement keeps one further site of margin (Magic grows the well check
    14.915 um, not 15, and diffusion may sit right at the inset) and snaps down to the site grid.
    Returns (placement pitch, p_max).
    """
    site = r["site.width"]
    p_max = 2 * (r["latchup.max"] - r["edge.inset.diff"]) + tap_w
    return round(snap_down(p_max - site, site), 4), round(p_max, 4)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--src", required=True, help="sky130hd platform folder")
    ap.add_argument("--dst", required=True)
    ap.add_argument("--lef", required=True)
    ap.add_argument("--lib", required=True)
    ap.add_argument("--gds", nargs="+", required=True)
    ap.add_argument("--tap-width", type=float, default=None,
                    help="width of swalt_tap (default: read from the cell LEF)")
    a = ap.parse_args()
    r = Rules()
    src, dst = pathlib.Path(a.src), pathlib.Path(a.dst)
    if dst.exists():
        shutil.rmtree(dst)
    dst.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(["cp", "-rL", str(src), str(dst)], check=True)

    # Drop every kit-cell view.
    for sub in ("lef", "lib", "gds", "cdl", "lvs", "drc"):
        shutil.rmtree(dst / sub, ignore_errors=True)
        (dst / sub).mkdir()
    for f in list(dst.glob("cells_*.v")) + [dst / "config.mk", dst / "tapcell.tcl",
                                            dst / "pdn.tcl", dst / "make_tracks.tcl",
                                            dst / "fill.json"]:
        if f.exists():
            f.unlink()
    (dst / "sky130hd.lyt").rename(dst / "swalt.lyt")
    (dst / "sky130hd.lyp").rename(dst / "swalt.lyp")
    lyt = (dst / "swalt.lyt").read_text().replace("sky130hd.lyp", "swalt.lyp")
    # The GDS merge reads the DEF with these options: a region (a second supply's rows) would be written
    # on a layer the kit does not have (KLayout gave it 14/0), so regions stay out of the GDS.
    lyt, n = re.subn(r"<produce-regions>true</produce-regions>", "<produce-regions>false</produce-regions>", lyt)
    assert n == 1, "produce-regions not found in the KLayout tech file"
    (dst / "swalt.lyt").write_text(lyt)

    site, height = r["site.width"], r["cell.height"]
    # Technology LEF with our site.
    tlef = (src / "lef" / "sky130_fd_sc_hd.tlef").read_text()
    site_def = (f"SITE swalt_site\n  SYMMETRY Y ;\n  CLASS CORE ;\n"
                f"  SIZE {site:g} BY {height:g} ;\nEND swalt_site\n")
    tlef, n = re.subn(r"(?ms)^# High density, double height\n", "", tlef)
    tlef, n = re.subn(r"(?ms)^SITE unithd\n.*?^END unithd\n\s*", site_def + "\n", tlef)
    assert n == 1, "unithd site not found in the technology LEF"
    tlef, n = re.subn(r"(?ms)^SITE unithddbl\n.*?^END unithddbl\n\s*", "", tlef)
    assert n == 1, "unithddbl site not found"
    assert "unithd" not in tlef
    (dst / "lef" / "swalt.tlef").write_text(tlef)

    lef_text = pathlib.Path(a.lef).read_text()
    if "SITE swalt_site" not in lef_text:
        raise SystemExit(f"{a.lef}: the cells must name SITE swalt_site")
    shutil.copy(a.lef, dst / "lef" / "swalt_cells.lef")
    shutil.copy(a.lib, dst / "lib" / "swalt_cells.lib")
    for g in a.gds:
        shutil.copy(g, dst / "gds" / pathlib.Path(g).name)

    tap_w = a.tap_width
    if tap_w is None:
        m = re.search(r"MACRO swalt_tap\b.*?SIZE\s+([\d.]+)\s+BY", lef_text, re.S)
        if not m:
            raise SystemExit(f"{a.lef}: no swalt_tap with a SIZE")
        tap_w = float(m.group(1))
    pitch, p_max = tap_pitch(r, tap_w)

    # Tracks: 12 li1/met1 y-tracks a row; li1 and met2 x on the site.
    py, oy = r["track.pitch.y"], r["track.offset.y"]
    px, ox = r["track.pitch.x"], r["track.offset.x"]
    assert abs(height / py - round(height / py)) < 1e-9
    (dst / "make_tracks.tcl").write_text(
        "# SWALT: tracks from rules/sky130_swalt.rules\n"
        f"make_tracks li1  -x_offset {ox:g} -x_pitch {px:g} -y_offset {oy:g} -y_pitch {py:g}\n"
        f"make_tracks met1 -x_offset {oy:g} -x_pitch {py:g} -y_offset {oy:g} -y_pitch {py:g}\n"
        f"make_tracks met2 -x_offset {site/2:g} -x_pitch {site:g} -y_offset {site/2:g} -y_pitch {site:g}\n"
        "make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68\n"
        "make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92\n"
        "make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40\n")

    # Taps. OpenROAD's tapcell places a checkerboard: seen here, taps `distance` apart in some rows
    # and 2 * distance apart in the others, plus -endcap_master at both row ends. So the in-row
    # pitch is at most 2 * distance: distance = pitch / 2, snapped to the site. flow_figures.py
    # measures the real pitch in the final DEF and fails the flow if it exceeds the bound p_max.
    dist = snap_down(pitch / 2, site)
    (dst / "tapcell.tcl").write_text(
        "# SWALT taps. In-row pitch <= %.2f um, from latchup.max=%g edge.inset.diff=%g tap=%g um:\n"
        "#   (P - tap)/2 + inset <= latchup.max  ->  P <= %.3f, less one site of margin.\n"
        "tapcell -distance %.2f -tapcell_master swalt_tap -endcap_master swalt_tap\n"
        % (2 * dist, r["latchup.max"], r["edge.inset.diff"], tap_w, p_max, dist))

    # PDN: met1 rails on the row edges, met4 straps joining them, met4 pins.
    rail = r["rail.met1.width"]
    (dst / "pdn.tcl").write_text(f"""# SWALT PDN: met1 rails {rail:g} um centred on the row edges (as the cells draw them)
add_global_connection -net {{VDD}} -inst_pattern {{.*}} -pin_pattern {{^VPWR$}} -power
add_global_connection -net {{VDD}} -inst_pattern {{.*}} -pin_pattern {{^VPB$}}
add_global_connection -net {{VSS}} -inst_pattern {{.*}} -pin_pattern {{^VGND$}} -ground
add_global_connection -net {{VSS}} -inst_pattern {{.*}} -pin_pattern {{^VNB$}}
global_connect
set_voltage_domain -name {{CORE}} -power {{VDD}} -ground {{VSS}}
define_pdn_grid -name {{grid}} -voltage_domains {{CORE}} -pins {{met4}}
add_pdn_stripe -grid {{grid}} -layer {{met1}} -width {rail:g} -followpins
add_pdn_stripe -grid {{grid}} -layer {{met4}} -width 1.6 -pitch $::env(SWALT_PDN_M4_PITCH) -offset $::env(SWALT_PDN_M4_OFFSET)
add_pdn_connect -grid {{grid}} -layers {{met1 met4}}
""")

    (dst / "config.mk").write_text(f"""# SWALT platform (made by block/scripts/make_platform.py from a copy of sky130hd)
export PROCESS = 130
export TECH_LEF = $(PLATFORM_DIR)/lef/swalt.tlef
export SC_LEF = $(PLATFORM_DIR)/lef/swalt_cells.lef
export LIB_FILES = $(PLATFORM_DIR)/lib/swalt_cells.lib
export GDS_FILES = $(wildcard $(PLATFORM_DIR)/gds/*.gds)
# the oscillators (use case 2) are unclocked sources with no function: never a cell for synthesis or the resizer
export DONT_USE_CELLS = swalt_tap swalt_ring swalt_relosc
export FILL_CELLS = swalt_tap
export TAP_CELL_NAME = swalt_tap
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PLACE_SITE = swalt_site
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
# a design with supplies of its own (block/first5) gives its own PDN script
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export SWALT_PDN_M4_PITCH ?= 20.24
export SWALT_PDN_M4_OFFSET ?= 5.06
export PLACE_DENSITY ?= 0.60
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met4
export FASTROUTE_TCL = $(PLATFORM_DIR)/fastroute.tcl
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/swalt.lyt
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules
export SET_RC_TCL = $(PLATFORM_DIR)/setRC.tcl
export PWR_NETS_VOLTAGES ?= VDD 1.8
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1
# SWALT has no tie, buffer or clock-buffer cells: nothing may insert one.
# ABC needs a driver model for the inputs only; it inserts nothing.
export ABC_DRIVER_CELL = swalt_inv_1
export ABC_LOAD_IN_FF = 5
# No tie cell exists: a constant in a design maps to this name, which no LEF or Liberty has, so
# the flow stops there instead of using a kit cell.
export TIEHI_CELL_AND_PORT = SWALT_NO_TIE_CELL HI
export TIELO_CELL_AND_PORT = SWALT_NO_TIE_CELL LO
export SKIP_REPAIR_TIE_FANOUT = 1
export DONT_BUFFER_PORTS = 1
export SYNTH_INSBUF = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export REMOVE_ABC_BUFFERS = 1
export GPL_TIMING_DRIVEN = 0
""")
    print(f"platform: {dst}  site {site:g}x{height:g}  tap distance {dist:.2f} "
          f"(in-row pitch {2*dist:.2f} <= {p_max:.3f})")


if __name__ == "__main__":
    main()

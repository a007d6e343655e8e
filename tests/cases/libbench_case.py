"""Writes tests/cases/libbench_tt_025C_1v80.lib, a Liberty file in issue 16's format for the
independent bench's own tests (tests/test_libcheck.py), made before the characteriser covered these
cells:

- swalt_nand2_1: arc A->Y sensitised by the function, arc B->Y by `when : "A"`; the power tables of
  A->Y carry a load index of their own (first load 0.001 pF, not 0.0005), so points and floors must
  come from each table's own indices;
- swalt_nor2_1 and swalt_st6: max_capacitance below the default (the transition reaches the limit
  first), loads per pin;
- swalt_tist_k5: stuck at 1.8 V (its window is wider than the supply): no timing, dont_use,
  swalt_noswitch, leakage per held output level;
- swalt_tap.

Every number comes from the bench's own simulations (libbench), the whole 5x5 grid of each table, so
this file tests the bench's planning, its checks and the damage tests, not agreement with char.py
(the committed views do that).

    .venv/bin/python tests/cases/libbench_case.py --pexdir build/signoff --rundir build/char/libbench-case [--jobs 2]
"""
import argparse
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent / "characterisation"))
from libbench import measure  # noqa: E402

OUT = HERE / "libbench_tt_025C_1v80.lib"
SLEWS = (0.01, 0.05, 0.15, 0.5, 1.5)
LOADS = (0.0005, 0.002, 0.007, 0.025, 0.1)
# Where the slowest transition of the pin (input slew 1.5 ns) comes to about 1.45 ns, read off the
# bench's runs at 0.025 and 0.1 pF (rise transition, slew 1.5 ns: nor2 0.70 and 2.24 ns, st6 0.73 and 2.38 ns,
# on the netlists before the coupling fix; on the fixed ones it is 1.38 ns at these loads, 92 % of 1.5 ns).
CELLS = {
    "swalt_nand2_1": dict(area=2.7600, ins="AB", out="Y", func="!(A&B)", arcs=(("A", None), ("B", "A")),
                          cmax=0.1, sense="negative_unate", foot="swalt_nand2"),
    "swalt_nor2_1": dict(area=2.7600, ins="AB", out="Y", func="!(A|B)", arcs=(("A", None), ("B", None)),
                         cmax=0.06, sense="negative_unate", foot="swalt_nor2"),
    "swalt_st6": dict(area=4.1400, ins="A", out="Y", func="!A", arcs=(("A", None),), cmax=0.056,
                      sense="negative_unate", foot="swalt_st6"),
    "swalt_tist_k5": dict(area=8.2800, ins="A", out="X", func="A", arcs=(), cmax=0.1, foot="swalt_tist_k5",
                          whens=("!A&!X", "!A&X", "A&!X", "A&X")),
}
POWER_LOAD0 = {("swalt_nand2_1", "A"): 0.001}

HEADER = """/* SWALT independent bench: test case (tests/cases/libbench_case.py). Not a view: every number is
 * the bench's own simulation at tt_025C_1v80, in issue 16's format. Do not edit: regenerate.
 */
library (swalt_libbench_tt_025C_1v80) {
  delay_model : table_lookup;
  technology (cmos);
  revision : 1.0;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions (tt_025C_1v80) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
    tree_type : balanced_tree;
  }
  default_operating_conditions : tt_025C_1v80;
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  define (swalt_noswitch, cell, string);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_fanout_load : 1;
  default_max_transition : 1.5;
  default_max_capacitance : 0.1;
  default_max_fanout : 8;
  lu_table_template (del_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
    index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
  }
  power_lut_template (pwr_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.05, 0.15, 0.5, 1.5");
    index_2 ("0.0005, 0.002, 0.007, 0.025, 0.1");
  }
"""
PG = """    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      physical_connection : device_layer;
      voltage_name : VNB;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      physical_connection : device_layer;
      voltage_name : VPB;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
"""
TAP = """  cell (swalt_tap) {
    area : 1.8768;
    cell_footprint : "swalt_tap";
    dont_touch : true;
    dont_use : true;
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
  }
"""


def loads(cmax, first=LOADS[0]):
    return (first,) + LOADS[1:-1] + (cmax,) if cmax > LOADS[-2] else tuple(x * cmax / LOADS[-1] for x in LOADS)


def num(x):
    return f"{x:.6g}"


def table(kind, tmpl, s_idx, l_idx, val):
    rows = ", \\\n".join('            "' + ", ".join(num(val(s, c)) for c in l_idx) + '"' for s in s_idx)
    return (f"        {kind} ({tmpl}) {{\n          index_1 (\"{', '.join(num(s) for s in s_idx)}\");\n"
            f"          index_2 (\"{', '.join(num(c) for c in l_idx)}\");\n"
            f"          values ( \\\n{rows} \\\n          );\n        }}\n")


def whens(spec):
    if "whens" in spec:
        return spec["whens"]
    ins = spec["ins"]
    return tuple("&".join(p if (m >> (len(ins) - 1 - k)) & 1 else f"!{p}" for k, p in enumerate(ins))
                 for m in range(2 ** len(ins)))


def cell_text(name, spec, sims):
    """One cell; sims None writes zeros (the skeleton the bench plans its runs from)."""
    cmax = spec["cmax"]
    res = sims["cells"][name] if sims else None
    ws = whens(spec)
    leak = {}
    if res:
        plan = measure.Plan(OUT_SKELETON)
        cp = plan.cell(name)
        for w, ins, held in cp.leak:
            leak[w] = res["leak"][(measure.items(ins), measure.items(held))]["sup_w"] / 1e-9
    lk = lambda w: leak.get(w, 0.0)
    timed = bool(spec["arcs"])
    t = f"  cell ({name}) {{\n    area : {spec['area']:.4f};\n    cell_footprint : \"{spec['foot']}\";\n"
    if not timed:
        t += ("    dont_use : true;\n    swalt_noswitch : \"stuck: window wider than the supply at 1.8 V "
              "(test case; the bench's own simulation)\";\n")
    t += f"    cell_leakage_power : {num(sum(lk(w) for w in ws) / len(ws))};\n"
    for w in ws:
        t += (f"    leakage_power () {{\n      when : \"{w}\";\n      value : {num(lk(w))};\n"
              "      related_pg_pin : VPWR;\n    }\n")
    t += PG
    for p in spec["ins"]:
        caps = dict(rise_capacitance=0.0, fall_capacitance=0.0)
        if res:
            if timed:
                arc = (p, spec["out"])
                f = res["arcs"][arc][(SLEWS[2], loads(cmax)[0])]
            else:
                (key,) = [k for k in res["edges"] if k[0] == p and all(v == 0 for _, v in k[1])]
                f = res["edges"][key]
            caps = {k: f[k] for k in caps}
        caps["capacitance"] = (caps["rise_capacitance"] + caps["fall_capacitance"]) / 2
        t += (f"    pin ({p}) {{\n      direction : input;\n      related_power_pin : VPWR;\n"
              f"      related_ground_pin : VGND;\n      capacitance : {num(caps['capacitance'])};\n"
              f"      rise_capacitance : {num(caps['rise_capacitance'])};\n"
              f"      fall_capacitance : {num(caps['fall_capacitance'])};\n      max_transition : 1.5;\n    }}\n")
    o = spec["out"]
    t += (f"    pin ({o}) {{\n      direction : output;\n      function : \"{spec['func']}\";\n"
          f"      related_power_pin : VPWR;\n      related_ground_pin : VGND;\n"
          f"      max_capacitance : {num(cmax)};\n      max_transition : 1.5;\n")
    for rel, when in spec["arcs"]:
        figs = res["arcs"][(rel, o)] if res else {}
        val = lambda kind: (lambda s, c: figs[(s, c)][kind] if figs else 0.0)
        t += f"      timing () {{\n        related_pin : \"{rel}\";\n        timing_sense : {spec['sense']};\n" \
             f"        timing_type : combinational;\n"
        if when:
            t += f"        when : \"{when}\";\n        sdf_cond : \"{when}\";\n"
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            t += table(kind, "del_5x5", SLEWS, loads(cmax), val(kind))
        t += f"      }}\n      internal_power () {{\n        related_pin : \"{rel}\";\n        related_pg_pin : VPWR;\n"
        pl = loads(cmax, POWER_LOAD0.get((name, rel), LOADS[0]))
        for kind in ("rise_power", "fall_power"):
            t += table(kind, "pwr_5x5", SLEWS, pl, val(kind))
        t += "      }\n"
    t += "    }\n  }\n"
    return t


def write(path, sims):
    path.write_text(HEADER + "".join(cell_text(n, s, sims) for n, s in CELLS.items()) + TAP + "}\n")


def grid(name, spec):
    """Every point of every table of the cell's arcs."""
    pts = []
    for rel, _ in spec["arcs"]:
        for ls in (loads(spec["cmax"]), loads(spec["cmax"], POWER_LOAD0.get((name, rel), LOADS[0]))):
            pts += [((rel, spec["out"]), (s, c)) for s in SLEWS for c in ls]
    return list(dict.fromkeys(pts))


def main():
    global OUT_SKELETON
    ap = argparse.ArgumentParser()
    ap.add_argument("--pexdir", required=True)
    ap.add_argument("--rundir", required=True)
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args()
    rundir = pathlib.Path(a.rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    OUT_SKELETON = rundir / "skeleton_tt_025C_1v80.lib"
    write(OUT_SKELETON, None)
    timed = {n: grid(n, s) for n, s in CELLS.items() if s["arcs"]}
    sims = measure.simulate(OUT_SKELETON, a.pexdir, rundir / "grid", a.jobs, only=timed)
    untimed = measure.simulate(OUT_SKELETON, a.pexdir, rundir / "untimed", a.jobs,
                               cells=[n for n, s in CELLS.items() if not s["arcs"]])
    sims = measure.merge(sims, untimed)
    bad = [(c, k) for c, r in sims["cells"].items() for k, pts in r["arcs"].items() for f in pts.values()
           if "error" in f]
    bad += [(c, k) for c, r in sims["cells"].items() for k, f in r["edges"].items() if "error" in f]
    if bad:
        sys.exit(f"runs failed: {bad}")
    write(OUT, sims)
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()

"""The spec test: the block's constraints, derates, limits and corners as OpenSTA sees them, compared
with the spec (../shared/spec/swalt.toml; SWALT_SPEC=<file> reads another).

`make block` runs OpenRCX and OpenSTA at each block corner (block/Makefile's STA_CORNERS);
block/scripts/sta_check.py records what OpenSTA holds after read_sdc (its Tcl API and reports, never
the SDC text) as the readout in the record block-sta/<corner>. compare() holds those readouts to the
spec. A copy of the spec with any one value changed must disagree with the same readouts
(test_spec_mutation_is_caught).

The first5 block (block/first5/, records block-sta/swalt_first5.<corner>) is held to the same spec on its
timed ports, the logic region's `in` and `out`; its DUT ports, on VDD_DUT which no block corner
describes, are the ones OpenSTA finds untimed, exactly (test_first5_matches_spec).
"""
import copy
import json
import math
import os
import pathlib
import re
import subprocess
import tomllib

import pytest

from conftest import PDK_ROOT, ROOT, inner_pytest, need_kit, rec

SPEC = pathlib.Path(os.environ.get("SWALT_SPEC", ROOT.parent / "shared" / "spec" / "swalt.toml"))
LIB_DIR = ROOT / "views" / "lib"
RCX_DIR = PDK_ROOT / "sky130A" / "libs.tech" / "openlane"
F5_RTL = ROOT / "block" / "first5" / "swalt_first5.v"
PROCESSES = ("tt", "ss", "ff")
RCS = ("nom", "max", "min")


def load_spec(path=SPEC):
    with open(path, "rb") as f:
        return tomllib.load(f)


def dump_spec(spec):
    """TOML text of a spec (scalars, tables of scalars, arrays of tables: what the spec uses)."""
    def val(v):
        if isinstance(v, bool):
            return "true" if v else "false"
        if isinstance(v, str):
            return json.dumps(v)
        return repr(v)
    lines = [f"{k} = {val(v)}" for k, v in spec.items() if not isinstance(v, (dict, list))]
    for k, v in spec.items():
        if isinstance(v, dict):
            lines += [f"[{k}]"] + [f"{kk} = {val(vv)}" for kk, vv in v.items()]
        elif isinstance(v, list):
            for d in v:
                lines += [f"[[{k}]]"] + [f"{kk} = {val(vv)}" for kk, vv in d.items()]
    return "\n".join(lines) + "\n"


def name_says(name, process, temp, vdd):
    """Whether a corner name in the kit's style (tt_025C_1v80, ff_n40C_1v95) says exactly these."""
    m = re.fullmatch(r"([a-z]+)_(n?)(\d+)C_(\d+)v(\d+)", name)
    if not m:
        return False
    t = -int(m[3]) if m[2] else int(m[3])
    v = int(m[4]) + int(m[5]) / 10 ** len(m[5])
    return m[1] == process and t == temp and same(v, vdd)


def same(a, b):
    # readouts carry 6 decimals (ns, pF) or float32 precision
    return isinstance(a, (int, float)) and math.isclose(a, b, rel_tol=1e-6, abs_tol=1e-6)


def real(p):
    return os.path.realpath(p) if p else None


def compare(spec, readouts, libviews):
    """Every disagreement between the spec and OpenSTA's readouts, one string each (empty: agree).

    readouts: {corner: readout of sta_check.py}; libviews: {file: OpenSTA's view of that Liberty}."""
    bad = []

    def check(what, got, want):
        if not same(got, want):
            bad.append(f"{what}: OpenSTA {got}, spec {want}")

    corners = {c["name"]: c for c in spec["block_corner"]}
    if set(corners) != set(readouts):
        bad.append(f"block corners: spec {sorted(corners)}, timed {sorted(readouts)}")
    s, d, lim = spec["sdc"], spec["derate"], spec["limits"]
    for name, c in corners.items():
        r = readouts.get(name)
        if r is None:
            continue
        tag = name
        if not name_says(name, c["process"], c["temp"], c["vdd"]):
            bad.append(f"{tag}: name does not say process {c['process']}, {c['temp']} C, {c['vdd']} V")
        # the Liberty and the RC rules this corner was timed with
        libs = r["libraries"]
        if len(libs) != 1:
            bad.append(f"{tag}: {len(libs)} Liberty libraries read")
        for lib in libs:
            want = LIB_DIR / f"swalt_{name}.lib"
            if real(lib.get("file")) != real(want):
                bad.append(f"{tag}: Liberty read {lib.get('file')}, spec corner needs {want}")
            if lib["name"] != f"swalt_{name}":
                bad.append(f"{tag}: library {lib['name']}, spec swalt_{name}")
            check(f"{tag}: Liberty temperature", lib.get("temperature"), c["temp"])
            check(f"{tag}: Liberty voltage", lib.get("voltage"), c["vdd"])
        rules = RCX_DIR / f"rules.openrcx.sky130A.{c['rc']}.calibre"
        if real(r.get("rc_rules")) != real(rules):
            bad.append(f"{tag}: OpenRCX read {r.get('rc_rules')}, spec rc {c['rc']} needs {rules}")
        if not r.get("spef_file") or real(r.get("spef_file")) != real(r.get("spef_written")):
            bad.append(f"{tag}: OpenSTA read SPEF {r.get('spef_file')}, OpenRCX wrote {r.get('spef_written')}")
        # [sdc]
        if not r["clocks"]:
            bad.append(f"{tag}: no clock")
        for clk, v in r["clocks"].items():
            check(f"{tag}: clock {clk} period", v["period_ns"], s["clock_period_ns"])
        for kind in ("setup", "hold"):
            vals = r["uncertainty"][kind]
            if not vals:
                bad.append(f"{tag}: no {kind} uncertainty read")
            for v in vals:
                check(f"{tag}: {kind} uncertainty", v, s["clock_uncertainty_ns"])
        if set(r["delay_clocks"]) - set(r["clocks"]) or not r["delay_clocks"]:
            bad.append(f"{tag}: I/O delays relative to {sorted(set(r['delay_clocks']))}")
        for ports, table, key in ((r["inputs"], r["input_delay"], "input_delay_ns"),
                                  (r["outputs"], r["output_delay"], "output_delay_ns"),
                                  (r["inputs"], r["input_transition"], "input_transition_ns"),
                                  (r["outputs"], r["output_load_pf"], "output_load_pf")):
            if not ports:
                bad.append(f"{tag}: no ports for {key}")
            for port in ports:
                edges = table.get(port, {})
                if len(edges) < 2:
                    bad.append(f"{tag}: {key} of {port} not read")
                for edge, v in edges.items():
                    check(f"{tag}: {key} {port} {edge}", v, s[key])
        # [derate]: cell and net, rise and fall
        for side in ("late", "early"):
            for kind in ("cell", "net"):
                for rf in ("rise", "fall"):
                    check(f"{tag}: derate {side} {kind} {rf}", r["derate"].get(f"{side}.{kind}.{rf}"), d[side])
        # [limits]: at the ports only the SDC's limit applies; no pin may be allowed more
        ports = set(r["inputs"]) | set(r["outputs"])
        for kind, key in (("slew", "max_transition_ns"), ("capacitance", "max_capacitance_pf"),
                          ("fanout", "max_fanout")):
            pins = r["limits"].get(kind, {})
            at_ports = {p: v["limit"] for p, v in pins.items() if p in ports}
            if not at_ports:
                bad.append(f"{tag}: no {kind} limit read at a port")
            for p, v in at_ports.items():
                check(f"{tag}: max {kind} at port {p}", v, lim[key])
            for p, v in pins.items():
                if v["limit"] > lim[key] * (1 + 1e-6):
                    bad.append(f"{tag}: max {kind} at {p} is {v['limit']} > spec {lim[key]}")
    # [[lib_corner]]: names consistent with their conditions; a shipped Liberty holds them
    for lc in spec.get("lib_corner", []):
        name = lc["name"]
        c = {**corners.get(name, {}), **lc}
        if not all(k in c for k in ("process", "temp", "vdd")):
            bad.append(f"lib corner {name}: no process/temp/vdd (and no block corner of that name)")
            continue
        if not name_says(name, c["process"], c["temp"], c["vdd"]):
            bad.append(f"lib corner {name}: name does not say {c['process']}, {c['temp']} C, {c['vdd']} V")
        view = libviews.get(real(LIB_DIR / f"swalt_{name}.lib"))
        if not view:
            bad.append(f"lib corner {name}: no Liberty file swalt_{name}.lib shipped")
        else:
            if view["name"] != f"swalt_{name}":
                bad.append(f"lib corner {name}: library {view['name']}")
            check(f"lib corner {name}: Liberty temperature", view["temperature"], c["temp"])
            check(f"lib corner {name}: Liberty voltage", view["voltage"], c["vdd"])
    return bad


def leaves(spec, path=()):
    for k, v in spec.items():
        if isinstance(v, dict):
            yield from leaves(v, path + (k,))
        elif isinstance(v, list):
            for i, d in enumerate(v):
                yield from leaves(d, path + (k, i))
        else:
            yield path + (k,), v


def mutations(spec):
    """(path, new value): every value of the spec changed, numbers 0.1 % (integers 1) each way."""
    for path, v in leaves(spec):
        key = path[-1]
        if isinstance(v, bool):
            yield path, not v
        elif isinstance(v, int):
            yield path, v + 1
            yield path, v - 1
        elif isinstance(v, float):
            yield path, v * 1.001
            yield path, v * 0.999
        elif key == "process":
            yield path, PROCESSES[(PROCESSES.index(v) + 1) % 3] if v in PROCESSES else v + "x"
        elif key == "rc":
            yield path, RCS[(RCS.index(v) + 1) % 3] if v in RCS else v + "x"
        else:  # a corner name: its last digit changed
            yield path, v[:-1] + str((int(v[-1]) + 1) % 10) if v[-1].isdigit() else v + "x"


def with_value(spec, path, value):
    s = copy.deepcopy(spec)
    node = s
    for k in path[:-1]:
        node = node[k]
    node[path[-1]] = value
    return s


MUTATIONS = list(mutations(load_spec())) if SPEC.exists() else [(("missing spec",), None)]


@pytest.fixture(scope="module")
def spec():
    assert SPEC.exists(), f"no spec at {SPEC} (set SWALT_SPEC)"
    return load_spec()


def sta_readouts(prefix=""):
    """{corner: readout} at every corner make timed (the records block-sta/<prefix><corner> of
    block/Makefile's STA_CORNERS)."""
    corners = re.search(r"^STA_CORNERS\s*:=\s*(.*)$", (ROOT / "block" / "Makefile").read_text(), re.M).group(1)
    recs = {c: rec("block-sta", prefix + c) for c in corners.split()}
    for c, r in recs.items():
        print(f"block-sta/{prefix}{c}: {r.verdict} {json.dumps(r.counts)}")
    assert all(r.passed for r in recs.values()), "a block STA run failed: " + \
        "; ".join(f"{prefix}{c}: {r.data['failed']}" for c, r in recs.items() if not r.passed)
    return {c: r.data["readout"] for c, r in recs.items()}


@pytest.fixture(scope="module")
def readouts():
    return sta_readouts()


@pytest.fixture(scope="module")
def first5_readouts():
    return sta_readouts("swalt_first5.")


def first5_dut_ports(text=None):
    """The first5 block's ports wired to a DUT instance (dut_*), read from its Verilog, not from make."""
    text = F5_RTL.read_text() if text is None else text
    text = re.sub(r"//[^\n]*", "", text)
    head = re.search(r"\bmodule\s+swalt_first5\s*\(([^)]*)\)\s*;", text)
    assert head, f"no module swalt_first5 in {F5_RTL}"
    ports = {p.strip() for p in head.group(1).split(",")}
    duts = re.findall(r"^\s*(?:\(\*[^*]*\*\)\s*)?\w+\s+(dut_\w+)\s*\((.*?)\)\s*;", text, re.M | re.S)
    assert duts, f"no dut_* instance in {F5_RTL}"
    nets = {n for _, conn in duts for n in re.findall(r"\.\w+\s*\(\s*(\w+)\s*\)", conn)}
    return sorted(nets & ports)


@pytest.fixture(scope="session")   # one OpenSTA run a worker, however the tests are interleaved
def libviews(tmp_path_factory):
    """OpenSTA's view (name, temperature, voltage) of every committed Liberty file."""
    need_kit()
    files = sorted(LIB_DIR.glob("*.lib"))
    tcl = tmp_path_factory.mktemp("libviews") / "libviews.tcl"
    tcl.write_text("".join(f"read_liberty {f}\n" for f in files) + """
foreach lib [get_libs *] {
  set oc [$lib default_operating_conditions]
  puts "SWALT_LIB [get_property $lib filename] [get_name $lib] [$oc temperature] [$oc voltage]"
}
""")
    p = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True)
    views = {real(f): {"name": n, "temperature": float(t), "voltage": float(v)}
             for f, n, t, v in re.findall(r"^SWALT_LIB (\S+) (\S+) (\S+) (\S+)$", p.stdout, re.M)}
    assert len(views) == len(files), p.stdout + p.stderr
    return views


def test_spec_dump_round_trip(spec):
    """The writer of the mutated copies writes the spec itself back unchanged."""
    assert tomllib.loads(dump_spec(spec)) == spec


def test_block_matches_spec(spec, readouts, libviews):
    for name, r in readouts.items():
        lib = r["libraries"][0] if r["libraries"] else {}
        print(f"{name}: Liberty {lib.get('file')} ({lib.get('name')}, {lib.get('temperature')} C, "
              f"{lib.get('voltage')} V), RC rules {r['rc_rules']}, SPEF {r['spef_file']}")
        print(f"  clocks {r['clocks']}  uncertainty {r['uncertainty']}")
        print(f"  input delay {r['input_delay']}  output delay {r['output_delay']}")
        print(f"  input transition {r['input_transition']}  output load {r['output_load_pf']}")
        print(f"  derate {r['derate']}")
        ports = set(r["inputs"]) | set(r["outputs"])
        print("  limits at ports " + str({k: {p: v['limit'] for p, v in pins.items() if p in ports}
                                          for k, pins in r["limits"].items()}))
        print(f"  worst {r['worst']}")
    bad = compare(spec, readouts, libviews)
    assert not bad, "block differs from the spec:\n" + "\n".join(bad)


@pytest.mark.parametrize("block", ["readouts", "first5_readouts"])
@pytest.mark.parametrize("path,value", MUTATIONS,
                         ids=[".".join(map(str, p)) + f"={v:.6g}" if isinstance(v, float)
                              else ".".join(map(str, p)) + f"={v}" for p, v in MUTATIONS])
def test_spec_mutation_is_caught(path, value, block, spec, libviews, tmp_path, request):
    """A copy of the spec with this one value changed must disagree with the same readouts, of the
    inv_chain block (readouts) and of the first5 block (first5_readouts)."""
    readouts = request.getfixturevalue(block)
    mutant = tmp_path / "swalt.toml"
    mutant.write_text(dump_spec(with_value(spec, path, value)))
    base = set(compare(spec, readouts, libviews))
    new = set(compare(load_spec(mutant), readouts, libviews)) - base
    print("\n".join(sorted(new)))
    assert new, f"spec with {'.'.join(map(str, path))} = {value} still agrees with OpenSTA ({block})"


def test_first5_matches_spec(spec, first5_readouts, libviews):
    """The first5 block at every block corner: its timed ports (in, out) carry the spec's constraints as
    inv_chain's do; the ports OpenSTA finds untimed are exactly the DUT ports of its Verilog, and every
    other port is timed."""
    duts = first5_dut_ports()
    print(f"DUT ports (swalt_first5.v): {duts}")
    assert len(duts) == 8, duts   # an input and an output of each of the four DUTs
    bad = []
    for name, r in first5_readouts.items():
        print(f"{name}: timed inputs {r['inputs']} outputs {r['outputs']}, untimed {r['untimed']}")
        print(f"  input delay {r['input_delay']}  output delay {r['output_delay']}")
        print(f"  input transition {r['input_transition']}  output load {r['output_load_pf']}")
        print(f"  untimed paths {r['untimed_paths']}")
        print(f"  worst {r['worst']}")
        if r["untimed"] != duts:
            bad.append(f"{name}: OpenSTA finds untimed {r['untimed']}, the DUT ports are {duts}")
        if sorted(r["inputs"] + r["outputs"]) != sorted(set(r["ports"] or []) - set(duts)):
            bad.append(f"{name}: timed {r['inputs'] + r['outputs']}, ports {r['ports']} less the DUT ports")
    bad += compare(spec, first5_readouts, libviews)
    assert not bad, "first5 block differs from the spec:\n" + "\n".join(bad)


def test_first5_dut_ports_read_from_verilog():
    """first5_dut_ports reads the Verilog: a copy with one DUT's output wired to a net that is no port
    loses that port; one with a fifth DUT on new ports gains them."""
    text = F5_RTL.read_text()
    duts = first5_dut_ports(text)
    cut, n = re.subn(r"(dut_k5\s*\([^;]*\.X\()k5_x\)", r"\1n1)", text)
    assert n == 1
    assert first5_dut_ports(cut) == sorted(set(duts) - {"k5_x"})
    more = text.replace("module swalt_first5 (in,", "module swalt_first5 (in, b_a, b_y,").replace(
        "endmodule", "  swalt_inv_1 dut_b (.A(b_a), .Y(b_y));\nendmodule")
    assert first5_dut_ports(more) == sorted(duts + ["b_a", "b_y"])


def test_liberty_default_limits(spec):
    """Every committed Liberty file is one of the spec's lib corners. A block corner's carries the spec's
    limits as default_max_*; a low-supply corner's (the spec's [limits] hold at the block corners only)
    states its own, each a positive number, and says why in its header."""
    keys = {"transition": "max_transition_ns", "capacitance": "max_capacitance_pf",
            "fanout": "max_fanout"}
    block = {c["name"] for c in spec["block_corner"]}
    shipped = {c["name"] for c in spec["lib_corner"]}
    bad = []
    files = sorted(LIB_DIR.glob("*.lib"))
    assert files
    assert sorted(f.stem for f in files) == sorted(f"swalt_{n}" for n in shipped)
    for f in files:
        text = f.read_text()
        got = dict(re.findall(r"^\s*default_max_(\w+)\s*:\s*([-\d.eE+]+)\s*;", text, re.M))
        print(f.name, got)
        for kind, key in keys.items():
            if kind not in got:
                bad.append(f"{f.name}: no default_max_{kind}")
            elif f.stem[len("swalt_"):] not in block:
                if not float(got[kind]) > 0:
                    bad.append(f"{f.name}: default_max_{kind} {got[kind]} is no limit")
            elif not same(float(got[kind]), spec["limits"][key]):
                bad.append(f"{f.name}: default_max_{kind} {got[kind]}, spec {spec['limits'][key]}")
        if f.stem[len("swalt_"):] not in block and "Limits of this low-supply corner" not in text:
            bad.append(f"{f.name}: a low-supply file that does not say why its limits are what they are")
    assert not bad, "\n".join(bad)


def test_spec_override_by_env(spec, readouts, tmp_path):
    """SWALT_SPEC=<file> is what the spec test reads: the test run on a copy with the clock period
    0.1 % off fails, on an unchanged copy it passes."""
    for factor, passes in ((1.0, True), (1.001, False)):
        f = tmp_path / f"spec_{factor}.toml"
        f.write_text(dump_spec(with_value(spec, ("sdc", "clock_period_ns"), spec["sdc"]["clock_period_ns"] * factor)))
        p = inner_pytest("tests/test_spec.py::test_block_matches_spec", {"SWALT_SPEC": str(f)})
        print(p.stdout.splitlines()[-1] if p.stdout else p.stderr)
        assert (p.returncode == 0) == passes, p.stdout[-2000:]
        if not passes:
            assert "clock vclk period" in p.stdout

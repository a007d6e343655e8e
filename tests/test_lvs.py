"""LVS's port order and its W/L tolerance, on every logic cell (issue 24).

Port order. netgen pairs a top cell's pins by name: a CDL whose `.subckt` line lists two ports the other
way round still "matches uniquely". Every bench, parent netlist and CDL user instantiates a cell by
position, so lvs.py compares the extracted netlist's `.subckt` port list with the schematic's (a row's:
row_schematic's). Here, for every logic cell, a copy of its CDL with its first two signal ports swapped on
the `.subckt` line (device lines untouched) fails the cell's and the row's LVS on the port order alone
(netgen still matches, no property error) and the make item records both orders. Of the other steps, DRC
(Magic and KLayout), the contact count, the islands and the no-copy search read no CDL (their records list
none), so the copy cannot reach them: they pass it trivially, as their clean records show. Extraction (pex)
reads the CDL for its pin names only: its netlists must carry the layout's ports in the layout's port-index
order under the CDL's names, so with the copy it writes the clean netlists and passes; the order against the
CDL is LVS's alone. A netlist or CDL whose `.subckt` header cannot be read is a miss (SignoffError), never a
pass.

Tolerance. netgen (base/netcmp.c, PropertyMatch) flags a double property when
    pd = 2 |a - b| / (a + b)  >  tolerance,
a the layout's value and b the schematic's (pd is symmetric), with netgen_setup.tcl's tolerance 1e-4 on w
and l of every FET. So for a layout value x the schematic passes up to
    b+ = x (2 + t) / (2 - t)   above,      b- = x (2 - t) / (2 + t)   below,
t = 1e-4 (w 1.0: 1.000100005 / 0.999900005; w 1.2: 1.200120006 / 1.199880006; l 0.22: 0.2200220011 /
0.2199780011). Each case sets one device's w or l at pd = k t, k = 1.05 (just past: a property error on
that property and nothing else) or 0.95 (just inside: a pass), above and below, for one nfet and one pfet of
every cell: b = x (2 + s k t) / (2 - s k t), s = +1 above, -1 below, written with 12 significant digits.
Parallel devices: the kit setup merges devices in parallel (`parallel {w add}`); the m copies of a CDL
device and the fingers drawn for them are merged alike on both sides (netgen reports the per-finger w, e.g.
`w circuit1: 1   circuit2: 1.00011` for tist_k1o5's m=5 XMN1), and adding m equal widths leaves the
relative pd unchanged, so the edge of a device with m is the same. The case device is the one with the
largest m of its type (st6, buf_2, tist_k5 and tist_k1o5 have m=2 or m=5 devices), and a device with
another CDL line in parallel with it (a sum across lines) is refused rather than guessed. One extraction a
cell; each case its own netgen run and verdict.
"""
import re
import sys
from pathlib import Path

import pytest

from conftest import ROOT, rec

sys.path.insert(0, str(ROOT / "signoff"))
import lvs  # noqa: E402
import pex  # noqa: E402
from test_signoff import cells_dir, logic_cells  # noqa: E402
from tools import TAP, SignoffError, schematic  # noqa: E402

SUPPLIES = ("VGND", "VPWR", "VNB", "VPB")
TOL = 1e-4          # the tolerance these cases pin (netgen_setup.tcl must say the same)
PAST, INSIDE = 1.05, 0.95


def swapped_pair(ports):
    """The two ports a damage case swaps: the first two signal ports, or the one signal and the first supply."""
    sig = [p for p in ports if p not in SUPPLIES]
    sup = [p for p in ports if p in SUPPLIES]
    pair = sig[:2] if len(sig) >= 2 else sig[:1] + sup[:1]
    assert len(pair) == 2, f"no two ports to swap in {ports}"
    return pair


def swap_header(text, cell, a, b):
    """Text of a CDL with ports a and b swapped on the `.subckt cell` line only."""
    m = re.search(rf"^(\.SUBCKT\s+{re.escape(cell)}\s+)([^\n]*)$", text, re.M | re.I)
    assert m, f"no .SUBCKT {cell} line"
    ports = m.group(2).split()
    i, j = ports.index(a), ports.index(b)
    ports[i], ports[j] = ports[j], ports[i]
    return text[:m.start(2)] + " ".join(ports) + text[m.end(2):], ports


# ---------------------------------------------------------------- the clean library, from the records
@pytest.mark.parametrize("cell", logic_cells())
def test_lvs_records_port_order(cell):
    want = lvs.subckt_ports(schematic(cell), cell)
    sig = [p for p in want if p not in SUPPLIES]
    for item, order in ((cell, want), (f"row_{cell}", ["VGND", "VPWR"] + sig)):
        r = rec("lvs", item)
        assert r.counts["port_order_equal"] == 1, f"lvs {item}: {r.data['port_order']}"
        assert r.data["ports_layout"] == r.data["ports_schematic"] == order, (item, r.data)
        net = [k for k in r.outputs if k.endswith(f"{item}.spice")]
        assert len(net) == 1 and lvs.subckt_ports(ROOT / net[0], item) == order, (item, net)


def test_generated_port_numbers_follow_the_cdl():
    # the generator numbers each pin label `port N` by its place on the CDL's .subckt line; ext2spice
    # writes ports in that order, which is what the LVS comparison sees
    for cell in logic_cells() + [TAP]:
        text = (cells_dir() / f"{cell}.mag").read_text()
        ports = re.findall(r"^(?:flabel|rlabel)\s.*\s(\S+)\nport (\d+) ", text, re.M)
        byn = sorted(ports, key=lambda p: int(p[1]))
        assert [int(n) for _, n in byn] == list(range(1, len(byn) + 1)), (cell, ports)
        assert [p for p, _ in byn] == lvs.subckt_ports(schematic(cell), cell), (cell, byn)


# ---------------------------------------------------------------- reading a .subckt header
def test_subckt_ports_reads_the_header_or_refuses(tmp_path):
    f = tmp_path / "a.cdl"

    def ports(text, cell="c"):
        f.write_text(text)
        return lvs.subckt_ports(f, cell)
    assert ports("* x\n.SUBCKT c A B\n+ Y\nM1 Y A B B n\n.ENDS\n") == ["A", "B", "Y"]
    assert ports(".subckt c A Y w=1 l=2\n.ends\n") == ["A", "Y"]
    assert ports(".subckt d B A\n.ends\n.subckt c A Y\n.ends\n") == ["A", "Y"]
    for bad in ("", ".SUBCKT d A Y\n.ENDS\n", ".SUBCKT c\n.ENDS\n", ".SUBCKT c A A\n.ENDS\n",
                ".SUBCKT c A Y\n.ENDS\n.SUBCKT c A Y\n.ENDS\n", "* .SUBCKT c A Y\n", ".SUBCKT c w=1\n.ENDS\n"):
        with pytest.raises(SignoffError):
            ports(bad)
    with pytest.raises(SignoffError):
        lvs.subckt_ports(tmp_path / "missing.cdl", "c")
    (tmp_path / "bin.cdl").write_bytes(b"\xff\xfe\x00.SUBCKT c A\n")
    with pytest.raises(SignoffError):
        lvs.subckt_ports(tmp_path / "bin.cdl", "c")


def test_unreadable_header_is_a_miss(tmp_path, monkeypatch):
    """A CDL or an extracted netlist whose header cannot be read stops the comparison (SignoffError: make's
    item exits 2 and writes no record), whatever netgen would say."""
    import signoff as so
    cell = "swalt_inv_1"
    job = tmp_path / "lvs"
    lay = lvs.extract_lvs(cells_dir(), tmp_path, cell, job)
    text = schematic(cell).read_text()
    cases = {"renamed": text.replace(f".SUBCKT {cell} ", f".SUBCKT {cell}x "),
             "no_header": re.sub(r"^\.SUBCKT.*\n", "", text, flags=re.M),
             "twice": text + text[text.index(".SUBCKT"):]}
    for name, t in cases.items():
        sch = tmp_path / f"{name}.cdl"
        sch.write_text(t)
        with pytest.raises(SignoffError, match=re.escape(str(sch))):
            lvs.compare(lay, cell, sch, cell, job, name)
    bad = tmp_path / "garbled.spice"
    bad.write_text(lay.read_text().replace(f".subckt {cell} ", ".subckt "))
    with pytest.raises(SignoffError, match="garbled.spice"):
        lvs.compare(bad, cell, schematic(cell), cell, job, "garbled")
    # the make item: the same miss
    sch = tmp_path / "renamed.cdl"
    monkeypatch.setattr(lvs, "schematic", lambda c: sch if c == cell else schematic(c))
    monkeypatch.setattr(so, "schematic", lvs.schematic)
    with pytest.raises(SignoffError):
        so.do_lvs(cells_dir(), tmp_path / "item", cell)


# ---------------------------------------------------------------- two ports swapped
@pytest.mark.parametrize("cell", logic_cells())
def test_port_swap_fails_lvs(tmp_path, monkeypatch, cell):
    import signoff as so
    cells = cells_dir()
    clean = lvs.subckt_ports(schematic(cell), cell)
    a, b = swapped_pair(clean)
    text, swapped = swap_header(schematic(cell).read_text(), cell, a, b)
    copy = tmp_path / schematic(cell).name
    copy.write_text(text)
    assert lvs.subckt_ports(copy, cell) == swapped != clean
    monkeypatch.setattr(lvs, "schematic", lambda c: copy if c == cell else schematic(c))
    monkeypatch.setattr(so, "schematic", lvs.schematic)
    monkeypatch.setattr(pex, "schematic", lvs.schematic)

    # the make item: netgen matches by name, the port order fails it, and the record names both orders
    judged, counts, inputs, outputs, data = so.do_lvs(cells, tmp_path / "out", cell)
    assert judged == "fail", (counts, data)
    assert counts == {"match": 1, "property_errors": 0, "black_boxes": 0, "port_order_equal": 0}, (counts, data)
    assert data["final"] == "Circuits match uniquely."
    assert data["ports_layout"] == clean and data["ports_schematic"] == swapped, data
    assert f"layout ({cell}.spice) {' '.join(clean)}" in data["port_order"], data["port_order"]
    assert f"schematic ({copy.name}) {' '.join(swapped)}" in data["port_order"], data["port_order"]
    assert copy.resolve() in [Path(p).resolve() for p in inputs]

    # its row (row_schematic builds the row from the copy): fails on the port order alone too
    r = lvs.check_row(cells, tmp_path / "out", cell)
    sig = [p for p in clean if p not in SUPPLIES]
    sig_sw = [p for p in swapped if p not in SUPPLIES]
    assert r.match and not r.props and not r.boxes, f"row: {r.final}; see {r.rpt}"
    assert not r.ports_same and not r.ok, r.ports_msg
    assert r.lay_ports == ["VGND", "VPWR"] + sig and r.sch_ports == ["VGND", "VPWR"] + sig_sw, r.ports_msg

    # extraction reads the CDL's pin names only: its netlists are the clean ones, pins in the layout's order
    # with devices, R and C, and it passes the copy (the order is LVS's check)
    ok, res = pex.pex_cell(cells, tmp_path / "pex", cell)
    for f, v in res.items():
        assert v["pins"] == clean and v["X"] > 0 and v["C"] > 0, (f.name, v)
        assert v["R"] > 0 or f.name.endswith(".c.spice"), (f.name, v)
    assert ok, "pex failed a CDL whose ports are only swapped: port order is LVS's check"


@pytest.mark.parametrize("cell", logic_cells()[:1])
def test_pex_fails_a_cdl_pin_name_it_does_not_carry(tmp_path, monkeypatch, cell):
    """What pex does judge from the CDL: the names. A copy with one signal port renamed fails it."""
    clean = lvs.subckt_ports(schematic(cell), cell)
    a = [p for p in clean if p not in SUPPLIES][0]
    text = schematic(cell).read_text()
    head = next(l for l in text.splitlines() if l.upper().startswith(f".SUBCKT {cell.upper()} "))
    copy = tmp_path / schematic(cell).name
    copy.write_text(text.replace(head, head.replace(f" {a} ", " NOSUCHPIN ", 1) if f" {a} " in head + " "
                                 else head + " NOSUCHPIN"))
    monkeypatch.setattr(pex, "schematic", lambda c: copy if c == cell else schematic(c))
    ok, res = pex.pex_cell(cells_dir(), tmp_path / "pex", cell)
    assert not ok, "pex passed a CDL naming a pin the layout has not"


@pytest.mark.parametrize("edit, why", [
    (lambda s: s.replace("port 1 ", "port 2 ", 1), "given twice"),
    (lambda s: re.sub(r"^port \d+ .*\n", "", s, flags=re.M), "no port"),
    (lambda s: re.sub(r"^([fr]label .*)\n(port 1 )", r"\2", s, count=1, flags=re.M), "has no label"),
])
def test_mag_ports_refuses_what_it_cannot_read(tmp_path, edit, why):
    mag = cells_dir() / "swalt_inv_1.mag"
    assert pex.mag_ports(mag) == lvs.subckt_ports(schematic("swalt_inv_1"), "swalt_inv_1")
    bad = tmp_path / "swalt_inv_1.mag"
    bad.write_text(edit(mag.read_text()))
    with pytest.raises(SignoffError, match=why):
        pex.mag_ports(bad)


@pytest.mark.parametrize("cell", logic_cells())
def test_steps_that_read_no_cdl(cell):
    """The other steps of the damage case above: those that read no CDL cannot see the swapped copy and pass it
    as they passed the clean cell (their records list no .cdl input); pex and lvs list theirs."""
    for step, item in (("drc", cell), ("drc", f"row_{cell}"), ("kdrc", f"row_{cell}"), ("contacts", cell),
                       ("islands", cell), ("nocopy", cell), ("pexcap", cell)):
        r = rec(step, item)
        assert r.passed, f"{step}/{item}"
        assert not [k for k in r.inputs if k.endswith(".cdl")], f"{step}/{item} reads a CDL: run it on the copy"
    for step in ("pex", "lvs"):
        assert [k for k in rec(step, cell).inputs if k.endswith(".cdl")], f"{step}/{cell} lists no CDL"


# ---------------------------------------------------------------- the W/L tolerance at its edge
DEV = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s*(.*)$", re.M)


def devices(text):
    """[(name, d, g, s, b, model, {param: value})] of the FET lines of a netlist."""
    out = []
    for m in DEV.finditer(text):
        params = {k.lower(): float(v) for k, v in re.findall(r"(\w+)=([-+0-9.eE]+)", m.group(7))}
        out.append((*m.group(1, 2, 3, 4, 5, 6), params))
    return out


def case_devices(cell):
    """{kind: CDL device} for nfet and pfet: the device of the kind with the largest m (the first on a tie),
    refused when another CDL line is in parallel with it (netgen would compare the sum of the two)."""
    devs = devices(schematic(cell).read_text())
    out = {}
    for kind in ("nfet", "pfet"):
        mine = [d for d in devs if f"__{kind}_" in d[5]]
        assert mine, f"{cell}: no {kind}"
        dev = max(mine, key=lambda d: (d[6].get("m", 1), -mine.index(d)))
        twins = [d for d in mine if d is not dev and d[5] == dev[5] and d[2] == dev[2] and d[4] == dev[4]
                 and {d[1], d[3]} == {dev[1], dev[3]}]
        assert not twins, f"{cell}: {dev[0]} is in parallel with {[d[0] for d in twins]}; the edge is on their sum"
        out[kind] = dev
    return out


def layout_value(lay, dev, prop):
    """The extracted devices' value of `prop` for the CDL device `dev`: the one value of its model within
    1 % of the CDL's (netgen compares the layout's value, not the CDL's)."""
    vals = {d[6][prop] for d in devices(Path(lay).read_text()) if d[5] == dev[5]
            and abs(d[6][prop] - dev[6][prop]) <= 0.01 * dev[6][prop]}
    assert len(vals) == 1, f"{dev[0]} {prop}: extracted values {sorted(vals)} near {dev[6][prop]}"
    return vals.pop()


def netgen_pd(a, b):
    return 2 * abs(a - b) / (a + b)


def set_prop(text, dev, prop, value):
    line = re.search(rf"^{re.escape(dev)}\s.*$", text, re.M)
    new, n = re.subn(rf"\b{prop}=[-+0-9.eE]+", f"{prop}={value}", line.group(0))
    assert n == 1, line.group(0)
    return text[:line.start()] + new + text[line.end():]


PROP_LINE = re.compile(r"^\s*(\w+) circuit1: (\S+)\s+circuit2: (\S+)\s+\(delta=(\S+)%, cutoff=(\S+)%\)", re.M)


def test_setup_tolerance_is_the_pinned_one():
    tcl = lvs.NETGEN_SETUP.read_text()
    assert re.findall(r"^set swalt_fet_tolerance (\S+)$", tcl, re.M) == ["1e-4"]
    assert float("1e-4") == TOL


@pytest.mark.parametrize("cell", logic_cells())
def test_wl_tolerance_edge(tmp_path, cell):
    cells = cells_dir()
    job = tmp_path / "lvs"
    lay = lvs.extract_lvs(cells, tmp_path, cell, job)
    src = schematic(cell).read_text()
    r = lvs.compare(lay, cell, schematic(cell), cell, job, "clean")
    assert r.ok, f"the clean CDL fails; see {r.rpt}"
    rows, bad = [], []
    for kind, dev in case_devices(cell).items():
        for prop in ("w", "l"):
            x = layout_value(lay, dev, prop)
            for sign, side in ((+1, "above"), (-1, "below")):
                for k, where in ((PAST, "past"), (INSIDE, "inside")):
                    v = x * (2 + sign * k * TOL) / (2 - sign * k * TOL)
                    txt = f"{v:.12g}"
                    pd = netgen_pd(x, float(txt))
                    assert abs(pd - k * TOL) < 1e-3 * TOL, (txt, pd)  # 12 digits keep the case where it was set
                    name = f"{dev[0]}_{prop}_{side}_{where}"
                    sch = tmp_path / f"{name}.cdl"
                    sch.write_text(set_prop(src, dev[0], prop, txt))
                    r = lvs.compare(lay, cell, sch, cell, job, name)
                    lines = PROP_LINE.findall(r.rpt.read_text())
                    if where == "inside":
                        good = r.ok and not lines
                    else:  # a property error on this property of this device, and nothing else wrong
                        good = (r.match and r.props and not r.ok and r.ports_same and not r.boxes and lines
                                and all(p == prop and a == f"{x:g}" and b == f"{float(txt):g}"
                                        and d == f"{100 * k * TOL:.3g}" and c == f"{100 * TOL:.3g}"
                                        for p, a, b, d, c in lines))
                    rows.append(f"{cell} {dev[0]} ({kind}, m={dev[6].get('m', 1):g}) {prop} {side} {where}: "
                                f"{x:g} -> {txt} (pd {pd:.4e}): {'pass' if r.ok else 'fail'} "
                                f"{'ok' if good else 'WRONG'} {lines}")
                    if not good:
                        bad.append(f"{rows[-1]}; {r.final}; see {r.rpt}")
    print("\n".join(rows))
    assert len(rows) == 16
    assert not bad, "\n".join(bad)

"""The characteriser (characterisation/char.py, libwrite.py, celltable.py): its procedures fed numbers,
its records, and what the committed Liberty files claim per cell and corner.

The procedures' gates are tested on numbers (no simulation): the operating-range judgement (each end of
each sweep and each transient sample just inside and just outside each of the two bands, full swing 10 %
and reduced swing 20 % of VDD, both sides, both senses), the stated swing (rounded outward, the worst
over every arc), the load limit (bracketed, never extrapolated), the leakage states (in the stated band),
the Liberty writer's swing attributes. The clean library is judged on the records `make characterise` wrote (charcell/, lib/).
"""
import json
import re
import sys
import types

import pytest

from conftest import ROOT, rec

CHAR = ROOT / "characterisation"
sys.path.insert(0, str(CHAR))
import celltable  # noqa: E402
import char  # noqa: E402
import libparse  # noqa: E402
from common import CharError  # noqa: E402

BLOCK = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
LOW = ("tt_025C_0v40", "ss_025C_0v40", "tt_025C_0v20", "tt_025C_0v06")
CORNERS = BLOCK + LOW
VIEWLIB = ROOT / "views" / "lib"
IN, OUT = 0.99, 1.01
TABLE = celltable.load()
LOGIC = [n for n, c in TABLE.items() if c.logic]
OSC = [n for n, c in TABLE.items() if c.oscillator]


def fake_cell(functions, inputs):
    return types.SimpleNamespace(name="x", outputs=sorted(functions), inputs=inputs, functions=functions)


# ---------------------------------------------------------------- the table of cells
def test_table_holds_every_drawn_cell():
    """Every cell the Makefile draws is in cells/cells.toml, with the request's function."""
    mk = (ROOT / "Makefile").read_text()
    drawn = re.search(r"^CELLS\s*:=\s*(.*)$", mk, re.M).group(1).split()
    assert sorted(TABLE) == sorted(f"swalt_{c}" for c in drawn)
    want = {"swalt_inv_1": {"Y": "!A"}, "swalt_buf_2": {"X": "A"}, "swalt_nand2_1": {"Y": "!(A&B)"},
            "swalt_nor2_1": {"Y": "!(A|B)"}, "swalt_tist_k5": {"X": "A"}, "swalt_tist_k1": {"X": "A"},
            "swalt_tist_k1o5": {"X": "A"}, "swalt_st6": {"Y": "!A"}, "swalt_tap": {}, "swalt_ring": {},
            "swalt_relosc": {}}
    assert {n: c.functions for n, c in TABLE.items()} == want
    assert sorted(n for n, c in TABLE.items() if c.oscillator) == ["swalt_relosc", "swalt_ring"]


def test_the_oscillators_in_the_table():
    """The two oscillators of use case 2: an enable EN, an output Y with no function, static at EN = 0 with
    Y = 0 (the CDLs' own comments: EN low holds every node at a rail); the relaxation oscillator cites the
    paper by its title and section. No logic (no arcs, no function); make lists them apart."""
    import subprocess
    for name in ("swalt_ring", "swalt_relosc"):
        c = TABLE[name]
        assert c.oscillator and not c.logic and c.kind == "oscillator", name
        assert (c.enable, c.inputs, c.outputs, c.functions) == ("EN", ["EN"], ["Y"], {}), name
        assert (c.static, c.static_output, c.static_when()) == ({"EN": 0}, {"Y": 0}, "!EN"), name
        assert char.arcs(c) == [], name
    assert "three-inverter Schmitt trigger paper (Section IV, Fig. 14)" in TABLE["swalt_relosc"].notes
    assert not any(c.oscillator for n, c in TABLE.items() if n not in ("swalt_ring", "swalt_relosc"))
    run = lambda w: subprocess.run([sys.executable, str(CHAR / "celltable.py"), w], capture_output=True,  # noqa: E731
                                   text=True)
    assert run("oscillator").stdout.split() == ["swalt_ring", "swalt_relosc"]
    assert run("logic").stdout.split() == LOGIC and "swalt_ring" not in LOGIC
    assert run("all").stdout.split() == list(TABLE)
    p = run("oscilator")
    assert p.returncode and "logic, oscillator or all" in p.stderr


@pytest.mark.parametrize("text,err", (
    ('[swalt_inv_1]\noutputs = { Y = "!Q" }\n', "reads ['Q'], not inputs"),
    ('[swalt_inv_1]\noutputs = { Z = "!A" }\n', "output(s) ['Z'] are not pins"),
    ('[swalt_nand3_1]\noutputs = { Y = "!A" }\n', "has no schematic"),
    ('[inv_1]\noutputs = { Y = "!A" }\n', "is not named swalt_<cell>"),
    ('[swalt_inv_1\n', "cells.toml"),
))
def test_broken_table_is_refused(tmp_path, text, err):
    (tmp_path / "cells.toml").write_text(text)
    with pytest.raises(celltable.TableError, match=re.escape(err)):
        celltable.load(tmp_path / "cells.toml", ROOT / "cells")


OSC_ENTRY = ('[swalt_ring]\nkind = "oscillator"\nenable = "EN"\noutput = "Y"\nstatic = { EN = 0 }\n'
             'static_output = { Y = 0 }\n')


@pytest.mark.parametrize("edit,err", (
    (lambda t: t, None),                                                         # the control: it loads
    (lambda t: t.replace('"oscillator"', '"oscilator"'), "kind 'oscilator', not one of"),
    (lambda t: t.replace('enable = "EN"\n', ""), "an oscillator needs ['enable']"),
    (lambda t: t.replace('static_output = { Y = 0 }\n', ""), "an oscillator needs ['static_output']"),
    (lambda t: t + 'outputs = { Y = "!EN" }\n', "an oscillator's output has no function"),
    (lambda t: t.replace('output = "Y"', 'output = "Z"'), "output 'Z' is no signal pin"),
    (lambda t: t.replace('enable = "EN"', 'enable = "VPWR"'), "enable 'VPWR' is no signal pin"),
    (lambda t: t.replace('enable = "EN"', 'enable = "Y"'), "the enable Y cannot be the output"),
    (lambda t: t.replace("static = { EN = 0 }", "static = {}"), "does not set the enable EN"),
    (lambda t: t.replace("static = { EN = 0 }", "static = { EN = 2 }"), "is not a table of pins at 0 or 1"),
    (lambda t: t.replace("static = { EN = 0 }", "static = { EN = true }"), "is not a table of pins at 0 or 1"),
    (lambda t: t.replace("static = { EN = 0 }", "static = { EN = 0, Y = 0 }"), "must set every input ['EN']"),
    (lambda t: t.replace("static_output = { Y = 0 }", "static_output = { EN = 0 }"), "must set the output Y alone"),
    (lambda t: t.replace("static_output = { Y = 0 }", "static_output = { Y = 0, EN = 0 }"), "must set the output Y"),
    (lambda t: t.replace("static_output = { Y = 0 }", 'static_output = "Y=0"'), "is not a table of pins"),
    (lambda t: '[swalt_inv_1]\noutputs = { Y = "!A" }\nenable = "A"\n', "belong to an oscillator"),
), ids=("control", "kind", "no enable", "no static_output", "a function", "output no pin", "enable a supply",
        "enable the output", "static empty", "static 2", "static true", "static names the output",
        "static_output the enable", "static_output two pins", "static_output text", "logic cell with enable"))
def test_broken_oscillator_entry_is_refused(tmp_path, edit, err):
    """An oscillator's entry: every key, pins of the CDL, the static state on every input and the output alone,
    levels 0 or 1; a logic cell carries none of them. The unedited entry loads (the control)."""
    (tmp_path / "cells.toml").write_text(edit(OSC_ENTRY))
    if err is None:
        c = celltable.load(tmp_path / "cells.toml", ROOT / "cells")["swalt_ring"]
        assert c.oscillator and c.static == {"EN": 0} and c.static_output == {"Y": 0}
        return
    with pytest.raises(celltable.TableError, match=re.escape(err)):
        celltable.load(tmp_path / "cells.toml", ROOT / "cells")


@pytest.mark.parametrize("expr,values,want", (
    ("!(A&B)", dict(A=1, B=1), 0), ("!(A&B)", dict(A=0, B=1), 1), ("!(A|B)", dict(A=0, B=0), 1),
    ("A^B", dict(A=1, B=1), 0), ("A&B|C", dict(A=0, B=1, C=1), 1), ("!A&B", dict(A=0, B=1), 1)))
def test_evaluate(expr, values, want):
    assert celltable.evaluate(expr, values) == want


# ---------------------------------------------------------------- arcs
def test_arcs_of_the_cells():
    got = {n: [(a.rel, a.out, a.side, a.positive, a.when) for a in char.arcs(TABLE[n])] for n in LOGIC}
    assert got["swalt_inv_1"] == [("A", "Y", {}, False, None)]
    assert got["swalt_buf_2"] == [("A", "X", {}, True, None)]
    assert got["swalt_nand2_1"] == [("A", "Y", {"B": 1}, False, None), ("B", "Y", {"A": 1}, False, None)]
    assert got["swalt_nor2_1"] == [("A", "Y", {"B": 0}, False, None), ("B", "Y", {"A": 0}, False, None)]
    for n in ("swalt_tist_k5", "swalt_tist_k1", "swalt_tist_k1o5"):
        assert got[n] == [("A", "X", {}, True, None)]
    assert got["swalt_st6"] == [("A", "Y", {}, False, None)]


def test_arcs_with_several_states_get_when():
    """An input that passes under two side states (xor): one arc each, with its own sense and `when`."""
    got = [(a.rel, a.side, a.positive, a.when) for a in char.arcs(fake_cell({"Y": "A^B"}, ["A", "B"]))]
    assert got == [("A", {"B": 0}, True, "!B"), ("A", {"B": 1}, False, "B"),
                   ("B", {"A": 0}, True, "!A"), ("B", {"A": 1}, False, "A")]


# ---------------------------------------------------------------- operating range, on numbers
VDD = 1.8
ARC_POS = char.Arc("A", "X", {}, True, None)


def sweeps(lo_end=0.0, hi_end=VDD, flip_up=0.9, flip_down=0.7, n=char.DC_STEPS):
    """Ideal DC sweeps of a non-inverting cell: up from 0 to 2 VDD, down from VDD to -VDD."""
    step = VDD / n
    up = [(k * step, 0.0 if k * step < flip_up else hi_end) for k in range(2 * n + 1)]
    down = [(VDD - k * step, hi_end if VDD - k * step > flip_down else lo_end) for k in range(2 * n + 1)]
    return up, down


GOOD_TRAN = {"y0": 0.0, "y1": VDD, "y2": 0.0}


def test_range_switching_cell():
    ok, why, figs = char.judge_range(ARC_POS, VDD, *sweeps(), GOOD_TRAN)
    assert ok and why is None and figs["threshold_up"] == pytest.approx(0.9) and figs["threshold_down"] == pytest.approx(0.7, abs=0.01)


# The two bands of the operating range, written out here: full swing within 10 % of VDD of each rail, reduced
# swing within the slew thresholds, 20 % of VDD (20/80 %)
BAND = {"full": 0.10, "reduced": 0.20}


def test_band_limits():
    assert char.SWING == BAND["full"] and char.REDUCED == BAND["reduced"]
    assert (char.SLEW_LO_PCT, char.SLEW_HI_PCT) == (20.0, 80.0)


def _band_after(edge, frac):
    """The band a level just inside (frac < 1) / just past (frac > 1) the `edge` band lands in."""
    if frac < 1:
        return edge
    return "reduced" if edge == "full" else None


@pytest.mark.parametrize("frac", (IN, OUT))
@pytest.mark.parametrize("sign", (+1, -1))        # short of the rail / beyond it
@pytest.mark.parametrize("which", ("up_end", "down_end"))
@pytest.mark.parametrize("edge", ("full", "reduced"))
def test_range_swing_band_dc(edge, which, sign, frac):
    """The DC sweeps must bring the output within 10 % of VDD of each rail (full swing) or within 20 %
    (reduced swing): just inside each edge lands in that band, just past the 10 % edge in the reduced band
    (the cell switches, at reduced swing), just past the 20 % edge in none (and the transient, kept good,
    then disagrees: an error)."""
    off = sign * frac * BAND[edge] * VDD
    up, down = sweeps(hi_end=VDD - off) if which == "up_end" else sweeps(lo_end=off)
    want = _band_after(edge, frac)
    if want is None:
        with pytest.raises(CharError, match="the DC sweeps say the cell does not switch, the transient says it switches"):
            char.judge_range(ARC_POS, VDD, up, down, GOOD_TRAN)
        return
    ok, why, figs = char.judge_range(ARC_POS, VDD, up, down, GOOD_TRAN)
    assert ok and why is None and figs["band"] == want, figs


@pytest.mark.parametrize("frac", (IN, OUT))
@pytest.mark.parametrize("sign", (+1, -1))        # short of the rail / beyond it
@pytest.mark.parametrize("sample", ("y0", "y1", "y2"))
@pytest.mark.parametrize("edge", ("full", "reduced"))
def test_range_swing_band_transient(edge, sample, sign, frac):
    off = sign * frac * BAND[edge] * VDD
    tran = dict(GOOD_TRAN, **{sample: GOOD_TRAN[sample] + (off if GOOD_TRAN[sample] == 0 else -off)})
    want = _band_after(edge, frac)
    if want is None:
        with pytest.raises(CharError, match="the DC sweeps say the cell switches, the transient says it does not"):
            char.judge_range(ARC_POS, VDD, *sweeps(), tran)
        return
    ok, why, figs = char.judge_range(ARC_POS, VDD, *sweeps(), tran)
    assert ok and figs["band"] == want, figs


def level_sweeps(arc, lo, hi, flip=0.9):
    """DC sweeps whose output sits at `lo` (V) where the function gives 0 and `hi` where it gives 1, flipping
    at `flip` V both ways; and the transient at the same levels."""
    n = char.DC_STEPS
    step = VDD / n
    y = lambda a_high: hi if arc.level(a_high) else lo  # noqa: E731
    up = [(k * step, y(k * step >= flip)) for k in range(2 * n + 1)]
    down = [(VDD - k * step, y(VDD - k * step >= flip)) for k in range(2 * n + 1)]
    return up, down, {"y0": y(0), "y1": y(1), "y2": y(0)}


ARC_NEG = char.Arc("A", "Y", {}, False, None)


@pytest.mark.parametrize("arc", (ARC_POS, ARC_NEG), ids=("non-inverting", "inverting"))
@pytest.mark.parametrize("side", ("low", "high"))
@pytest.mark.parametrize("sign", (+1, -1))        # short of the rail / beyond it
@pytest.mark.parametrize("frac", (IN, OUT))
@pytest.mark.parametrize("edge", ("full", "reduced"))
def test_range_two_bands_dc_and_transient_alike(arc, side, sign, frac, edge):
    """A level the sweeps and the transient both read at the same distance from its rail: just inside 10 %
    is full swing, just past it reduced swing (timed: the worst levels are the figures the stated swing comes
    from), just past 20 % no switch, the reason saying which level stays short of the slew thresholds."""
    d = sign * frac * BAND[edge] * VDD
    lo, hi = (d, VDD) if side == "low" else (0.0, VDD - d)
    ok, why, figs = char.judge_range(arc, VDD, *level_sweeps(arc, lo, hi))
    want = _band_after(edge, frac)
    assert ok == (want is not None) and figs["band"] == want, (why, figs)
    assert figs["low"] == pytest.approx(lo) and figs["high"] == pytest.approx(hi)
    if want is None:
        out = arc.out
        pct = "above 20 %" if side == "low" else "below 80 %"
        level = lo if side == "low" else hi
        assert why.startswith(f"swing: {out} spans"), why
        if sign > 0:
            assert f"its {side} level, {level:.3g} V, stays {pct} of 1.8 V" in why, why
        assert f"so {out} does not cross the slew thresholds (20/80 %, the reduced-swing band)" in why, why


def test_range_reason_names_both_short_levels():
    ok, why, _ = char.judge_range(ARC_POS, VDD, *level_sweeps(ARC_POS, 0.21 * VDD, 0.79 * VDD))
    assert not ok and "its low level, 0.378 V, stays above 20 % of 1.8 V and its high level, 1.42 V, stays below " \
        "80 % of 1.8 V" in why, why


def test_range_worst_levels_over_dc_and_transient():
    """The figures the stated swing comes from are the highest low level and the lowest high level over the
    DC sweeps at the input rails and the transient's samples, whichever holds them."""
    up, down, tran = level_sweeps(ARC_POS, 0.05 * VDD, 0.95 * VDD)
    ok, _, figs = char.judge_range(ARC_POS, VDD, up, down, dict(tran, y2=0.13 * VDD, y1=0.86 * VDD))
    assert ok and figs["band"] == "reduced"
    assert figs["low"] == pytest.approx(0.13 * VDD) and figs["high"] == pytest.approx(0.86 * VDD)
    # the same levels in the DC sweeps (down sweep's end at input 0; up sweep's end at input VDD)
    up = [(x, 0.05 * VDD if x < 0.9 else 0.86 * VDD) for x, _ in up]
    down = [(x, 0.95 * VDD if x >= 0.9 else 0.13 * VDD) for x, _ in down]
    ok, _, figs = char.judge_range(ARC_POS, VDD, up, down, tran)
    assert ok and figs["low"] == pytest.approx(0.13 * VDD) and figs["high"] == pytest.approx(0.86 * VDD)


# ---------------------------------------------------------------- the stated swing, on numbers
@pytest.mark.parametrize("low,high,want", (
    (0.1035, 0.885, (0.11, 0.88)),        # rounded outward: low up, high down
    (0.1001, 0.8899, (0.11, 0.88)), (0.1099, 0.8801, (0.11, 0.88)),
    (0.1101, 0.8799, (0.12, 0.87)),       # just past a whole percent: the next one out
    (0.06, 0.95, (0.06, 0.95)),           # a whole percent stays (as far as floating point lets it)
    (0.2, 0.8, (0.2, 0.8)), (0.19999, 0.80001, (0.2, 0.8)),   # never past the reduced band
))
@pytest.mark.parametrize("vdd", (0.06, 1.8))
def test_stated_swing_rounds_outward(low, high, want, vdd):
    got = char.stated_swing(low * vdd, high * vdd, vdd)
    assert got[0] == pytest.approx(want[0], abs=1e-12) and got[1] == pytest.approx(want[1], abs=1e-12), got
    # a claim the levels meet
    assert got[0] * vdd >= low * vdd * (1 - 1e-12) and got[1] * vdd <= high * vdd * (1 + 1e-12)


def _ranges(arcs, levels):
    return {a.name: {"band": b, "low": lo * VDD, "high": hi * VDD} for a, (b, lo, hi) in zip(arcs, levels)}


@pytest.mark.parametrize("order", (1, -1))
def test_pin_swing_is_the_worst_over_every_arc(order):
    """Two arcs of one output with unequal levels, in both orders: the pin states the highest low level and
    the lowest high level (low and high exchanged, or min and max, would give another pair)."""
    cell = fake_cell({"Y": "!(A&B)"}, ["A", "B"])
    arcs = char.arcs(cell)
    levels = [("reduced", 0.113, 0.861), ("full", 0.052, 0.947)][::order]
    got = char.pin_swings(["Y"], arcs, _ranges(arcs, levels), VDD)
    assert got == {"Y": (0.12, 0.86)}, got
    assert got["Y"] != char.stated_swing(0.052 * VDD, 0.947 * VDD, VDD)


def test_pin_swing_absent_at_full_swing():
    cell = fake_cell({"Y": "!(A&B)"}, ["A", "B"])
    arcs = char.arcs(cell)
    assert char.pin_swings(["Y"], arcs, _ranges(arcs, [("full", 0.09, 0.91), ("full", 0.01, 0.99)]), VDD) == {}


STUCK_TRAN = {"y0": 0.0, "y1": 0.0, "y2": 0.0}


def test_range_stuck_both_ways():
    """Thresholds past both rails: both levels hold across the supply; the window is measured past them."""
    up, down = sweeps(flip_up=2.3, flip_down=-0.5)
    ok, why, figs = char.judge_range(ARC_POS, VDD, up, down, STUCK_TRAN)
    assert not ok and why.startswith("stuck: window wider than the supply, 2.81 V at 1.8 V"), why
    assert "up 2.3 V, down -0.504 V" in why   # the first grid points past 2.3 and -0.5 V


def test_range_stuck_once_there():
    """Up threshold inside the supply, down threshold past 0 V: once high, the output stays."""
    up, down = sweeps(flip_up=1.2, flip_down=-3.0)
    ok, why, _ = char.judge_range(ARC_POS, VDD, up, down, {"y0": 0.0, "y1": VDD, "y2": VDD})
    assert not ok and why.startswith("stuck at X = VDD once there: the down threshold lies past the 0 V rail"), why
    assert "none down to -1.8 V" in why


def test_range_inverting_arc_levels():
    """For an inverting arc the levels swap: the output starts at VDD on the up sweep."""
    arc = char.Arc("A", "Y", {}, False, None)
    step = VDD / char.DC_STEPS
    up = [(k * step, VDD if k * step < 0.9 else 0.0) for k in range(2 * char.DC_STEPS + 1)]
    down = [(VDD - k * step, 0.0 if VDD - k * step > 0.8 else VDD) for k in range(2 * char.DC_STEPS + 1)]
    assert char.judge_range(arc, VDD, up, down, {"y0": VDD, "y1": 0.0, "y2": VDD})[0]


def test_range_reduced_swing():
    step = VDD / char.DC_STEPS
    up = [(k * step, 0.0 if k * step < 0.9 else 0.5 * VDD) for k in range(2 * char.DC_STEPS + 1)]
    down = [(VDD - k * step, 0.5 * VDD if VDD - k * step > 0.7 else 0.0) for k in range(2 * char.DC_STEPS + 1)]
    ok, why, _ = char.judge_range(ARC_POS, VDD, up, down, {"y0": 0.0, "y1": 0.5 * VDD, "y2": 0.0})
    assert not ok and why.startswith("swing: X spans 0 to 0.9 V"), why
    assert "its high level, 0.9 V, stays below 80 % of 1.8 V" in why and "the reduced-swing band" in why, why


# ---------------------------------------------------------------- load limit, on numbers
def _limit(worst_half, worst_full):
    arc = char.Arc("A", "Y", {}, False, None)
    res = {("limit", arc.name, 0): {"s1_0": worst_half * 1e-9, "s2_0": 0.0, "s1_1": worst_full * 1e-9, "s2_1": 0.0}}
    return char.load_limit(res, [arc], VDD, char.Times())[0]


def test_limit_is_the_spec_while_the_transition_fits():
    assert _limit(0.8, 1.5 * IN) == 0.1


def test_limit_where_the_transition_passes():
    """Just past 1.5 ns at 0.1 pF the limit drops below 0.1; it is the load where the line reaches
    1.5 ns, cut to two digits (never rounded up past it)."""
    assert _limit(0.8, 1.5 * OUT) == 0.098      # 0.0990 ... cut to 0.098
    assert _limit(1.0, 2.0) == 0.075        # 1.0 + (c - 0.05) * 20 = 1.5 at c = 0.075
    assert _limit(1.0, 2.1) == 0.072        # 0.0727... cut to 0.072


def _laddered(ladder, half=1.6, full=1.65):
    """The limit with the first probe past 1.5 ns, and the ladder's worst transitions below it (ns at
    0.0005, 0.005, 0.01, 0.02, 0.03, 0.04 pF)."""
    arc = char.Arc("A", "Y", {}, False, None)
    res = {("limit", arc.name, 0): {"s1_0": half * 1e-9, "s2_0": 0.0, "s1_1": full * 1e-9, "s2_1": 0.0}}
    assert char.needs_ladder(res, [arc], char.Times())
    res[("ladder", arc.name, 0)] = {f"s{e}_{j}": (w if e == 2 else 0.0) * 1e-9 for j, w in enumerate(ladder)
                                    for e in (1, 2)}
    return char.load_limit(res, [arc], VDD, char.Times())[0]


def test_limit_below_the_probes_from_the_ladder():
    """The first probe (0.05 pF) past 1.5 ns: the limit is interpolated inside the ladder's bracket that
    holds 1.5 ns, not extrapolated from the probes (which would give a load below zero here)."""
    assert _laddered((1.0, 1.1, 1.2, 1.4, 1.7, 1.72)) == 0.023       # 0.02 + 0.01 * 0.1 / 0.3 = 0.0233
    assert _laddered((1.0, 1.1, 1.2, 1.5 * IN, 1.6, 1.62)) == 0.021  # 0.02 + 0.01 * 0.015 / 0.115 = 0.0213
    assert _laddered((1.0, 1.1, 1.2, 1.3, 1.4, 1.5 * IN)) == 0.041   # bracket [0.04, 0.05] (1.6 ns at 0.05 pF)
    assert _laddered((1.5 * IN, 1.6, 1.6, 1.6, 1.6, 1.6)) == 0.001    # [0.0005, 0.005]: 0.00109, cut to 0.0010
    # a line through the probes alone: 0.05 + (1.5 - 1.6) / 1 = -0.05 pF; never used
    assert not char.needs_ladder({("limit", "A->Y", 0): {"s1_0": 1.5e-9, "s2_0": 0.0, "s1_1": 2e-9, "s2_1": 0.0}},
                                 [char.Arc("A", "Y", {}, False, None)], char.Times())


@pytest.mark.parametrize("first,ok", ((1.5 * IN, True), (1.5 * OUT, False)))
def test_limit_with_no_fitting_load(first, ok):
    """The transition past 1.5 ns at the smallest load index (0.0005 pF) already: no load keeps it within,
    the output cannot be timed (None); just inside, the limit is in the first bracket."""
    got = _laddered((first, 1.6, 1.6, 1.6, 1.6, 1.6))
    assert (got is not None) == ok, got


def test_limit_without_the_ladder_run_is_an_error():
    arc = char.Arc("A", "Y", {}, False, None)
    res = {("limit", arc.name, 0): {"s1_0": 1.6e-9, "s2_0": 0.0, "s1_1": 1.65e-9, "s2_1": 0.0}}
    with pytest.raises(CharError, match="were not run"):
        char.load_limit(res, [arc], VDD, char.Times())


def test_too_slow_reason():
    probe = {"0.0005": 1.066e9, "0.005": 1.07e9, "0.05": 1.27e9, "0.1": 1.7e9}
    why = char.too_slow("Y", probe, char.Times(5e8), (0.17, 0.81))
    assert why == ("transition: Y follows the function at reduced swing (17%..81% of VDD), but with the input at "
                   "max_transition 7.5e+08 ns its slowest transition at the smallest load index, 0.0005 pF, is "
                   "1.066e+09 ns, past max_transition: no load keeps it within"), why


# ---------------------------------------------------------------- leakage states, on numbers
def _dut(cell):
    return types.SimpleNamespace(vdd=VDD, cell=cell)


def test_leakage_of_a_bistable_cell():
    cell = fake_cell({"X": "A"}, ["A"])
    res = {("leak",): {"p0": 1e-14, "y0_x": 0.0, "p1": 2e-14, "y1_x": VDD},
           ("held", 0): {"p": 3e-4, "y_x": VDD}, ("held", 1): {"p": 4e-4, "y_x": 0.0}}
    got = char.leakage(res, _dut(cell), switches=False)
    assert got == {"!A&!X": pytest.approx(1e-5), "!A&X": pytest.approx(3e5), "A&X": pytest.approx(2e-5),
                   "A&!X": pytest.approx(4e5)}
    with pytest.raises(CharError, match="the cell switches at this corner, yet holds"):
        char.leakage(res, _dut(cell), switches=True)


# A reduced-swing output's stated band, (low, 1 - high): swalt_swing_low 0.13, swalt_swing_high 0.88
STATED = (0.13, 0.12)


@pytest.mark.parametrize("frac,ok", ((IN, True), (OUT, False)))
@pytest.mark.parametrize("sign", (+1, -1))        # short of the rail / beyond it
@pytest.mark.parametrize("rail", (0, 1))
@pytest.mark.parametrize("bands", (None, {"Y": STATED}), ids=("full swing", "stated swing"))
def test_leakage_rail_gate(bands, rail, sign, frac, ok):
    """The operating point must sit within 10 % of VDD of a rail (the library's swing, char.SWING), or for a
    reduced-swing output within the band it states (13 % of VDD of 0 V, 12 % of VDD here)."""
    cell = fake_cell({"Y": "!A"}, ["A"])
    off = sign * frac * (bands["Y"][rail] if bands else 0.10) * VDD
    y_a0 = VDD - off if rail else VDD
    y_a1 = off if not rail else 0.0
    res = {("leak",): {"p0": 1e-14, "y0_y": y_a0, "p1": 2e-14, "y1_y": y_a1}}
    if ok:
        assert set(char.leakage(res, _dut(cell), switches=True, bands=bands)) == {"!A", "A"}
    else:
        with pytest.raises(CharError, match="is at no rail"):
            char.leakage(res, _dut(cell), switches=True, bands=bands)


@pytest.mark.parametrize("frac,ok", ((IN, True), (OUT, False)))
@pytest.mark.parametrize("rail", (0, 1))
def test_held_state_gate_in_the_stated_band(rail, frac, ok):
    """The held reading of a reduced-swing output is read within its stated band too: a held level just
    inside the band at the other rail is a level (a switching cell holding it is an error), just past it is
    no level at all (also an error: the held reading must sit at a rail)."""
    cell = fake_cell({"Y": "!A"}, ["A"])
    res = {("leak",): {"p0": 1e-14, "y0_y": VDD, "p1": 2e-14, "y1_y": 0.0},
           ("held", 0 if rail == 0 else 1): {"p": 3e-4, "y_y": (frac * STATED[0] * VDD) if rail == 0 else
                                            VDD - frac * STATED[1] * VDD}}
    match = "yet holds" if ok else "is at no rail"
    with pytest.raises(CharError, match=match):
        char.leakage(res, _dut(cell), switches=True, bands={"Y": STATED})


@pytest.mark.parametrize("switches", (True, False))
def test_leakage_of_a_cell_short_of_the_swing(switches):
    """An output at no logic level (11 % of VDD from its rail): a cell that does not switch (the swing
    reason) gets one figure per input state; for a cell said to switch it is an error."""
    cell = fake_cell({"Y": "!A"}, ["A"])
    res = {("leak",): {"p0": 1e-14, "y0_y": 0.89 * VDD, "p1": 2e-14, "y1_y": 0.11 * VDD},
           ("held", 0): {"p": 3e-4, "y_y": 0.5 * VDD}, ("held", 1): {"p": 4e-4, "y_y": 0.5 * VDD}}
    if switches:
        with pytest.raises(CharError, match="is at no rail"):
            char.leakage(res, _dut(cell), switches=True)
    else:
        assert char.leakage(res, _dut(cell), switches=False) == {"!A": pytest.approx(1e-5), "A": pytest.approx(2e-5)}


def test_leakage_at_the_wrong_level():
    cell = fake_cell({"Y": "!A"}, ["A"])
    res = {("leak",): {"p0": 1e-14, "y0_y": 0.0, "p1": 2e-14, "y1_y": 0.0}}
    with pytest.raises(CharError, match="the function gives"):
        char.leakage(res, _dut(cell), switches=True)


# ---------------------------------------------------------------- an oscillator's static state, on numbers
@pytest.mark.parametrize("frac,want", ((0.099, None), (0.101, 11), (0.1999, 20), (0.2001, "error")))
@pytest.mark.parametrize("sign", (+1, -1))        # inside the supply / beyond the rail
@pytest.mark.parametrize("level", (0, 1))
def test_oscillator_static_level_bands(level, sign, frac, want):
    """The static output within 10 % of VDD of its rail states nothing; within 20 % the distance rounded up to
    whole percent (swalt_swing_low 0.11 for a static 0, swalt_swing_high 0.89 for a 1); past 20 % the cell does
    not hold still there: an error. Either side of the rail."""
    y = level * VDD + (-1 if level else 1) * sign * frac * VDD
    if want == "error":
        with pytest.raises(CharError, match="does not hold still"):
            char.osc_static_level(y, level, VDD)
        return
    got = char.osc_static_level(y, level, VDD)
    assert got == (None if want is None else (100 - want) / 100 if level else want / 100), (y, got)


@pytest.mark.parametrize("level,y,want", ((0, 0.007868, 0.14), (0, 0.006069, 0.11), (1, 0.06 - 0.007868, 0.86),
                                          (1, 0.06 - 0.006069, 0.89)))
def test_oscillator_static_level_rounds_away_from_the_rail(level, y, want):
    """Static outputs at 60 mV like the extracted cells' (10-14 % of VDD from 0 V): the statement is one the
    cell meets, never closer to the rail than the level."""
    got = char.osc_static_level(y, level, 0.06)
    assert got == want and (y <= got * 0.06 if level == 0 else y >= got * 0.06)


def _osc_charge(phase, drift=(0.0, 0.0), period=0.7e-9, mean=-5.4e-15, amp=0.12e-15, q_end=0.04e-15, step=2e-12):
    """A capacitance run as the deck writes it (ngspice's integ of the source current: negative while it
    delivers): the enable rises at 0.1 ns over 0.25 ns, held 40 ns, falls, held 40 ns; the charge swings about
    `mean` with the output's period, plus a constant current's (drift[0] high, drift[1] low)."""
    import math as m
    t0, r, hold = 0.1e-9, 0.25e-9, 40e-9
    t1 = t0 + r + hold
    tend = t1 + r + hold
    ts = [k * step for k in range(round(tend / step) + 1)]

    def q(t):
        if t < t0:
            base = 0.0
        elif t < t0 + r:
            base = mean * (t - t0) / r
        elif t < t1:
            base = mean + amp * m.sin(2 * m.pi * (t - t0 - r) / period + phase)
        elif t < t1 + r:
            base = mean + (q_end - mean) * (t - t1) / r
        else:
            base = q_end
        return base + drift[0] * min(max(t - t0, 0.0), t1 - t0) + drift[1] * max(t - t1, 0.0)
    y = [1.8 if t0 + r <= t < t1 and m.sin(2 * m.pi * (t - t0 - r) / period + phase) > 0 else 0.0 for t in ts]
    return ts, [q(t) for t in ts], y, (t0, t0 + r, t1, t1 + r, tend, hold)


@pytest.mark.parametrize("drift", ((0.0, 0.0), (1.5e-10, 0.0), (0.0, -1.5e-10), (-2e-11, 3e-11)),
                         ids=("none", "input high", "input low", "both"))
@pytest.mark.parametrize("phase", (0.0, 1.1, 2.9, 4.4))
def test_oscillator_capacitance_from_the_charge(phase, drift):
    """osc_caps on a charge written out as the deck writes it: the oscillating state over whole periods
    (whatever the phase at the window's ends) and a constant current taken out (it is no charge between the
    states), so rise = the mean's and fall = the mean's less the static end's, to 1e-3."""
    t, q, y, times = _osc_charge(phase, drift)
    rise, fall = char.osc_caps(t, q, y, *times, 1.8)
    assert rise == pytest.approx(5.4e-15 / 1.8 / 1e-12, rel=1e-3)
    assert fall == pytest.approx((5.4e-15 + 0.04e-15) / 1.8 / 1e-12, rel=1e-3)


def test_oscillator_charge_read(tmp_path):
    """The deck's charge file: missing, or cut short, is an error (never a figure)."""
    with pytest.raises(CharError, match="wrote no charge"):
        char.read_charge(tmp_path / "q.txt")
    (tmp_path / "q.txt").write_text("time q v(out)\n" + "".join(f"{k}e-12 0 0\n" for k in range(50)))
    with pytest.raises(CharError, match="did not write its charge whole"):
        char.read_charge(tmp_path / "q.txt")
    (tmp_path / "q.txt").write_text("time q v(out)\n" + "".join(f"{k}e-12 0 0\n" for k in range(200)))
    assert len(char.read_charge(tmp_path / "q.txt")[0]) == 200


def _osc_fragment(swing=None, leakage=None):
    """A fragment of an oscillator as char.py writes it (figures made up: the writer's format is tested)."""
    return dict(cell="swalt_ring", corner="tt_025C_0v06", kind="oscillator", switches=False, reason=char.OSC_REASON,
                enable="EN", static={"EN": 0}, static_output={"Y": 0}, static_when="!EN", static_level=0.0079,
                static_swing=swing, inputs=["EN"], outputs=["Y"], functions={}, stated_swing={}, too_slow=False,
                leakage=leakage or {"!EN": 2.3e-6}, caps={"EN": [0.0038, 0.0037]}, width_um=5.98,
                footprint="swalt_ring", pg=["VGND", "VNB", "VPB", "VPWR"], netlist="swalt_ring.pex.spice",
                timing=[], limits={}, loads={})


SCALE = {"reference": "tt_025C_1v80", "tt_025C_1v80": {"i_drive_a": 1e-4}, "tt_025C_0v06": {"i_drive_a": 1e-12},
         "raw": 2.5e8, "scale": 5e8}


@pytest.mark.parametrize("swing", (None, 0.14), ids=("full swing", "stated level"))
def test_writer_of_an_oscillator(tmp_path, swing):
    """An oscillator: dont_use with its reason, swalt_static (declared) naming the static inputs and output
    level, one leakage when (the static state), cell_leakage_power that figure, the enable's capacitance, an
    output with no function and no timing; swalt_swing_low on it only where its static level needs one (then
    declared, and the header says what it means). The header's paragraph adds no band ("N % of VDD") to
    those the operating range states, which func.py reads."""
    import func
    import libwrite
    tm = char.Times(5e8)
    f = _osc_fragment(swing)
    text = libwrite.header("tt_025C_0v06", ["x.pex.spice"], tm, SCALE, (), (), [f]) + \
        libwrite.osc_cell(f, 4.08, tm) + "\n}\n"
    (g,) = libparse.parse(text).groups
    (cell,) = g.find("cell")
    assert (cell.attr("dont_use"), cell.attr("swalt_noswitch"), cell.attr("swalt_static")) == \
        ("true", char.OSC_REASON, "!EN&!Y")
    (lk,) = cell.find("leakage_power")
    assert lk.attr("when") == "!EN" and float(lk.attr("value")) == float(cell.attr("cell_leakage_power")) == 2.3e-6
    (en,) = cell.find("pin", "EN")
    assert (en.attr("rise_capacitance"), en.attr("fall_capacitance"), en.attr("capacitance")) == \
        ("0.0038", "0.0037", "0.00375")
    (y,) = cell.find("pin", "Y")
    assert y.attr("direction") == "output" and attr(y, "function") is None
    assert not y.find("timing") and not y.find("internal_power") and attr(y, "max_capacitance") is None
    defines = [a for n, a in g.attrs if n == "define"]
    assert ["swalt_static", "cell", "string"] in defines
    assert attr(y, "swalt_swing_low") == (None if swing is None else "0.14") and attr(y, "swalt_swing_high") is None
    assert (["swalt_swing_low", "pin", "float"] in defines) == (swing is not None)
    flat = re.sub(r"\n \*\s+", " ", text)
    assert "the output is an unclocked source: no function and no timing arcs" in flat
    assert "no leakage" in flat and ("swalt_swing_low (a static 0)" in flat) == (swing is not None)
    plain = libwrite.header("tt_025C_0v06", ["x.pex.spice"], tm, SCALE, (), ()) + "library (x) { }\n"
    (tmp_path / "a.lib").write_text(text)
    (tmp_path / "b.lib").write_text(plain)
    assert func.stated_bands(tmp_path / "a.lib") == func.stated_bands(tmp_path / "b.lib")
    assert libwrite.osc_text([]) == "" and "Oscillators" not in plain


def test_writer_refuses_an_oscillator_leakage_beyond_its_static_state():
    import libwrite
    with pytest.raises(CharError, match="an oscillator states its static state's alone"):
        libwrite.osc_cell(_osc_fragment(leakage={"!EN": 2.3e-6, "EN": 1e-3}), 4.08, char.Times(5e8))


def test_writer_refuses_a_stale_oscillator_fragment(tmp_path):
    """A fragment made with another static state than the table's, or of a logic cell's kind, or at another
    time scale, is refused: characterise it again."""
    import libwrite
    frags = tmp_path / "frags"
    frags.mkdir()
    for name in LOGIC:
        (frags / f"{name}.json").write_text((ROOT / "build" / "char" / "cells" / "tt_025C_0v06" /
                                             f"{name}.json").read_text())
    scale = tmp_path / "scale.json"
    scale.write_text(json.dumps(dict(SCALE, corner="tt_025C_0v06")))
    good = dict(_osc_fragment(), time_scale=5e8)
    for name in ("swalt_ring", "swalt_relosc"):
        (frags / f"{name}.json").write_text(json.dumps(dict(good, cell=name, footprint=name)))
    text = libwrite.liberty("tt_025C_0v06", frags, ROOT / "build" / "cells", scale)[0]
    assert text.count("swalt_static : ") == 2
    for bad, err in ((dict(good, static={"EN": 1}), "another static state"), (dict(good, kind=None), "not the oscillator"),
                     (dict(good, time_scale=2e7), "time scale")):
        (frags / "swalt_ring.json").write_text(json.dumps(bad))
        with pytest.raises(CharError, match=err):
            libwrite.liberty("tt_025C_0v06", frags, ROOT / "build" / "cells", scale)
    (frags / "swalt_ring.json").unlink()
    with pytest.raises(CharError, match="swalt_ring.json missing"):
        libwrite.liberty("tt_025C_0v06", frags, ROOT / "build" / "cells", scale)


# ---------------------------------------------------------------- what make measured
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", LOGIC)
def test_cell_record(corner, cell):
    r = rec("charcell", f"{corner}.{cell}")
    assert r.passed
    frag = json.loads((ROOT / "build" / "char" / "cells" / corner / f"{cell}.json").read_text())
    assert frag["switches"] == r.data["switches"] and (frag["reason"] is None) == frag["switches"]
    assert len(frag["timing"]) == (len(char.arcs(TABLE[cell])) if frag["switches"] else 0)


def attr(group, name):
    """An attribute's value, None when the group does not state it."""
    v = [a for n, a in group.attrs if n == name]
    assert len(v) <= 1, (group.args, name)
    return v[0] if v else None


def _cells(corner):
    (g,) = libparse.load(VIEWLIB / f"swalt_{corner}.lib").groups
    return g, {c.args[0]: c for c in g.find("cell")}


@pytest.mark.parametrize("corner", CORNERS)
def test_every_cell_is_shipped_timed_or_stated(corner):
    """Each cell of the table is in the file: timed, or dont_use with the measured reason and no arcs;
    the committed claim is the one make measured now."""
    g, cells = _cells(corner)
    assert sorted(cells) == sorted(TABLE)
    fresh = rec("lib", corner).data
    for name in LOGIC:
        c = cells[name]
        timed = [t for p in c.find("pin") for t in p.find("timing")]
        if fresh["switches"][name]:
            assert timed and attr(c, "dont_use") is None and attr(c, "swalt_noswitch") is None, name
        else:
            assert not timed and not [p for p in c.find("pin") for g in p.find("internal_power")], name
            assert c.attr("dont_use") == "true", name
            assert c.attr("swalt_noswitch") == fresh["reasons"][name], name
        # the swing each output states: the one make measured, on a reduced-swing output only
        for pin in c.find("pin"):
            stated = [attr(pin, a) for a in ("swalt_swing_low", "swalt_swing_high")]
            want = fresh["swing"].get(name, {}).get(pin.args[0])
            assert stated == ([f"{v:g}" for v in want] if want else [None, None]), (name, pin.args[0], stated)
    assert attr(cells["swalt_tap"], "dont_use") == "true" and not cells["swalt_tap"].find("pin")
    defines = [a for n, a in g.attrs if n == "define" and a[0].startswith("swalt_swing")]
    osc_swing = any(o["static_swing"] is not None for o in fresh["oscillators"].values())
    assert defines == ([["swalt_swing_low", "pin", "float"], ["swalt_swing_high", "pin", "float"]]
                       if fresh["swing"] or osc_swing else []), defines
    assert sorted(fresh["oscillators"]) == sorted(OSC)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", ("swalt_ring", "swalt_relosc"))
def test_oscillator_record_and_view(corner, cell):
    """make's charcell item of an oscillator, and what the committed file ships of it: dont_use with the
    oscillator's reason, swalt_static at EN = 0 with Y = 0, no timing, no internal power, no function, one
    leakage state (the static one, also the cell's leakage), the enable's capacitance (a few fF: rise and fall
    differ by the slow settling of the node between the NAND's series devices, which EN gates), the static
    level within 10 % of VDD of 0 V at the block corners (stated where it is not), each figure the record's
    (to libcmp's 1 %)."""
    r = rec("charcell", f"{corner}.{cell}")
    assert r.passed and r.data["kind"] == "oscillator" and r.data["reason"] == char.OSC_REASON
    frag = json.loads((ROOT / "build" / "char" / "cells" / corner / f"{cell}.json").read_text())
    vdd = frag["vdd"]
    assert frag["static_when"] == "!EN" and list(frag["leakage"]) == ["!EN"] and frag["leakage"]["!EN"] > 0
    assert frag["static_swing"] == char.osc_static_level(frag["static_level"], 0, vdd)
    if corner in BLOCK:
        assert frag["static_swing"] is None and abs(frag["static_level"]) <= 0.10 * vdd, frag["static_level"]
    rise, fall = frag["caps"]["EN"]
    assert 0.001 < rise < 0.02 and 0.001 < fall < 0.02, (rise, fall)
    g, cells = _cells(corner)
    c = cells[cell]
    assert (c.attr("dont_use"), c.attr("swalt_noswitch"), c.attr("swalt_static")) == ("true", char.OSC_REASON, "!EN&!Y")
    assert not [g for p in c.find("pin") for g in p.find("timing") + p.find("internal_power")], cell
    (lk,) = c.find("leakage_power")
    assert lk.attr("when") == "!EN" and lk.attr("value") == c.attr("cell_leakage_power")
    assert float(lk.attr("value")) == pytest.approx(frag["leakage"]["!EN"], rel=0.01)
    (en,) = c.find("pin", "EN")
    assert [float(en.attr(a)) for a in ("rise_capacitance", "fall_capacitance")] == pytest.approx([rise, fall], rel=0.01)
    (y,) = c.find("pin", "Y")
    assert y.attr("direction") == "output" and attr(y, "function") is None and attr(y, "swalt_swing_high") is None
    stated = attr(y, "swalt_swing_low")
    assert (None if stated is None else float(stated)) == frag["static_swing"], (stated, frag["static_swing"])
    assert rec("lib", corner).data["oscillators"][cell]["static_swing"] == frag["static_swing"]


def test_the_schmitt_cells_that_cannot_switch_at_the_block_supplies():
    """As measured at 60-250 mV in use case 1: K5 and K1 are stuck at 1.6-1.95 V; K1/5 and the
    classical cell switch."""
    for corner in BLOCK:
        sw = rec("lib", corner).data["switches"]
        assert not sw["swalt_tist_k5"] and not sw["swalt_tist_k1"], corner
        assert sw["swalt_tist_k1o5"] and sw["swalt_st6"], corner
        assert all(sw[n] for n in ("swalt_inv_1", "swalt_buf_2", "swalt_nand2_1", "swalt_nor2_1")), corner
        assert rec("lib", corner).data["reasons"]["swalt_tist_k5"].startswith("stuck: window wider than the supply")


def test_reduced_swing_cells_at_60_mV():
    """At 60 mV the cells whose output reaches 20 % but not 10 % of VDD of a rail are timed with their swing
    stated (buf_2 and the three TI-ST cells and st6, levels 6-10 mV and 48-53 mV of 60 mV); nand2 and nor2
    stay dont_use, their output short of the slew thresholds, and the reason says which level; the inverter
    swings full. Nowhere else does a cell state a swing."""
    data = rec("lib", "tt_025C_0v06").data
    reduced = {"swalt_buf_2", "swalt_tist_k5", "swalt_tist_k1", "swalt_tist_k1o5"}
    assert sorted(data["swing"]) == sorted(reduced), data["swing"]
    for name in reduced:
        assert data["switches"][name], name
        ((pin, (lo, hi)),) = data["swing"][name].items()
        assert 0.10 < lo <= 0.20 and 0.80 <= hi < 0.90, (name, lo, hi)
    assert data["switches"]["swalt_inv_1"] and "swalt_inv_1" not in data["swing"]
    assert "stays above 20 % of 0.06 V" in data["reasons"]["swalt_nand2_1"], data["reasons"]
    assert "stays below 80 % of 0.06 V" in data["reasons"]["swalt_nor2_1"], data["reasons"]
    for name in ("swalt_nand2_1", "swalt_nor2_1"):
        assert not data["switches"][name] and "does not cross the slew thresholds" in data["reasons"][name]
    for corner in CORNERS:
        if corner != "tt_025C_0v06":
            assert rec("lib", corner).data["swing"] == {}, corner
            assert "swalt_swing" not in (VIEWLIB / f"swalt_{corner}.lib").read_text(), corner


def _fragment(swing):
    """A fragment of a one-arc buffer as char.py writes it (figures made up: the writer's format is tested)."""
    tables = {k: [[0.1] * 5 for _ in range(5)] for k in ("cell_rise", "cell_fall", "rise_transition",
                                                          "fall_transition")}
    power = {k: [[0.01] * 5 for _ in range(5)] for k in ("rise_power", "fall_power")}
    return dict(cell="swalt_buf_2", corner="tt_025C_0v06", switches=True, reason=None, width_um=2.3,
                footprint="swalt_buf_2", leakage={"!A": 1e-6, "A": 1.1e-6}, pg=["VGND", "VNB", "VPB", "VPWR"],
                inputs=["A"], outputs=["X"], functions={"X": "A"}, caps={"A": [0.003, 0.003]},
                limits={"X": 0.1}, loads={"X": [0.0005, 0.002, 0.007, 0.025, 0.1]},
                slews=list(char.Times(5e8).slews), stated_swing=swing, too_slow=False,
                timing=[dict(rel="A", out="X", side={}, when=None, sense="positive_unate", tables=tables,
                             power=power)])


@pytest.mark.parametrize("swing", ({"X": [0.11, 0.88]}, {}), ids=("reduced swing", "full swing"))
def test_writer_states_the_swing(swing):
    """libwrite puts swalt_swing_low/high on a reduced-swing output pin, declared once in the library; a file
    without a reduced-swing output has neither, nor the header's lines on it."""
    import libwrite
    tm = char.Times(5e8)
    reduced = libwrite.reduced_pins(_fragment(swing))
    scale = {"reference": "tt_025C_1v80", "tt_025C_1v80": {"i_drive_a": 1e-4}, "tt_025C_0v06": {"i_drive_a": 1e-12},
             "raw": 2.5e8, "scale": 5e8}
    text = libwrite.header("tt_025C_0v06", ["x.pex.spice"], tm, scale, reduced) + \
        libwrite.logic_cell(_fragment(swing), 2.72, tm) + "\n}\n"
    (g,) = libparse.parse(text).groups
    (cell,) = g.find("cell")
    (pin,) = cell.find("pin", "X")
    defines = [a for n, a in g.attrs if n == "define" and a[0].startswith("swalt_swing")]
    if swing:
        assert (pin.attr("swalt_swing_low"), pin.attr("swalt_swing_high")) == ("0.11", "0.88")
        assert defines == [["swalt_swing_low", "pin", "float"], ["swalt_swing_high", "pin", "float"]]
        flat = re.sub(r"\n \*\s+", " ", text)     # the header's comment lines joined
        assert "Reduced swing here: swalt_buf_2 X 11..88 %." in flat
        assert "within 20 % of VDD of each rail but not 10 %" in flat
    else:
        assert attr(pin, "swalt_swing_low") is None and attr(pin, "swalt_swing_high") is None
        assert defines == [] and "swalt_swing" not in text and "Reduced swing" not in text
    (a,) = cell.find("pin", "A")
    assert attr(a, "swalt_swing_low") is None


def test_writer_refuses_a_swing_on_a_cell_that_does_not_switch(tmp_path):
    import libwrite
    frag = dict(_fragment({"X": [0.11, 0.88]}), switches=False, reason="swing: made up", timing=[])
    for name, cell in TABLE.items():
        if cell.logic:
            f = dict(frag, cell=name, time_scale=5e8, netlist="x", outputs=cell.outputs, inputs=cell.inputs,
                     functions=cell.functions, caps={p: [0.003, 0.003] for p in cell.inputs},
                     limits={o: 0.1 for o in cell.outputs}, loads={o: frag["loads"]["X"] for o in cell.outputs},
                     stated_swing={} if name != "swalt_buf_2" else frag["stated_swing"])
            (tmp_path / f"{name}.json").write_text(json.dumps(f))
    scale = tmp_path / "scale.json"
    scale.write_text(json.dumps({"corner": "tt_025C_0v06", "scale": 5e8}))
    with pytest.raises(CharError, match="swalt_buf_2 does not switch, yet states a swing"):
        libwrite.liberty("tt_025C_0v06", tmp_path, ROOT / "build" / "cells", scale)
    for key in ("stated_swing", "too_slow"):
        (tmp_path / "swalt_buf_2.json").write_text(json.dumps({k: v for k, v in frag.items() if k != key}
                                                              | dict(time_scale=5e8, netlist="x")))
        with pytest.raises(CharError, match="before outputs stated their swing"):
            libwrite.liberty("tt_025C_0v06", tmp_path, ROOT / "build" / "cells", scale)


def test_header_names_the_cells_too_slow_to_be_timed():
    import libwrite
    assert libwrite.swing_text([], []) == ""
    flat = re.sub(r"\n \*\s+", " ", libwrite.swing_text([], ["swalt_st6"]))
    assert "Reduced swing here: none. Too slow here: swalt_st6." in flat
    assert "its reason starting 'transition:'" in flat


def scale_of(corner):
    """The corner's time scale as make measured it (timescale.py): 1 at a block corner."""
    r = rec("timescale", corner)
    assert r.passed
    return r.data["scale"]


def test_time_scales_of_the_corners():
    """1 at the block corners; at the low-supply ones the 1-2-5 step at or above the measured ratio of the
    unit inverter's VDD / I_drive to that at tt_025C_1v80, which grows as the supply falls."""
    for c in BLOCK:
        assert scale_of(c) == 1.0 and rec("timescale", c).data["raw"] is None
    raw = {c: rec("timescale", c).data["raw"] for c in LOW}
    assert all(raw[c] <= scale_of(c) < 2.5 * raw[c] for c in LOW), raw
    assert raw["tt_025C_0v40"] < raw["ss_025C_0v40"] and raw["tt_025C_0v40"] < raw["tt_025C_0v20"] < raw["tt_025C_0v06"]


@pytest.mark.parametrize("corner", CORNERS)
def test_limits_and_table_indices_fit_each_cell(corner):
    """default_max_* are the spec's limits at a block corner; at a low-supply corner max_transition is
    1.5 ns x the corner's time scale and the others as at the block corners; every table ends at the
    limits its pins state (slew at max_transition, load at the output's max_capacitance); slews are the
    block corners' x the time scale, loads the stated fractions of the limit; a limit below the default is
    where the transition reaches max_transition (within 10 %)."""
    g, cells = _cells(corner)
    k = scale_of(corner)
    mt = 1.5 * k
    assert float(g.attr("default_max_transition")) == char.MAX_TRANSITION_NS * k == mt
    assert float(g.attr("default_max_capacitance")) == char.MAX_CAPACITANCE_PF == 0.10
    assert float(g.attr("default_max_fanout")) == char.MAX_FANOUT == 8
    for name in LOGIC:
        for pin in cells[name].find("pin"):
            assert float(pin.attr("max_transition")) == mt
            if pin.attr("direction") != "output":
                continue
            cap = float(pin.attr("max_capacitance"))
            assert 0 < cap <= 0.10
            worst = 0.0
            for t in pin.find("timing"):
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    (tab,) = t.find(kind)
                    i1, i2 = libparse.numbers(tab.attr("index_1"))[0], libparse.numbers(tab.attr("index_2"))[0]
                    assert i1 == pytest.approx([x * k for x in char.SLEWS], rel=1e-12) and i1[-1] == mt
                    assert i2 == pytest.approx([f * cap for f in char.LOAD_FRACTIONS], rel=1e-5) and i2[-1] == cap
                    if kind.endswith("transition"):
                        vals = libparse.table(t, kind)
                        assert max(max(r) for r in vals) <= mt, (name, kind)
                        worst = max(worst, max(r[-1] for r in vals))
            if pin.find("timing") and cap < 0.10:
                assert 0.9 * mt <= worst <= mt, (name, cap, worst)


@pytest.mark.parametrize("corner", CORNERS)
def test_power_split_per_edge(corner):
    """C*V^2/2 comes off each edge (the kit's split): rise_power - fall_power = C*VDD*dV plus the
    difference of the two edges' internal energies, dV the output's swing between its two DC levels (VDD
    at 1.8 V; 83 % of it for the inverter at 60 mV, from the operating-range sweeps). For the plain logic
    cells that difference is a few % of C*VDD*dV at the largest load (within 12 % here); the Schmitt cells'
    feedback fights the input for as long as the output moves, so their internal energy grows with the
    load and is not a small term there. At full swing the internal part of each edge is below C*VDD^2/2, so
    fall_power < 0 < rise_power; a reduced-swing output (buf_2 at 60 mV: 11..88 % of VDD) conducts through
    both stacks for as long as its input ramps, and at the largest slew (a 1.25 s ramp) its two edges'
    internal energies sum to 1.8 x C*VDD*dV at the largest load, so there fall_power is positive: the split
    is checked, and rise_power > 0."""
    g, cells = _cells(corner)
    vdd = float(g.attr("nom_voltage"))
    checked = 0
    for name in ("swalt_inv_1", "swalt_buf_2", "swalt_nand2_1", "swalt_nor2_1"):
        frag = json.loads((ROOT / "build" / "char" / "cells" / corner / f"{name}.json").read_text())
        for pin in cells[name].find("pin"):
            for ip in pin.find("internal_power"):
                rel = ip.attr("related_pin").strip('"')
                (rng,) = [v for k, v in frag["ranges"].items() if k.startswith(f"{rel}->{pin.args[0]}")]
                dv = abs(rng["dc_down_end"] - rng["dc_up_end"])
                cv2 = float(pin.attr("max_capacitance")) * vdd * dv
                reduced = attr(pin, "swalt_swing_low") is not None
                for r, f in zip(libparse.table(ip, "rise_power"), libparse.table(ip, "fall_power")):
                    assert (reduced or f[-1] < 0) and 0 < r[-1], (name, r[-1], f[-1], cv2)
                    assert abs((r[-1] - f[-1]) / cv2 - 1) < 0.12, (name, r[-1], f[-1], cv2)
                checked += 1
    assert checked == sum(rec("lib", corner).data["switches"][n] * len(char.arcs(TABLE[n]))
                          for n in ("swalt_inv_1", "swalt_buf_2", "swalt_nand2_1", "swalt_nor2_1"))


def test_bad_inputs_name_the_cause(tmp_path):
    """A cell outside the table, a netlist without the cell, a cell without logic: a clear error and
    no fragment left."""
    out = tmp_path / "f.json"
    out.write_text("old")
    scale = tmp_path / "scale.json"
    scale.write_text(json.dumps({"corner": "tt_025C_1v80", "scale": 1.0}))
    run = lambda cell, netlist, ts=scale: __import__("subprocess").run(  # noqa: E731
        [sys.executable, str(CHAR / "char.py"), "--cell", cell, "--corner", "tt_025C_1v80", "--netlist", str(netlist),
         "--magdir", str(ROOT / "build" / "cells"), "--out", str(out), "--rundir", str(tmp_path / "r"),
         "--timescale", str(ts)],
        capture_output=True, text=True)
    p = run("swalt_nand3_1", ROOT / "build" / "signoff" / "swalt_inv_1.pex.spice")
    assert p.returncode and "swalt_nand3_1 is not in" in p.stderr and not out.exists()
    p = run("swalt_nand2_1", ROOT / "build" / "signoff" / "swalt_inv_1.pex.spice")
    assert p.returncode and "no .subckt swalt_nand2_1" in p.stderr and not out.exists()
    p = run("swalt_tap", ROOT / "build" / "signoff" / "swalt_inv_1.pex.spice")
    assert p.returncode and "no logic to characterise" in p.stderr and not out.exists()
    # an oscillator on a netlist that does not hold it
    p = run("swalt_ring", ROOT / "build" / "signoff" / "swalt_inv_1.pex.spice")
    assert p.returncode and "no .subckt swalt_ring" in p.stderr and not out.exists()
    # a time scale of another corner, and none at all
    other = tmp_path / "other.json"
    other.write_text(json.dumps({"corner": "tt_025C_0v20", "scale": 2e7}))
    p = run("swalt_inv_1", ROOT / "build" / "signoff" / "swalt_inv_1.pex.spice", other)
    assert p.returncode and "not a scale for tt_025C_1v80" in p.stderr and not out.exists()
    p = run("swalt_inv_1", ROOT / "build" / "signoff" / "swalt_inv_1.pex.spice", tmp_path / "none.json")
    assert p.returncode and "time scale" in p.stderr and not out.exists()


# ---------------------------------------------------------------- the time scale of a corner, on numbers
@pytest.mark.parametrize("raw,step", ((1.0, 1.0), (1.0001, 2.0), (2.0, 2.0), (2.0001, 5.0), (5.0, 5.0),
                                      (5.0001, 10.0), (6.498e4, 1e5), (1.551e5, 2e5), (1.106e7, 2e7),
                                      (2.48e8, 5e8), (0.3, 0.5)))
def test_time_scale_steps_up_to_1_2_5(raw, step):
    """The first of 1, 2, 5 x 10^n at or above the ratio: never below it, so the tables reach at least
    as far, relative to the cells' speed, as at the reference corner."""
    import timescale
    assert timescale.step_up(raw) == step


def test_times_scale_every_time_and_nothing_else():
    t1, t = char.Times(), char.Times(2e7)
    assert t1.slews == char.SLEWS and t1.max_transition == 1.5 and t1.hold == 12.0 and t1.max_step == 0.005
    assert t.slews == (2e5, 1e6, 3e6, 1e7, 3e7) and t.max_transition == 3e7 and t.hold == 2.4e8
    assert t.range_hold == 4e8 and t.max_step == 1e5 and t.t0 == 2e6
    with pytest.raises(CharError, match="time scale"):
        char.Times(0)


def test_spice_times_carry_no_exponent_with_a_suffix():
    """ngspice ended a transient at 1.5 ms when its stop time was written 4.52e+06n: a time that needs an
    exponent is written in seconds."""
    assert char.ns(0.1) == "0.1n" and char.ns(226000) == "226000n" and char.ns(2260000) == "0.00226"
    assert char.ns(4.52e6) == "0.00452" and char.ns(6e9) == "6" and char.ns(1e-5) == "1e-14"
    ta = char.tran_args(char.Times(5e8), 7.5e8, 0.06)
    assert not any(re.search(r"e[-+]?\d+n", v) for v in ta.values())


def test_low_supply_edge_decks_sit_vdd_lower(tmp_path):
    """At a low-supply corner the edge decks sit VDD lower (gn at -VDD, supplies at 0 V, loads on gn),
    at gmin 1e-22, so the supply current is read at nodes near 0 V; at 1.8 V the deck is as it was."""
    cell = TABLE["swalt_inv_1"]
    net = ROOT / "build" / "signoff" / "swalt_inv_1.pex.spice"
    (arc,) = char.arcs(cell)
    for corner, scale in (("tt_025C_1v80", 1.0), ("tt_025C_0v20", 2e7)):
        dut = char.Dut(cell, corner, net, char.Times(scale))
        (_, deck, _), = [v for k, v in char.timing_jobs(dut, arc, [0.007], tmp_path).items() if k[2] == 0]
        if corner == "tt_025C_0v20":
            assert "Vgn gn 0 -0.2\n" in deck and "Vp0 vp0 0 0\n" in deck and "Cl0 out0 gn 0.007p" in deck
            assert "pwl(0 -0.2 " in deck and "val=-0.1 " in deck and "gmin=1e-22" in deck
            assert dut.off == 0.2
        else:
            assert "Vgn" not in deck and "Vp0 vp0 0 1.8\n" in deck and "Cl0 out0 0 0.007p" in deck
            assert "pwl(0 0 " in deck and "val=0.9 " in deck and "gmin=1e-15 abstol=1e-15" in deck
            assert dut.off == 0.0

"""func.py's new gates and readers, fed numbers and texts directly (no simulation), and the DC test of a
no-switch reason and the stated swing through ngspice on planted copies of the committed Liberty files.

Gates: the DC test of each kind of swalt_noswitch reason (stuck, stuck at, swing) just inside and just past
its band, on each side; the sweep's completeness; the span a swing reason states against the sweeps, one
unit of its last printed digit either way; the logic levels at a stated swing (a pin's swalt_swing_low /
swalt_swing_high, or a datasheet corner's) just inside and just past, low and high, DC and transient; a
reason that is garbled or of an unknown kind fails, never passes; a func item whose check did not run is
'not run', never 'pass'. Limits are written out here, not read from the module where a module figure is
the thing under test.
"""
import json
import re
import subprocess
import sys

import pytest

from conftest import ROOT, need_kit

CHAR = ROOT / "characterisation"
sys.path.insert(0, str(CHAR))
import celltable  # noqa: E402
import char  # noqa: E402
import common  # noqa: E402
import func  # noqa: E402

IN, OUT = 0.99, 1.01    # fractions of a limit: just inside, just outside
TABLE = celltable.load()
VIEWLIB = ROOT / "views" / "lib"
PEX = ROOT / "build" / "signoff"
VIEWV = ROOT / "views" / "verilog" / "swalt_cells.v"
BANDS = {0.10}


# ---------------------------------------------------------------- corners and the table
def test_corner_names_give_the_liberty_corners():
    """corner_spec reads a corner's name as common.CORNERS states each Liberty corner."""
    for c, spec in common.CORNERS.items():
        assert func.corner_spec(c) == spec, c


@pytest.mark.parametrize("name", ["tt_25C_1v80", "tt_n040C_1v80", "xx_025C_1v80", "tt_025C_1.80", "tt_025C_1v8",
                                  "tt_025C_1v80 ", ""])
def test_a_garbled_corner_name_fails(name):
    with pytest.raises(common.CharError):
        func.corner_spec(name)


def test_datasheet_corners():
    """The chosen corners (func.py's docstring says why): tist_k5 at ss 60 mV, tist_k1 at ss 100 mV, 25 C, no
    Liberty corner among them; each row a 1-2-5 time scale and a stated swing on either side of VDD/2."""
    assert sorted(func.DATASHEET_CORNERS) == [("swalt_tist_k1", "ss_025C_0v10"), ("swalt_tist_k5", "ss_025C_0v06")]
    assert func.corner_spec("ss_025C_0v06") == ("ss", 25.0, 0.06)
    assert func.corner_spec("ss_025C_0v10") == ("ss", 25.0, 0.10)
    for (cell, c), (scale, lo, hi) in func.DATASHEET_CORNERS.items():
        assert c not in common.CORNERS and TABLE[cell].logic
        import timescale
        assert timescale.step_up(scale) == scale
        func.swing_of(0.06, lo, hi)
    assert func.DATASHEET_CORNERS[("swalt_tist_k5", "ss_025C_0v06")] == (1e9, 12, 75)
    assert func.DATASHEET_CORNERS[("swalt_tist_k1", "ss_025C_0v10")] == (5e8, 2, 95)


def test_datasheet_corners_for_make():
    p = subprocess.run([sys.executable, str(CHAR / "func.py"), "--datasheet-corners"], capture_output=True,
                       text=True, cwd=CHAR)
    assert p.returncode == 0 and p.stdout.split() == [f"{n}:{c}" for n, c in func.DATASHEET_CORNERS]


def test_known_corners_are_added_for_the_block_only():
    with func.known_corners(["ss_025C_0v06", "tt_025C_1v80"]):
        assert common.CORNERS["ss_025C_0v06"] == ("ss", 25.0, 0.06)
    assert "ss_025C_0v06" not in common.CORNERS and "tt_025C_1v80" in common.CORNERS


# ---------------------------------------------------------------- the stated swing and the logic gate
@pytest.mark.parametrize("lo,hi,ok", [(0, 100, True), (12, 75, True), (49, 51, True), (50, 75, False),
                                      (12, 50, False), (-1, 75, False), (12, 101, False)])
def test_swing_of(lo, hi, ok):
    if ok:
        assert func.swing_of(0.06, lo, hi) == pytest.approx((lo / 100 * 0.06, hi / 100 * 0.06))
    else:
        with pytest.raises(common.CharError):
            func.swing_of(0.06, lo, hi)


VDD = 0.06
SWING = {"X": (0.0075, 0.0515)}      # V: a logic 0 at most, a logic 1 at least


@pytest.mark.parametrize("kind", ["DC", "transient"])
@pytest.mark.parametrize("want,side", [(0, +1), (0, -1), (1, +1), (1, -1)])
@pytest.mark.parametrize("frac", [IN, OUT])
def test_logic_gate_at_a_stated_swing(kind, want, side, frac):
    """A logic 0 within 7.5 mV of 0 V, a logic 1 within 60 - 51.5 = 8.5 mV of VDD, either side, DC and
    transient alike, at a low-supply corner as at a block corner; LOGIC_LOW (6 mV) does not apply."""
    lim = SWING["X"][0] if want == 0 else VDD - SWING["X"][1]
    v = want * VDD + side * frac * lim
    for corner in ("tt_025C_0v06", "tt_025C_1v80"):
        errs = func.gate_logic(corner, VDD, [(kind, "X(A=0)", v, want, "X")], SWING)
        assert (errs == []) == (frac < 1), errs
        if errs:
            assert "the stated swing" in errs[0]


def test_a_stated_swing_applies_to_its_output_only():
    """An output without a stated swing keeps the full-swing limits: a logic 1 10.1 % of VDD off fails
    at both corners, 9.9 % off passes at the low-supply one (LOGIC_LOW) and fails DC at a block corner."""
    pts = [("DC", "Y(A=0)", (1 - 0.101) * VDD, 1, "Y")]
    assert func.gate_logic("tt_025C_1v80", VDD, pts, SWING) and func.gate_logic("tt_025C_0v06", VDD, pts, SWING)
    pts = [("DC", "Y(A=0)", (1 - 0.099) * VDD, 1, "Y")]
    assert func.gate_logic("tt_025C_0v06", VDD, pts, SWING) == [] and func.gate_logic("tt_025C_1v80", VDD, pts, SWING)


def test_measured_swing():
    pts = [("DC", "a", 0.007, 0, "X"), ("transient", "b", 0.0069, 0, "X"), ("DC", "c", 0.052, 1, "X"),
           ("transient", "d", 0.0519, 1, "X")]
    assert func.measured_swing(pts) == {"X": (0.007, 0.0519)}


# ---------------------------------------------------------------- what a Liberty file states
UNIT = ("\n * Reduced swing (planted): each such output pin states the swing it reaches, swalt_swing_low and"
        "\n *   swalt_swing_high (fractions of VDD), to within 20 % of VDD of each rail.")


def with_unit(text):
    """The header of a committed file, with the reduced-swing lines libwrite.py writes where a pin states
    its swing (added when the committed file has none yet)."""
    if "(fractions of VDD)" in text[:text.index("*/")]:
        return text
    k = text.index("*/")
    return text[:k].rstrip() + UNIT + "\n " + text[k:]


def _lib_with_swing(tmp_path, cell="swalt_inv_1", pin="Y", lo="0.13", hi="0.86", src="swalt_tt_025C_0v06.lib",
                    unit=True):
    """A planted copy of a committed Liberty file with a reduced swing stated on one pin."""
    text = (VIEWLIB / src).read_text()
    text = with_unit(text) if unit else text.replace("(fractions of VDD)", "")
    a = text.index(f"cell ({cell})")
    b = text.index(f"pin ({pin})", a)
    attrs = "".join(f"      {k} : {v};\n" for k, v in (("swalt_swing_low", lo), ("swalt_swing_high", hi)) if v is not None)
    out = tmp_path / src
    out.write_text(text[:b] + text[b:].replace("{\n", "{\n" + attrs, 1))
    return out


def test_pin_swing_read(tmp_path):
    """Fractions of VDD, as the header says: 0.13 and 0.86 of 60 mV are 7.8 and 51.6 mV."""
    lib = _lib_with_swing(tmp_path)
    assert func.pin_swing(lib, TABLE["swalt_inv_1"], 0.06) == {"Y": pytest.approx((0.0078, 0.0516))}
    assert func.pin_swing(VIEWLIB / "swalt_tt_025C_1v80.lib", TABLE["swalt_inv_1"], 1.8) == {}


@pytest.mark.parametrize("damage,want", [
    (dict(hi=None), "a swing needs both"), (dict(lo=None), "a swing needs both"),
    (dict(pin="A"), "no output"), (dict(lo="0.13x"), "no number"),
    (dict(lo="0.5"), "each on its side"), (dict(hi="0.5"), "each on its side"),
    (dict(hi="1.01"), "each on its side"), (dict(lo="-0.01"), "each on its side"),
    (dict(lo="0.0078", hi="0.0516"), "each on its side"),     # volts where the file states fractions
    (dict(unit=False), "does not state")])
def test_pin_swing_garbled(tmp_path, damage, want):
    lib = _lib_with_swing(tmp_path, **damage)
    with pytest.raises(common.CharError, match=want):
        func.pin_swing(lib, TABLE["swalt_inv_1"], 0.06)


def test_stated_bands():
    rule, bands = func.stated_bands(VIEWLIB / "swalt_tt_025C_0v06.lib")
    assert rule == 0.10 and 0.10 in bands


@pytest.mark.parametrize("damage", ["no header", "no band"])
def test_stated_bands_missing(tmp_path, damage):
    text = (VIEWLIB / "swalt_tt_025C_0v06.lib").read_text()
    lib = tmp_path / "x.lib"
    if damage == "no header":
        lib.write_text(text[text.index("*/") + 2:])
    else:
        lib.write_text(re.sub(r"\d+ ?% of VDD", "a part of VDD", text))
    with pytest.raises(common.CharError):
        func.stated_bands(lib)


# ---------------------------------------------------------------- the reasons
def test_arc_names_are_the_characterisers():
    """The arcs func names are the ones char.py names in its reasons, for every logic cell."""
    for cell in TABLE.values():
        if cell.logic:
            assert sorted(func.cell_arcs(cell)) == sorted(a.name for a in char.arcs(cell)), cell.name


def test_top_level_parts():
    """Split where another arc's reason starts, never inside parentheses or at a swing reason's own "; "."""
    assert func.top_level_parts("A->Y (B): a (x; y); B->Y (A): b") == ["A->Y (B): a (x; y)", "B->Y (A): b"]
    assert func.top_level_parts("a (x; B->Y (A): y); b") == ["a (x; B->Y (A): y); b"]
    assert func.top_level_parts("a; at the input rails") == ["a; at the input rails"]
    assert func.top_level_parts("a") == ["a"]


@pytest.mark.parametrize("tail,ok", [("", True), (" (a)", True), (" (a; b) (c (d))", True), (" (a", False),
                                     (" (a))", False), (" (a) b", False), ("(a)", False), (" (a); b", False)])
def test_groups_only(tail, ok):
    assert func.groups_only(tail) == ok


def committed_reasons():
    out = []
    for lib in sorted(VIEWLIB.glob("swalt_*.lib")):
        corner = lib.stem[len("swalt_"):]
        for name, cell in TABLE.items():
            if cell.logic:
                r = func.noswitch(lib, name)
                if r is not None:
                    out.append((corner, name, r))
    return out


@pytest.mark.parametrize("corner,cell,reason", committed_reasons(), ids=lambda x: x if len(str(x)) < 30 else "")
def test_every_committed_reason_parses(corner, cell, reason):
    """Every swalt_noswitch of the committed files is one the DC test knows, naming arcs of the cell."""
    vdd = common.CORNERS[corner][2]
    claims = func.parse_reason(reason, TABLE[cell], vdd, func.stated_bands(VIEWLIB / f"swalt_{corner}.lib")[1])
    assert claims and {c["kind"] for c in claims} <= {"stuck", "stuck at", "swing", "transition"}
    assert {c["arc"] for c in claims} <= set(func.cell_arcs(TABLE[cell]))


K5 = TABLE["swalt_tist_k5"]
NAND = TABLE["swalt_nand2_1"]
STUCK = ("stuck: window wider than the supply, 0.294 V at 0.2 V: both levels of X hold for every A from 0 to "
         "0.2 V (A thresholds: up 0.24 V, down -0.054 V)")
STUCK_AT = ("stuck at X = VDD once there: the down threshold lies past the 0 V rail (window 0.4 V at 0.2 V; A "
            "thresholds: up 0.166 V, down -0.034 V)")
SWING_R = ("swing: X spans 0.00743 to 0.0518 V in the sweeps, short of 10% of 0.06 V from a rail (A thresholds: "
           "up 0 V, down 0.06 V)")


def test_reason_kinds():
    (c,) = func.parse_reason(STUCK, K5, 0.2, BANDS)
    assert c["kind"] == "stuck" and c["arc"] == "A->X" and c["side"] == {}
    (c,) = func.parse_reason(STUCK_AT, K5, 0.2, BANDS)
    assert c["kind"] == "stuck at" and c["level"] == 1
    (c,) = func.parse_reason(STUCK_AT.replace("X = VDD", "X = 0").replace("the down", "the up")
                             .replace("the 0 V rail", "the 0.2 V rail"), K5, 0.2, BANDS)
    assert c["kind"] == "stuck at" and c["level"] == 0
    (c,) = func.parse_reason(SWING_R, K5, 0.06, BANDS)
    assert c["kind"] == "swing" and c["band"] == 0.10 and c["span"] == (0.00743, 0.0518)
    assert c["digit"] == pytest.approx((1e-5, 1e-4))
    two = ("A->Y (B): swing: Y spans 0.0193 to 0.0558 V in the sweeps, short of 10% of 0.06 V from a rail (A "
           "thresholds: up 0.0078 V, down 0.06 V); B->Y (A): swing: Y spans 0.0193 to 0.0555 V in the sweeps, "
           "short of 10% of 0.06 V from a rail (B thresholds: up 0.0066 V, down 0.06 V)")
    cs = func.parse_reason(two, NAND, 0.06, BANDS)
    assert [(c["arc"], c["rel"], c["side"]) for c in cs] == [("A->Y (B)", "A", {"B": 1}), ("B->Y (A)", "B", {"A": 1})]


RAILS_R = ("swing: Y spans 0.0193 to 0.0558 V in the sweeps; at the input rails its low level, 0.0193 V, stays "
           "above 20 % of 0.06 V, so Y does not cross the slew thresholds (20/80 %, the reduced-swing band) (A "
           "thresholds: up 0.0078 V, down 0.06 V)")
BOTH_R = ("swing: Y spans 0.00374 to 0.0373 V in the sweeps; at the input rails its low level, 0.0135 V, stays "
          "above 20 % of 0.06 V and its high level, 0.0373 V, stays below 80 % of 0.06 V, so Y does not cross the "
          "slew thresholds (20/80 %, the reduced-swing band) (A thresholds: up 0 V, down 0.0495 V)")
BANDS2 = {0.10, 0.20}


def test_reason_at_the_input_rails():
    """The reduced-swing characteriser's wording: the worst level of each side at the input rails."""
    (c,) = func.parse_reason("A->Y (B): " + RAILS_R, NAND, 0.06, BANDS2)
    assert c["kind"] == "swing" and c["span"] == (0.0193, 0.0558) and "band" not in c
    assert c["rails"] == [{"level": 0, "w": 0.0193, "digit": pytest.approx(1e-4), "band": 0.2}]
    (c,) = func.parse_reason("A->Y (B): " + BOTH_R, NAND, 0.06, BANDS2)
    assert [(r["level"], r["w"], r["band"]) for r in c["rails"]] == [(0, 0.0135, 0.2), (1, 0.0373, 0.2)]


@pytest.mark.parametrize("reason,want", [
    (RAILS_R.replace("20 % of 0.06", "30 % of 0.06"), "does not state"),
    (RAILS_R.replace("stays above", "stays below"), "garbled"),
    (RAILS_R.replace("its low level", "its middle level"), "garbled"),
    (RAILS_R.replace("of 0.06 V, so", "of 0.2 V, so"), "garbled"),
    (RAILS_R.replace("0.0193 V, stays", "0.0113 V, stays"), "garbled"),         # 11.3 mV is not above 12 mV
    (RAILS_R.replace("so Y does", "so X does"), "not a reason of a kind"),
    (RAILS_R.replace("; at the input rails", "; at the rails"), "not a reason of a kind"),
    (BOTH_R.replace("its high level, 0.0373 V, stays below 80", "its low level, 0.0373 V, stays above 20"), "garbled"),
    (BOTH_R.replace("0.0373 V, stays below", "0.0493 V, stays below"), "garbled"),  # 49.3 mV is not below 48 mV
])
def test_garbled_rails_reason_fails(reason, want):
    with pytest.raises(common.CharError, match=re.escape(want)):
        func.parse_reason("A->Y (B): " + reason, NAND, 0.06, BANDS2)


@pytest.mark.parametrize("reason,cell,vdd,want", [
    ("", K5, 0.2, "not a reason of a kind"),
    ("stuck", K5, 0.2, "not a reason of a kind"),
    ("stcuk: window wider than the supply", K5, 0.2, "not a reason of a kind"),
    ("slow: X rises in 3 s", K5, 0.2, "not a reason of a kind"),
    (STUCK.replace("levels of X", "levels of Y"), K5, 0.2, "garbled"),
    (STUCK.replace("from 0 to 0.2 V", "from 0 to 0.4 V"), K5, 0.2, "garbled"),
    (STUCK_AT.replace("X = VDD", "X = 0.5"), K5, 0.2, "not a reason of a kind"),
    (STUCK_AT.replace("the down threshold", "the up threshold"), K5, 0.2, "garbled"),
    (STUCK_AT.replace("the 0 V rail", "the 0.2 V rail"), K5, 0.2, "garbled"),
    (STUCK_AT.replace("at X =", "at Y ="), K5, 0.2, "garbled"),
    (SWING_R.replace("of 0.06 V", "of 0.2 V"), K5, 0.06, "garbled"),
    (SWING_R.replace("X spans", "Y spans"), K5, 0.06, "garbled"),
    (SWING_R.replace("0.00743 to 0.0518", "0.0518 to 0.00743"), K5, 0.06, "garbled"),
    (SWING_R.replace("short of 10%", "short of 20%"), K5, 0.06, "does not state"),
    (SWING_R.replace("0.00743 to 0.0518", "0.005 to 0.055"), K5, 0.06, "reaches within 10 % of VDD of both"),
    (SWING_R.replace("spans 0.00743", "spans about 0.00743"), K5, 0.06, "not a reason of a kind"),
    ("A->Y (!B): " + SWING_R.replace("X spans", "Y spans"), NAND, 0.06, "no arc"),      # nor2's side, not nand2's
    ("C->Y (B): " + SWING_R.replace("X spans", "Y spans"), NAND, 0.06, "no arc"),
    ("A->X: " + SWING_R, NAND, 0.06, "no arc"),
    (SWING_R.replace("X spans", "Y spans"), NAND, 0.06, "names no arc"),                 # two arcs, none named
    ("A->Y (B): " + SWING_R.replace("X spans", "Y spans") + "; A->Y (B): " + SWING_R.replace("X spans", "Y spans"),
     NAND, 0.06, "twice"),
    ("A->X: " + STUCK + "; A->X: " + STUCK, K5, 0.2, "twice"),
    ("A->X: " + STUCK + "; " + STUCK, K5, 0.2, "garbled"),          # a second claim after the figures
    (STUCK + " and more", K5, 0.2, "garbled"),
    (STUCK_AT + "; stuck", K5, 0.2, "garbled"),
    (SWING_R + " (", K5, 0.06, "garbled"),
    ("stuck: window wider than the supply: X holds 0 and 1.8 V at every input (made up for this test)", K5, 1.8,
     "not a reason of a kind"),
])
def test_garbled_or_unknown_reason_fails(reason, cell, vdd, want):
    """A reason of an unknown kind, or one naming another output, pin, supply, band or arc, is never
    tested as if it were right: it raises, and the item fails."""
    with pytest.raises(common.CharError, match=re.escape(want)):
        func.parse_reason(reason, cell, vdd, BANDS)


ST6 = TABLE["swalt_st6"]
SLOW = ("transition: Y follows the function at reduced swing (17%..81% of VDD), but with the input at max_transition "
        "7.5e+08 ns its slowest transition at the smallest load index, 0.0005 pF, is 1.066e+09 ns, past "
        "max_transition: no load keeps it within")


def test_transition_reason():
    """A cell that switches but is too slow to time: its levels are the DC test's claim, every arc of the
    output; at full swing (no swing stated) the rule's band applies (swing None)."""
    (c,) = func.parse_reason(SLOW, ST6, 0.06, BANDS2)
    assert c["kind"] == "transition" and c["arc"] == "A->Y" and c["swing"] == (0.17, 0.81)
    (c,) = func.parse_reason(SLOW.replace(" at reduced swing (17%..81% of VDD)", ""), ST6, 0.06, BANDS)
    assert c["swing"] is None
    cs = func.parse_reason(SLOW.replace("Y follows", "Y follows"), NAND, 0.06, BANDS2)
    assert sorted(c["arc"] for c in cs) == ["A->Y (B)", "B->Y (A)"]


@pytest.mark.parametrize("reason,want", [
    (SLOW.replace("is 1.066e+09 ns", "is 7e+08 ns"), "garbled"),              # not past max_transition
    (SLOW.replace("Y follows", "Z follows"), "garbled"),
    (SLOW.replace("(17%..81%", "(25%..81%"), "within no band"),               # 25 % from 0 V: past 20 %
    (SLOW.replace("..81%", "..75%"), "within no band"),
    (SLOW.replace("(17%..81%", "(57%..81%"), "within no band"),
    (SLOW.replace("follows the function", "follows its function"), "not a reason of a kind"),
    (SLOW + " (x) y", "garbled"),
    (SLOW + "; " + SLOW, "twice"),
])
def test_garbled_transition_reason_fails(reason, want):
    with pytest.raises(common.CharError, match=re.escape(want)):
        func.parse_reason(reason, ST6, 0.06, BANDS2)


# ---------------------------------------------------------------- the DC test's gates, on numbers
V = 0.2
BAND = 0.10
XS = [k * V / 10 for k in range(11)] + [k * V / 10 for k in range(9, -1, -1)]


def rows(level, worst):
    """A sweep that holds `level` except for one point `worst` away from it (signed, V)."""
    ys = [level * V] * len(XS)
    ys[7] = level * V + worst
    return list(zip(XS, ys))


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("frac", [IN, OUT])
def test_gate_stuck(level, sign, frac):
    """Both levels hold: each sweep within 10 % of VDD of its level at every point; a point 0.99 x that
    away passes, 1.01 x fails, either level, either side."""
    runs = {level: rows(level, sign * frac * BAND * V), 1 - level: rows(1 - level, 0.0)}
    errs = func.gate_stuck("c", "A->X", V, BAND, runs)
    assert (errs == []) == (frac < 1), errs


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("frac", [IN, OUT])
def test_gate_stuck_at_the_held_level(level, frac):
    """'stuck at L': L holds over its sweep (a point 0.99 x the band away passes, 1.01 x fails)."""
    other = [(x, level * V) for x in XS]        # the other sweep gets to L at once
    other[0] = (XS[0], (1 - level) * V)
    sign = -1 if level else +1                  # towards the other rail: the side that can be reached
    runs = {level: rows(level, sign * frac * BAND * V), 1 - level: other}
    errs = func.gate_stuck_at("c", "A->X", V, BAND, level, runs)
    assert (errs == []) == (frac < 1), errs


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("frac", [IN, OUT])
def test_gate_stuck_at_the_other_level_gets_there(level, frac):
    """'stuck at L': started at the other level, the output comes within the band of L: its closest point
    0.99 x the band from L passes, 1.01 x fails (it stayed away: the claim is not the DC test's)."""
    closest = (1 - frac * BAND) * V if level else frac * BAND * V
    other = [(x, (1 - level) * V) for x in XS]
    other[12] = (XS[12], closest)
    runs = {level: rows(level, 0.0), 1 - level: other}
    errs = func.gate_stuck_at("c", "A->X", V, BAND, level, runs)
    assert (errs == []) == (frac < 1), errs


def test_gate_stuck_at_when_both_hold():
    runs = {1: rows(1, 0.0), 0: rows(0, 0.0)}
    assert func.gate_stuck_at("c", "A->X", V, BAND, 1, runs)


SPAN = (0.00743, 0.0518)      # the swing reason's span at 60 mV: short of 10 % (6 mV) at 0 V only
DIGIT = (1e-5, 1e-4)


def swing_rows(lo, hi):
    return [(0.0, lo), (0.03, 0.03), (0.06, hi)]


@pytest.mark.parametrize("frac,ok", [(1 + 1e-3, True), (1 - 1e-3, False)])
def test_gate_short_low_rail(frac, ok):
    """Short of 10 % of VDD at 0 V: the lowest output just above 6 mV stands, just below it contradicts.
    The span's digit is set wide here, so only the band decides."""
    lo = frac * 0.10 * 0.06
    errs = func.gate_short("c", "A->X", 0.06, 0.10, SPAN, (0.01, 0.01), swing_rows(lo, 0.0518))
    assert (errs == []) == ok, errs


@pytest.mark.parametrize("frac,ok", [(1 + 1e-3, True), (1 - 1e-3, False)])
def test_gate_short_high_rail(frac, ok):
    """Short at VDD (a span below 54 mV): the highest output just below 54 mV stands, just above fails."""
    hi = 0.06 - frac * 0.10 * 0.06
    errs = func.gate_short("c", "A->X", 0.06, 0.10, (0.001, 0.0518), (0.01, 0.01), swing_rows(0.001, hi))
    assert (errs == []) == ok, errs


@pytest.mark.parametrize("end", [0, 1])
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("frac", [IN, OUT])
def test_gate_short_span(end, sign, frac):
    """The sweeps' span is the stated one within one unit of the last printed digit (1e-5 V at 7.43 mV,
    1e-4 V at 51.8 mV): 0.99 unit away passes, 1.01 units fails, each end, either side."""
    got = list(SPAN)
    got[end] += sign * frac * DIGIT[end]
    errs = func.gate_short("c", "A->X", 0.06, 0.10, SPAN, DIGIT, swing_rows(*got))
    assert (errs == []) == (frac < 1), errs


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("frac,ok", [(1 + 1e-3, True), (1 - 1e-3, False)])
def test_gate_rails_band(level, frac, ok):
    """At the input rails the worst level of a stated side stays short of its band (20 % of 60 mV: 12 mV
    from its rail): just past the band's edge stands, just inside it contradicts. The stated w is the
    measured one, so only the band decides."""
    w = frac * 0.2 * 0.06 if level == 0 else 0.06 - frac * 0.2 * 0.06
    rails = [{"level": level, "w": w, "digit": 1e-4, "band": 0.2}]
    pts = [(level, w), (level, level * 0.06), (1 - level, (1 - level) * 0.06)]
    errs = func.gate_rails("c", "A->Y (B)", 0.06, rails, pts)
    assert (errs == []) == ok, errs


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("frac", [IN, OUT])
def test_gate_rails_stated_level(level, sign, frac):
    """The worst level at the rails is the stated w to within one unit of its last digit (1e-4 V)."""
    w = 0.0193 if level == 0 else 0.0373
    rails = [{"level": level, "w": w, "digit": 1e-4, "band": 0.2}]
    errs = func.gate_rails("c", "A->Y (B)", 0.06, rails, [(level, w + sign * frac * 1e-4)])
    assert (errs == []) == (frac < 1), errs


def test_gate_rails_without_a_point():
    assert func.gate_rails("c", "A->Y (B)", 0.06, [{"level": 1, "w": 0.04, "digit": 1e-4, "band": 0.2}], [(0, 0.02)])


@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("frac", [IN, OUT])
def test_gate_follows(level, sign, frac):
    """'follows the function at 17%..81%': at the input rails a low level within 17 % of VDD of 0 V, a high
    level within 19 % of VDD of VDD, either side: 0.99 x that passes, 1.01 x fails."""
    lim = 0.17 if level == 0 else 0.19
    pts = [(level, level * 0.06 + sign * frac * lim * 0.06), (1 - level, (1 - level) * 0.06)]
    errs = func.gate_follows("c", "A->Y", 0.06, (0.17, 0.81), pts)
    assert (errs == []) == (frac < 1), errs


def test_gate_follows_needs_both_levels():
    assert func.gate_follows("c", "A->Y", 0.06, (0.17, 0.81), [(0, 0.0)])


def test_last_digit():
    assert func.last_digit("0.00743") == pytest.approx(1e-5)
    assert func.last_digit("0.0518") == pytest.approx(1e-4)
    assert func.last_digit("5.3e-2") == pytest.approx(1e-3)
    assert func.last_digit("0") == 1.0


@pytest.mark.parametrize("start", [0, 1])
def test_gate_sweep(start):
    n = 2 * func.DC_STEPS + 1
    k = func.DC_STEPS
    xs = [V * (abs(i - k) / k if start else 1 - abs(i - k) / k) for i in range(n)]
    good = [(x, 0.0) for x in xs]
    assert func.gate_sweep("c", "A->X", V, start, good) == []
    assert func.gate_sweep("c", "A->X", V, start, good[:-1])          # cut short
    assert func.gate_sweep("c", "A->X", V, start, good + good[-1:])   # ran on
    for frac, ok in ((0.49, True), (0.51, False)):                    # the turn short of the far rail
        bad = list(good)
        bad[k] = (bad[k][0] + (-1 if start == 0 else 1) * frac * V / func.DC_STEPS, 0.0)
        assert (func.gate_sweep("c", "A->X", V, start, bad) == []) == ok, frac


# ---------------------------------------------------------------- the verdict
def test_a_check_that_did_not_run_is_never_a_pass():
    base = {"corners": ["c"], "run": [], "dc_test": {}}
    d = dict(base)
    assert func.verdict_of([], d) == "not run" and d["not_run_reason"]
    assert func.verdict_of([], dict(base, dc_test={"c": {}})) == "not run"
    assert func.verdict_of([], dict(base, run=["c"])) == "pass"
    assert func.verdict_of([], dict(base, dc_test={"c": {"A->X": {}}})) == "pass"
    assert func.verdict_of(["x"], dict(base, run=["c"])) == "fail"
    assert func.verdict_of(["x"], dict(base)) == "fail"


# ---------------------------------------------------------------- through ngspice: planted Liberty files
def _func(tmp_path, cell, corner, lib, *extra):
    report = tmp_path / "report.txt"
    p = subprocess.run([sys.executable, str(CHAR / "func.py"), "--cell", cell, "--netlist",
                        str(PEX / f"{cell}.pex.spice"), "--verilog", str(VIEWV), "--lib", str(lib), "--corners",
                        corner, "--rundir", str(tmp_path / "runs"), "--report", str(report), "--jobs", "2",
                        "--timescale-dir", str(ROOT / "build" / "char" / "timescale"), *extra],
                       capture_output=True, text=True, cwd=CHAR)
    text = report.read_text() if report.exists() else ""
    print(text, p.stderr)
    return p.returncode, text, [l for l in text.splitlines() if l.startswith("FAIL ")]


def _planted(tmp_path, src, cell, reason):
    """A copy of a committed Liberty file whose `cell` carries `reason` (dont_use added where it lacked it)."""
    text = (VIEWLIB / src).read_text()
    a = text.index(f"cell ({cell})")
    b = text.index("\n", a)
    end = text.index("\n  cell (", b) if "\n  cell (" in text[b:] else len(text)
    body = re.sub(r'^\s*(dont_use : true;|swalt_noswitch : "[^"]*";)\n', "", text[b + 1:end], flags=re.M)
    lib = tmp_path / src
    lib.write_text(text[:b + 1] + f'    dont_use : true;\n    swalt_noswitch : "{reason}";\n' + body + text[end:])
    return lib


def test_dc_test_confirms_a_true_stuck_claim(tmp_path):
    """tist_k5 at tt 1.8 V as the committed file says (stuck): both levels hold; the record passes."""
    need_kit()
    rc, text, fails = _func(tmp_path, "swalt_tist_k5", "tt_025C_1v80", VIEWLIB / "swalt_tt_025C_1v80.lib")
    assert rc == 0 and not fails and text.splitlines()[-1] == "PASS", text
    assert "tt_025C_1v80 DC test A->X (stuck): the claim stands" in text


@pytest.mark.parametrize("cell,src,corner,reason,want", [
    # tist_k1 at 1.8 V is stuck at VDD once there, not at both levels: 0 leaves at A = 1.22 V
    ("swalt_tist_k1", "swalt_tt_025C_1v80.lib", "tt_025C_1v80",
     "stuck: window wider than the supply, unbounded in the sweeps at 1.8 V: both levels of X hold for every A from "
     "0 to 1.8 V (A thresholds: up 2.32 V, down none down to -1.8 V)", "'stuck' contradicted"),
    # tist_k5 at 1.8 V holds 0 too: 'stuck at VDD' alone is not what it does
    ("swalt_tist_k5", "swalt_tt_025C_1v80.lib", "tt_025C_1v80",
     "stuck at X = VDD once there: the down threshold lies past the 0 V rail", "never comes within 10% of VDD of VDD"),
    # tist_k1 at 1.8 V is stuck at VDD, not at 0
    ("swalt_tist_k1", "swalt_tt_025C_1v80.lib", "tt_025C_1v80",
     "stuck at X = 0 once there: the up threshold lies past the 1.8 V rail", "'stuck at 0' contradicted"),
    # inv_1 switches at 1.8 V with full swing: a swing claim is contradicted on both counts
    ("swalt_inv_1", "swalt_tt_025C_1v80.lib", "tt_025C_1v80",
     "swing: Y spans 0.2 to 1.6 V in the sweeps, short of 10% of 1.8 V from a rail", "'swing' contradicted"),
    # tist_k5 at 60 mV: its span, but a stated low end one last digit past the sweeps'
    ("swalt_tist_k5", "swalt_tt_025C_0v06.lib", "tt_025C_0v06",
     "swing: X spans 0.00745 to 0.0518 V in the sweeps, short of 10% of 0.06 V from a rail", "the reason states"),
])
def test_dc_test_contradicts_a_false_claim(tmp_path, cell, src, corner, reason, want):
    """A planted reason the netlist does not bear out fails the item, naming the DC test."""
    need_kit()
    rc, text, fails = _func(tmp_path, cell, corner, _planted(tmp_path, src, cell, reason))
    assert rc == 1 and fails and any(want in l for l in fails), text


def test_dc_test_stands_on_the_committed_span(tmp_path):
    """The same planted file with the committed figures (7.43 to 51.8 mV) passes: the control of the
    case above."""
    need_kit()
    reason = "swing: X spans 0.00743 to 0.0518 V in the sweeps, short of 10% of 0.06 V from a rail"
    rc, text, fails = _func(tmp_path, "swalt_tist_k5", "tt_025C_0v06",
                            _planted(tmp_path, "swalt_tt_025C_0v06.lib", "swalt_tist_k5", reason))
    assert rc == 0 and text.splitlines()[-1] == "PASS", text


@pytest.mark.parametrize("w,ok", [("0.0193", True), ("0.0195", False)])
def test_dc_test_at_the_input_rails(tmp_path, w, ok):
    """nand2 at 60 mV in the reduced-swing characteriser's wording (planted; the header states 20 %): its
    low level at the input rails, 19.29 mV by the DC test, stays above 12 mV; stated as 19.3 mV it stands,
    as 19.5 mV (two last digits off) it fails."""
    need_kit()
    reason = ("A->Y (B): " + RAILS_R.replace("level, 0.0193 V", f"level, {w} V") + "; B->Y (A): " +
              RAILS_R.replace("0.0558", "0.0555").replace("(A thresholds", "(B thresholds"))
    lib = _planted(tmp_path, "swalt_tt_025C_0v06.lib", "swalt_nand2_1", reason)
    lib.write_text(with_unit(lib.read_text()))
    rc, text, fails = _func(tmp_path, "swalt_nand2_1", "tt_025C_0v06", lib)
    assert (rc == 0) == ok, text
    if not ok:
        assert fails and all("the low level at the input rails" in l for l in fails), fails


@pytest.mark.parametrize("swing,ok", [("17%..81%", True), ("16%..81%", False), ("17%..82%", False)])
def test_dc_test_of_a_transition_reason(tmp_path, swing, ok):
    """st6 at 60 mV, too slow to time (planted; the header states 20 %): its levels at the input rails,
    9.911 and 48.93 mV (16.52 % and 81.55 % of VDD, the DC test), follow the function within 17 %..81 %; a
    stated 16 % low or 82 % high is contradicted."""
    need_kit()
    lib = _planted(tmp_path, "swalt_tt_025C_0v06.lib", "swalt_st6", SLOW.replace("17%..81%", swing))
    lib.write_text(with_unit(lib.read_text()))
    rc, text, fails = _func(tmp_path, "swalt_st6", "tt_025C_0v06", lib)
    assert (rc == 0) == ok, text
    assert "DC test A->Y (transition)" in text
    if not ok:
        assert fails and all("'follows the function' contradicted" in l for l in fails), fails


def _timed(tmp_path, cell, lo, hi):
    """The committed 60 mV file with `cell` timed there (dont_use and its reason dropped) and a reduced
    swing stated on its output (fractions of VDD, the header saying so), as libwrite.py writes a file with
    reduced-swing timing."""
    text = with_unit((VIEWLIB / "swalt_tt_025C_0v06.lib").read_text())
    a = text.index(f"cell ({cell})")
    b = text.index("\n", a)
    end = text.index("\n  cell (", b) if "\n  cell (" in text[b:] else len(text)
    body = re.sub(r'^\s*(dont_use : true;|swalt_noswitch : "[^"]*";|swalt_swing_(low|high) : [^;]*;)\n', "",
                  text[b + 1:end], flags=re.M)
    text = text[:b + 1] + body + text[end:]
    b = text.index(f"pin ({TABLE[cell].outputs[0]})", a)
    lib = tmp_path / "swalt_tt_025C_0v06.lib"
    lib.write_text(text[:b] + text[b:].replace("{\n", f"{{\n      swalt_swing_low : {lo};\n"
                                                        f"      swalt_swing_high : {hi};\n", 1))
    return lib


@pytest.mark.parametrize("lo,hi,ok", [("0.13", "0.86", True),     # 12.23 and 86.43 % measured: inside
                                      ("0.12", "0.86", False),    # the logic 0 just past
                                      ("0.13", "0.87", False)])   # the logic 1 just past
def test_reduced_swing_judged_at_the_pins_levels(tmp_path, lo, hi, ok):
    """tist_k5 at tt 60 mV timed with a reduced swing on X (planted, whole percent as libwrite.py states
    it): the model check runs there and judges its levels at swalt_swing_low/high (X 7.341 / 51.86 mV,
    12.23 / 86.43 % of VDD, in the check's DC points and transient samples, `python3 func.py` on the
    planted file), not at the full swing's 10 %, which it fails."""
    need_kit()
    rc, text, fails = _func(tmp_path, "swalt_tist_k5", "tt_025C_0v06", _timed(tmp_path, "swalt_tist_k5", lo, hi))
    assert (rc == 0) == ok, text
    assert "states a reduced swing" in text and "the check recorded here" not in text
    if not ok:
        assert fails and all("the stated swing" in l for l in fails), fails


def test_without_a_stated_swing_the_full_swing_holds(tmp_path):
    """The same planted file without swalt_swing_low/high: the levels are judged at 10 % of VDD, and
    tist_k5's 7.341 / 51.86 mV fail there (DC and transient)."""
    need_kit()
    lib = _timed(tmp_path, "swalt_tist_k5", "0.13", "0.86")
    lib.write_text(re.sub(r"\s*swalt_swing_(low|high) : [^;]*;", "", lib.read_text()))
    rc, text, fails = _func(tmp_path, "swalt_tist_k5", "tt_025C_0v06", lib)
    assert rc == 1 and any("logic: DC" in l for l in fails) and any("logic: transient" in l for l in fails), text


def test_func_records_its_dc_test(tmp_path, monkeypatch):
    """Recorded (in this test's own record folder): the DC test is the check at that corner, verdict pass,
    its figures in data['dc_test']; no 'not_run' anywhere."""
    need_kit()
    monkeypatch.setenv("SWALT_RECORD", str(tmp_path / "record"))
    rc, text, fails = _func(tmp_path, "swalt_tist_k1", "tt_025C_1v80", VIEWLIB / "swalt_tt_025C_1v80.lib",
                            "--record", "tt_025C_1v80.swalt_tist_k1")
    assert rc == 0, text
    r = json.loads((tmp_path / "record" / "func" / "tt_025C_1v80.swalt_tist_k1.json").read_text())
    assert r["verdict"] == "pass" and r["counts"]["corners_dc_test"] == 1 and r["counts"]["corners_logic"] == 0
    figs = r["data"]["dc_test"]["tt_025C_1v80"]["A->X"]
    assert figs["kind"] == "stuck at" and figs["from_VDD"]["leaves_at"] is None and figs["from_0"]["leaves_at"]
    assert "not_run_reason" not in r["data"]


# ---------------------------------------------------------------- an oscillator: its static state
OSC_CELLS = ("swalt_ring", "swalt_relosc")


@pytest.mark.parametrize("frac,ok", ((IN, True), (OUT, False)))
@pytest.mark.parametrize("sign", (+1, -1))        # inside the supply / beyond the rail
@pytest.mark.parametrize("level", (0, 1))
@pytest.mark.parametrize("stated", (None, 0.14), ids=("rule band", "stated level"))
def test_gate_static(stated, level, sign, frac, ok):
    """The static output within the rule's 10 % of VDD of its rail, or as far as the stated level (0.14 of VDD:
    swalt_swing_low of a static 0, swalt_swing_high 0.86 of a static 1), either side of the rail."""
    V = 0.06
    dist = stated if stated is not None else 0.10
    y = level * V + (-1 if level else 1) * sign * frac * dist * V
    st = None if stated is None else (stated if level == 0 else 1 - stated)
    errs = func.gate_static("c", V, level, y, 0.10, st)
    assert (errs == []) == ok, (y, errs)
    if not ok:
        assert "static state: the output sits at" in errs[0]


@pytest.mark.parametrize("got,ok", [
    (dict(static="0", toggles=10, after="0"), True), (dict(static="0", toggles=8, after="0"), True),
    (dict(static="0", toggles=7, after="0"), False), (dict(static="1", toggles=10, after="0"), False),
    (dict(static="0", toggles=10, after="x"), False), (dict(static="z", toggles=10, after="0"), False)])
def test_gate_osc_model(got, ok):
    """The model gives the table's static level before and after the enable, and toggles at least
    OSC_TB_TOGGLES times (8) in the 10 half periods with the enable on."""
    assert func.OSC_TB_TOGGLES == 8 and func.OSC_TB_HALVES == 10
    assert (func.gate_osc_model(TABLE["swalt_ring"], dict(got, half_period_ns=1.0)) == []) == ok


def _osc_lib(tmp_path, edit, src="swalt_tt_025C_1v80.lib", cell="swalt_ring"):
    """A copy of a committed Liberty file with the oscillator `cell`'s text edited by `edit`."""
    text = (VIEWLIB / src).read_text()
    a = text.index(f"  cell ({cell}) {{")
    b = text.index("\n  cell (", a + 1) if "\n  cell (" in text[a + 1:] else text.rindex("\n}")
    out = tmp_path / src
    out.write_text(text[:a] + edit(text[a:b]) + text[b:])
    return out


def test_osc_static_read():
    """What the committed files state of each oscillator: the table's static state, and at 60 mV the static
    level each output states (the extracted cells' Y sits past 10 % of VDD from 0 V there)."""
    for cell in OSC_CELLS:
        for c in func.FUNC_CORNERS:
            state, swing = func.osc_static(VIEWLIB / f"swalt_{c}.lib", TABLE[cell])
            assert state == {"EN": 0, "Y": 0}
            assert set(swing) <= {"swalt_swing_low"} and bool(swing) == (c == "tt_025C_0v06"), (c, swing)


@pytest.mark.parametrize("edit,want", [
    (lambda t: t.replace("    dont_use : true;\n", ""), "an oscillator is dont_use"),
    (lambda t: t.replace('"oscillator: ', '"stuck: '), "a reason starting 'oscillator:'"),
    (lambda t: re.sub(r'\n\s*swalt_static : "[^"]*";', "", t), "the static state is not stated"),
    (lambda t: t.replace('swalt_static : "!EN&!Y"', 'swalt_static : "!EN"'), "fixes 2 states"),
    (lambda t: t.replace('swalt_static : "!EN&!Y"', 'swalt_static : "EN&!Y"'), "the table's static state"),
    (lambda t: t.replace('swalt_static : "!EN&!Y"', 'swalt_static : "!EN&Y"'), "the table's static state"),
    (lambda t: t.replace('swalt_static : "!EN&!Y"', 'swalt_static : "!EN&!Q"'), "swalt_static '!EN&!Q'"),
    (lambda t: t.replace("      direction : output;\n", '      direction : output;\n      function : "EN";\n'),
     "has a function"),
    (lambda t: t.replace("      direction : output;\n", '      direction : output;\n      timing () {\n'
                         '        related_pin : "EN";\n      }\n'), "has timing"),
    (lambda t: t.replace("      direction : output;\n", "      direction : output;\n      swalt_swing_high : 0.86;\n"),
     "states swalt_swing_low alone"),
    (lambda t: t.replace("      direction : output;\n", "      direction : output;\n      swalt_swing_low : 0.5;\n"),
     "on its side of one half"),
    (lambda t: t.replace("      direction : output;\n", "      direction : output;\n      swalt_swing_low : 0.1x;\n"),
     "is no number"),
], ids=["no dont_use", "another reason", "no swalt_static", "static of two states", "static enable on",
        "static level 1", "static names no pin", "a function", "an arc", "the other side", "a half", "no number"])
def test_osc_static_garbled(tmp_path, edit, want):
    """Each way the Liberty can misstate an oscillator fails func's reading before any simulation; the
    unedited copy (an edit that changes nothing) reads."""
    lib = _osc_lib(tmp_path, edit)
    assert lib.read_text() != (VIEWLIB / "swalt_tt_025C_1v80.lib").read_text(), "the damage did not apply"
    with pytest.raises(common.CharError, match=re.escape(want)):
        func.osc_static(lib, TABLE["swalt_ring"])
    assert func.osc_static(_osc_lib(tmp_path, lambda t: t), TABLE["swalt_ring"])[0] == {"EN": 0, "Y": 0}


def test_osc_static_swing_needs_the_headers_unit(tmp_path):
    """A stated static level in a file whose header does not say the attributes are fractions of VDD fails."""
    lib = _osc_lib(tmp_path, lambda t: t, src="swalt_tt_025C_0v06.lib")
    assert func.osc_static(lib, TABLE["swalt_ring"])[1]
    text = lib.read_text()
    lib.write_text(text.replace("(fractions of VDD", "(parts"))
    with pytest.raises(common.CharError, match="does not state swalt_swing_low/high's unit"):
        func.osc_static(lib, TABLE["swalt_ring"])


def test_oscillator_static_state_on_the_netlist(tmp_path):
    """Through ngspice, the two oscillators at tt 1.8 V and 60 mV as the committed files state them: the DC
    test of the static state stands (and the model check), the record's verdict pass with the test in
    data['dc_test']. One cell failing leaves the other passing: the ring's Y stated at 60 mV below the
    level it sits at (its distance from 0 V rounded down, not up) fails the ring alone."""
    need_kit()
    for cell in OSC_CELLS:
        for c in ("tt_025C_1v80", "tt_025C_0v06"):
            rc, text, fails = _func(tmp_path / cell / c, cell, c, VIEWLIB / f"swalt_{c}.lib")
            assert rc == 0 and text.splitlines()[-1] == "PASS" and f"{c} DC test static" in text, text
            assert "the claim stands" in text
    (_, swing) = func.osc_static(VIEWLIB / "swalt_tt_025C_0v06.lib", TABLE["swalt_ring"])
    low = swing["swalt_swing_low"]
    bad = _osc_lib(tmp_path, lambda t: t.replace(f"swalt_swing_low : {low:g};", f"swalt_swing_low : {low - 0.01:g};"),
                   src="swalt_tt_025C_0v06.lib")
    rc, text, fails = _func(tmp_path / "bad_ring", "swalt_ring", "tt_025C_0v06", bad)
    assert rc == 1 and fails and all("static state: the output sits at" in l for l in fails), text
    rc, text, fails = _func(tmp_path / "bad_relosc", "swalt_relosc", "tt_025C_0v06", bad)
    assert rc == 0 and text.splitlines()[-1] == "PASS", text


@pytest.mark.parametrize("cell", OSC_CELLS)
def test_oscillator_without_its_stated_level_fails_at_60_mV(tmp_path, cell):
    """At 60 mV each oscillator's Y sits past 10 % of VDD from 0 V with EN = 0: a copy of the file without the
    stated level claims the full swing, and the DC test contradicts it."""
    need_kit()
    lib = _osc_lib(tmp_path, lambda t: re.sub(r"\n\s*swalt_swing_low : [^;]*;", "", t), src="swalt_tt_025C_0v06.lib",
                   cell=cell)
    assert func.osc_static(lib, TABLE[cell])[1] == {}
    rc, text, fails = _func(tmp_path, cell, "tt_025C_0v06", lib)
    assert rc == 1 and any("not within 10% of VDD of 0" in l for l in fails), text


def test_oscillator_func_records_its_dc_test(tmp_path, monkeypatch):
    """Recorded (in this test's own record folder): the static DC test is the check at that corner, verdict
    pass; an oscillator item is never 'not run' where its test ran."""
    need_kit()
    monkeypatch.setenv("SWALT_RECORD", str(tmp_path / "record"))
    rc, text, fails = _func(tmp_path, "swalt_relosc", "tt_025C_1v80", VIEWLIB / "swalt_tt_025C_1v80.lib",
                            "--record", "tt_025C_1v80.swalt_relosc")
    assert rc == 0, text
    r = json.loads((tmp_path / "record" / "func" / "tt_025C_1v80.swalt_relosc.json").read_text())
    assert r["verdict"] == "pass" and r["counts"]["corners_dc_test"] == 1 and r["counts"]["corners_logic"] == 0
    figs = r["data"]["dc_test"]["tt_025C_1v80"]["static"]
    assert figs["kind"] == "static" and figs["state"] == "!EN" and abs(figs["y"]) <= 0.10 * 1.8
    assert r["data"]["model"]["static"] == "0" and r["data"]["model"]["toggles"] >= 8
    assert "not_run_reason" not in r["data"]


@pytest.mark.parametrize("damage", ["no toggling", "no module"])
def test_osc_model_broken(tmp_path, damage):
    """A model that holds Y still with EN on fails the model gate; one without the module cannot run: an
    error, never a pass."""
    text = VIEWV.read_text()
    a = text.index("module swalt_ring ")
    b = text.index("endmodule", a) + len("endmodule")
    if damage == "no toggling":
        bad = text[:a] + text[a:b].replace("forever #(HALF_PERIOD_NS) osc = ~osc;", "forever #(HALF_PERIOD_NS) osc = osc;")
    else:
        bad = text[:a] + text[b:]
    assert bad != text
    v = tmp_path / "m.v"
    v.write_text(bad)
    if damage == "no toggling":
        got = func.osc_model(v, TABLE["swalt_ring"], tmp_path / "run")
        assert got["toggles"] == 0 and func.gate_osc_model(TABLE["swalt_ring"], got)
    else:
        with pytest.raises(common.CharError, match="iverilog on the model of swalt_ring"):
            func.osc_model(v, TABLE["swalt_ring"], tmp_path / "run")

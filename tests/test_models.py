"""The model entries of characterisation/models.py: the kit's sections without their legacy discrete
models. A deck gives the same numbers, to every printed digit, with the kit's section and with the
entry (op, DC, transient on the extracted inverter; tt_mm mismatch samples with fixed seeds on a
Schmitt cell); a device the entry lacks stops ngspice; the entry writer refuses what it cannot prove.
Each run works in its own tmp_path."""
import pathlib
import subprocess
import sys

import pytest

from conftest import KIT, ROOT, need_kit, rec

CHAR = ROOT / "characterisation"
sys.path.insert(0, str(CHAR))
import common  # noqa: E402
import hysteresis as hb  # noqa: E402
import models  # noqa: E402

KITLIB = KIT / "libs.tech" / "combined" / "sky130.lib.spice"
PEX = ROOT / "build" / "signoff" / "swalt_inv_1.pex.spice"


# ---------------------------------------------------------------- the entries make wrote
def test_entries_are_the_sections_without_legacy_models():
    r = rec("models", "sky130")
    assert r.passed and r.data["errors"] == [], r.data
    assert set(r.data["sections"]) == set(models.SECTIONS)
    for s in models.SECTIONS:
        p = models.entry(s)
        assert str(p.relative_to(ROOT)) in r.outputs
        assert p.read_text() == models.text(s)
        params, kept, dropped = models.section(s)
        lines = [ln for ln in p.read_text().splitlines() if not ln.startswith("*")]
        assert lines == params + [f'.include "{k}"' for k in kept]
        assert kept and all(k.parent.name == "continuous" for k in kept)
        assert dropped and all(str(d.relative_to(KITLIB.parent)).startswith(("corners/", "rescap/")) for d in dropped)
        assert models.overlap(kept, dropped) == []


# ---------------------------------------------------------------- the writer's refusals (no kit)
def fake_kit(tmp_path, legacy="", kept="", include="corners/tt.spice"):
    """A kit-shaped library: section tt with one continuous file and one legacy include."""
    lib = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    (lib.parent / "continuous").mkdir(parents=True)
    (lib.parent / "corners").mkdir()
    (lib.parent / "continuous" / "m.spice").write_text(".param a=1\n.subckt dev d g s b\n.ends\n" + kept)
    (lib.parent / include).parent.mkdir(parents=True, exist_ok=True)
    (lib.parent / include).write_text(".param z=2\n" + legacy)
    lib.write_text(f"* kit\n.lib tt\n.param MC_MM_SWITCH=0\n.include continuous/m.spice\n.include {include}\n"
                   ".endl tt\n")
    return lib


def test_entry_of_a_clean_section(tmp_path):
    lib = fake_kit(tmp_path)
    t = models.text("tt", lib)
    body = [ln for ln in t.splitlines() if not ln.startswith("*")]
    assert body == [".param MC_MM_SWITCH=0", f'.include "{lib.parent / "continuous" / "m.spice"}"'], body
    assert "corners/tt.spice" in t      # named in the header as dropped


@pytest.mark.parametrize("legacy,kept,why", [
    (".param a=3\n", "", "param a"),                                     # a dropped file redefines a parameter
    (".param\n+ b=1 A = 2\n", "", "param a"),                            # ... on a continuation line
    (".subckt DEV d g s b\n.ends\n", "", "subckt dev"),                   # ... a device
    (".model nch nmos\n", ".model nch nmos\n", "model nch"),             # ... a model
    (".option scale=1.0u\n", "", "option"),                               # ... an option the kept ones do not set
    ('.include "more.spice"\n', "", "param a"),                          # ... through its own include
])
def test_overlap_is_refused(tmp_path, legacy, kept, why):
    lib = fake_kit(tmp_path, legacy=legacy, kept=kept)
    (lib.parent / "corners" / "more.spice").write_text(".param a=4\n")
    with pytest.raises(models.ModelError, match=why):
        models.text("tt", lib)


def test_option_both_sides_set_is_no_overlap(tmp_path):
    lib = fake_kit(tmp_path, legacy=".option scale=1.0u\n", kept=".option scale=1.0u\n")
    assert ".include" in models.text("tt", lib)


def test_unknown_include_or_statement_is_refused(tmp_path):
    lib = fake_kit(tmp_path, include="parameters/montecarlo.spice")     # the mc section's kind
    with pytest.raises(models.ModelError, match="neither continuous/ nor a legacy"):
        models.text("tt", lib)
    lib = fake_kit(tmp_path / "b")
    lib.write_text(lib.read_text().replace(".endl tt", ".option scale=1\n.endl tt"))
    with pytest.raises(models.ModelError, match="does not know"):
        models.text("tt", lib)
    with pytest.raises(models.ModelError, match="no section ff"):
        models.text("ff", lib)


def test_entry_missing_or_from_another_kit_is_refused(tmp_path, monkeypatch):
    lib = fake_kit(tmp_path / "kit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.setenv("SWALT_MODELS", str(tmp_path / "models"))
    with pytest.raises(models.ModelError, match="no model entry"):
        models.entry("tt")
    models.main(["--out", str(tmp_path / "models"), "tt"])
    assert models.entry("tt") == tmp_path / "models" / "sky130_tt.spice"
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "other"))
    fake_kit(tmp_path / "other")
    with pytest.raises(models.ModelError, match="made from"):
        models.entry("tt")
    assert lib.exists()


# ---------------------------------------------------------------- same numbers either way (kit)
def run(tmp, name, deck, spiceinit):
    d = tmp / name
    d.mkdir()
    (d / ".spiceinit").write_text(spiceinit)
    (d / "deck.sp").write_text(deck)
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, capture_output=True, text=True)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and "rror" not in out, out[-2000:]
    printed = [ln for ln in out.splitlines() if ln.startswith(("v(", "i("))]
    files = {f.name: f.read_text() for f in sorted(d.glob("*.txt"))}
    return printed, files


def both_ways(tmp, section, body, spiceinit):
    """(kit section, entry) runs of one deck body: their printed lines and written files."""
    kit = run(tmp, "kit", f'* kit section\n.lib "{KITLIB}" {section}\n{body}', spiceinit)
    ent = run(tmp, "entry", f"* entry\n{models.line(section)}\n{body}", spiceinit)
    return kit, ent


PREC = "set wr_singlescale\nset wr_vecnames\nset wr_precision=15\nset numdgt=15\n"


def test_same_numbers_op_dc_tran_on_the_extracted_inverter(tmp_path):
    """The Liberty decks' set-up (common.py: options, .spiceinit with ngbehavior=hsa) on the extracted
    swalt_inv_1: operating point, DC sweep, transient, every printed digit equal."""
    need_kit()
    assert PEX.exists(), "run `make -C signoff pex` first"
    pins = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    ports = common.subckt_ports(PEX, "swalt_inv_1", pins)
    x = lambda k, a: common.instance(k, ports, {"A": a, "VGND": "0", "VNB": "0", "VPB": "vp", "VPWR": "vp",
                                                "Y": f"y{k}"}, "swalt_inv_1")
    body = (f'.include "{PEX}"\n.temp 25\n.option {common.OPTIONS_TRAN}\nVp vp 0 1.8\nVd ad 0 0.9\n'
            f"Vt at 0 pwl(0 0 0.1n 0 0.15n 1.8 1n 1.8 1.05n 0)\n{x('d', 'ad')}\n{x('t', 'at')}\nCl yt 0 5f\n"
            f".control\n{PREC}op\nprint v(yd) v(yt) i(vp) i(vd)\n"
            "dc vd 0 1.8 0.01\nwrdata dc.txt v(yd) i(vp)\n"
            "tran 1p 2n 0 2p\nwrdata tran.txt v(yt) v(at) i(vp)\n.endc\n.end\n")
    (kp, kf), (ep, ef) = both_ways(tmp_path, "tt", body, common.SPICEINIT)
    assert len(kp) == 4 and sorted(kf) == ["dc.txt", "tran.txt"] and len(kf["tran.txt"].splitlines()) > 500
    assert kp == ep
    assert kf == ef


def test_same_numbers_tt_mm_samples_on_a_schmitt_cell(tmp_path):
    """The hysteresis and mismatch benches' set-up (hysteresis.py: options, .spiceinit without hs) on
    the K5 schematic: tt_mm samples (setseed k, reset), operating point and DC sweep each; the draws
    differ between samples and are equal either way."""
    need_kit()
    net = tmp_path / "k5.spice"
    subprocess.run([sys.executable, str(CHAR / "bench.py"), str(net), str(ROOT / "cells" / "tist_k5.cdl")],
                   check=True)
    node = {"A": "a", "X": "y1", "VPWR": "p", "VPB": "p", "VGND": "0", "VNB": "0"}
    ports = hb.subckt_ports([net], "swalt_tist_k5")
    body = (f'.include "{net}"\n.temp 27\n.option {hb.OPTIONS}\nVp p 0 0.06\nVa a 0 0\n'
            f"X1 {' '.join(node[q] for q in ports)} swalt_tist_k5\n.control\n{PREC}")
    for k in (1, 2, 3):
        body += f"setseed {k}\nreset\nop\nprint v(y1) i(vp)\ndc va 0 0.06 0.0005\nwrdata s{k}.txt v(y1)\n"
    body += ".endc\n.end\n"
    (kp, kf), (ep, ef) = both_ways(tmp_path, "tt_mm", body, hb.SPICEINIT)
    assert len(kp) == 6 and len({ln for ln in kp if ln.startswith("i(vp)")}) == 3, kp   # three different draws
    assert len(set(kf.values())) == 3
    assert kp == ep
    assert kf == ef


def test_device_the_entry_lacks_stops_ngspice(tmp_path):
    """special_nfet_01v8 (a legacy model: Magic extracts it below W = 0.42) is not in the entry: the
    deck fails with ngspice's error; the same deck with nfet_01v8 runs."""
    need_kit()
    for dev, fails in (("special_nfet_01v8", True), ("nfet_01v8", False)):
        net = tmp_path / f"{dev}.spice"
        net.write_text(f".subckt swalt_inv_1 A VGND VNB VPB VPWR Y\nXN Y A VGND VNB sky130_fd_pr__{dev} w=0.42 "
                       "l=0.15\nXP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n.ends\n")
        deck = (common.header("tt_025C_1v80", net, "missing device") +
                "Vp vp 0 1.8\nVa a 0 0\nX1 a 0 0 vp vp y swalt_inv_1\n.control\nop\nprint v(y)\n.endc\n.end\n")
        if fails:
            with pytest.raises(common.CharError) as e:
                common.run_deck(tmp_path / dev, deck, ["v(y)"])
            log = (tmp_path / dev / "ngspice.out").read_text()
            assert "sky130_fd_pr__special_nfet_01v8" in log and "rror" in log, log[-2000:]
            print(e.value)
        else:
            common.run_deck(tmp_path / dev, deck, [])
            assert "v(y) = 1.8" in (tmp_path / dev / "ngspice.out").read_text()

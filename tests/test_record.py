"""Records of the make steps (record/record.py): a record is read only while every file it lists is
unchanged; a changed, vanished or never-written one fails, naming the cause. The last tests run real
library tests on a copy of the real records with one input changed: they must fail as stale."""
import json
import os
import shutil
import sys

import pytest

from conftest import ROOT, inner_pytest

sys.path.insert(0, str(ROOT / "record"))
import record  # noqa: E402


@pytest.fixture
def recdir(tmp_path, monkeypatch):
    d = tmp_path / "record"
    monkeypatch.setenv("SWALT_RECORD", str(d))
    return d


def test_fresh_record_reads_back(tmp_path, recdir):
    a, b = tmp_path / "in.txt", tmp_path / "out.txt"
    a.write_text("in")
    b.write_text("out")
    record.write("step", "item", "pass", {"n": 3}, [a], [b], data={"x": [1, 2]})
    r = record.load("step", "item")
    assert r.passed and r.counts == {"n": 3} and r.data == {"x": [1, 2]}
    assert r.inputs == {str(a): record.digest(a)} and r.outputs == {str(b): record.digest(b)}


@pytest.mark.parametrize("which", ["input", "output"])
def test_changed_file_makes_it_stale(tmp_path, recdir, which):
    a, b = tmp_path / "in.txt", tmp_path / "out.txt"
    a.write_text("in")
    b.write_text("out")
    record.write("step", "item", "pass", {}, [a], [b])
    f = a if which == "input" else b
    f.write_text(f.read_text() + " ")  # one byte more; the size changes, so no digest is reused
    with pytest.raises(record.Stale, match=f"{f.name}"):
        record.load("step", "item")


def test_same_size_change_is_stale(tmp_path, recdir):
    # same length, same mtime second: only the bytes tell
    a = tmp_path / "in.txt"
    a.write_text("abc")
    record.write("step", "item", "pass", {}, [a])
    st = a.stat()
    a.write_text("abd")
    os.utime(a, ns=(st.st_atime_ns, st.st_mtime_ns))
    record._cache.clear()  # a new test process would hash afresh
    with pytest.raises(record.Stale):
        record.load("step", "item")


def test_vanished_input_is_stale(tmp_path, recdir):
    a = tmp_path / "in.txt"
    a.write_text("in")
    record.write("step", "item", "pass", {}, [a])
    a.unlink()
    with pytest.raises(record.Stale, match="gone"):
        record.load("step", "item")


def test_missing_record_names_the_step(recdir):
    with pytest.raises(record.Missing, match="has not run step drc for row_x"):
        record.load("drc", "row_x")


def test_record_without_inputs_or_with_bad_verdict_is_refused(tmp_path, recdir):
    a = tmp_path / "in.txt"
    a.write_text("in")
    with pytest.raises(record.RecordError, match="verdict"):
        record.write("step", "item", "ok", {}, [a])
    with pytest.raises(record.RecordError, match="no such file"):
        record.write("step", "item", "pass", {}, [tmp_path / "nothing"])
    p = record.write("step", "item", "pass", {}, [a])
    r = json.loads(p.read_text())
    r["inputs"] = {}
    p.write_text(json.dumps(r))
    with pytest.raises(record.RecordError, match="no input"):
        record.load("step", "item")


def test_paths_inside_the_project_are_relative(tmp_path):
    assert record.key(ROOT / "rules" / "sky130_swalt.rules") == "rules/sky130_swalt.rules"
    assert record.key(tmp_path / "x") == str(tmp_path / "x")


def test_records_of_this_build_are_fresh():
    """Every record `make` wrote is fresh now, and the steps the tests read all wrote some."""
    steps = sorted(p.name for p in record.folder().glob("*") if p.is_dir())
    assert steps, "no records: run `make` first"
    bad = []
    for s in steps:
        for n in record.items(s):
            try:
                record.load(s, n)
            except record.RecordError as e:
                bad.append(str(e))
    assert not bad, "\n".join(bad[:10])


# A library test run on a copy of the real records in which one input's recorded hash differs, as if the
# input changed after the step ran: the test must fail, naming the stale record.
# One case a stage: generation, sign-off, characterisation (and its time scales), the independent bench, the
# science, the block, the datasheets, the kit comparison.
STALE_CASES = {
    "cells": ("tests/test_generator.py::test_cell_generates_with_report[inv_1]", "cells", "swalt_inv_1"),
    "kdrc": ("tests/test_signoff.py::test_klayout_drc_zero", "kdrc", "array"),
    "lib": ("tests/test_characterisation.py::test_committed_liberty_matches_fresh[tt_025C_1v80]", "lib",
            "tt_025C_1v80"),
    "libcheck": ("tests/test_libcheck.py::test_unchanged_committed_file_passes[swalt_ss_100C_1v60]", "libcheck",
                 "swalt_ss_100C_1v60"),
    "hysteresis": ("tests/test_hysteresis.py::test_onset_order_on_schematics", "hysteresis", "schematic"),
    "block-sta": ("tests/test_spec.py::test_block_matches_spec", "block-sta", "tt_025C_1v80"),
    "block-lvs": ("tests/test_block.py::test_lvs", "block-lvs", "inv_chain"),
    "datasheet": ("tests/test_datasheet.py::test_committed_datasheet_equals_the_fresh_one[swalt_inv_1]", "datasheet",
                  "swalt_inv_1"),
    "timescale": ("tests/test_char.py::test_time_scales_of_the_corners", "timescale", "tt_025C_0v20"),
    "kitcmp": ("tests/test_kitcmp.py::test_committed_report_is_the_one_the_step_wrote", "kitcmp", "report"),
    "osc": ("tests/test_oscillators.py::test_item_passes[swalt_relosc_tt]", "osc", "swalt_relosc_tt"),
}


@pytest.mark.parametrize("case", sorted(STALE_CASES))
def test_library_test_fails_on_a_stale_record(tmp_path, case):
    target, step, item = STALE_CASES[case]
    src = record.folder()
    assert (src / step / f"{item}.json").exists(), f"no record {step}/{item}: run `make` first"
    d = tmp_path / "record"
    shutil.copytree(src, d)
    p = d / step / f"{item}.json"
    r = json.loads(p.read_text())
    k = sorted(r["inputs"])[0]
    r["inputs"][k] = "0" * 64
    p.write_text(json.dumps(r))
    ok = inner_pytest(target, {"SWALT_RECORD": str(src)})
    assert ok.returncode == 0, ok.stdout[-3000:]          # the same test on the real records passes
    bad = inner_pytest(target, {"SWALT_RECORD": str(d)})
    assert bad.returncode != 0 and f"{step}/{item} is stale" in bad.stdout, bad.stdout[-3000:]

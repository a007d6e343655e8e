"""A check that did not run is never a pass: record/record.py keeps a third verdict, 'not run', and a test
that reads such a record through conftest.rec() fails, unless UNMET.md names it (`not run: STEP/ITEM` in a
row), which makes it an expected failure carrying the record's reason."""
import sys

import pytest
from _pytest.outcomes import Failed, XFailed

from conftest import ROOT, judge_not_run, unmet_not_run

sys.path.insert(0, str(ROOT / "record"))
import record  # noqa: E402

HEAD = "| figure | target | measured | issue |\n|---|---|---|---|\n"


def row(text):
    return HEAD + f"| {text} | runs | does not | #24 |\n"


@pytest.fixture
def recdir(tmp_path, monkeypatch):
    d = tmp_path / "record"
    monkeypatch.setenv("SWALT_RECORD", str(d))
    return d


def not_run(tmp_path, step="func", item="tt_025C_0v06.swalt_tist_k5"):
    a = tmp_path / "in.txt"
    a.write_text("in")
    record.write(step, item, "not run", {"failures": 0}, [a], data={"not_run_reason": "no Liberty file"})
    return record.load(step, item)


def test_not_run_is_a_verdict_of_its_own(tmp_path, recdir):
    r = not_run(tmp_path)
    assert r.verdict == "not run" and not r.passed
    with pytest.raises(record.RecordError):
        record.write("func", "x", "skipped", {}, [tmp_path / "in.txt"])


def test_not_run_and_not_named_fails(tmp_path, recdir):
    r = not_run(tmp_path)
    with pytest.raises(Failed, match="did not run, and UNMET.md does not name it.*no Liberty file"):
        judge_not_run(r, row("something else"))
    with pytest.raises(Failed):
        judge_not_run(r, "")


def test_not_run_and_named_is_an_expected_failure(tmp_path, recdir):
    r = not_run(tmp_path)
    with pytest.raises(XFailed, match="func/tt_025C_0v06.swalt_tist_k5 did not run.*no Liberty file"):
        judge_not_run(r, row("Functional check: not run: func/tt_025C_0v06.swalt_tist_k5"))


@pytest.mark.parametrize("named", ["func/tt_025C_0v06.swalt_tist_k1",      # another item of the step
                                   "func/tt_025C_0v06.swalt_tist_k",       # a prefix of the item
                                   "lvs/tt_025C_0v06.swalt_tist_k5"])      # the same item of another step
def test_a_row_naming_another_record_does_not_cover_it(tmp_path, recdir, named):
    r = not_run(tmp_path)
    with pytest.raises(Failed):
        judge_not_run(r, row(f"not run: {named}"))


def test_only_table_rows_name_a_record():
    assert unmet_not_run("not run: func/a.b\n") == set()
    assert unmet_not_run(row("not run: func/a.b; not run: func/c.d")) == {"func/a.b", "func/c.d"}


@pytest.mark.parametrize("verdict", ["pass", "fail"])
def test_records_that_ran_are_left_to_their_test(tmp_path, recdir, verdict):
    a = tmp_path / "in.txt"
    a.write_text("in")
    record.write("func", "x", verdict, {}, [a])
    judge_not_run(record.load("func", "x"), "")   # returns: the reading test judges the verdict itself

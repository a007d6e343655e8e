"""The record of a characterisation step (record/record.py), with the inputs no script has to list by hand.

Every step adds, to the files it names: its own Python code (each module of the project it loaded:
characterisation/, libbench/, science/, rules/), the deck templates when it loaded common.py, the rule table
when it loaded rules.py, and the model entries it handed to ngspice with the kit files they include
(models.used_files()). A change to any of them makes the record stale.
"""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "record"))
import record  # noqa: E402

import models  # noqa: E402

OWN = (ROOT / "characterisation", ROOT / "science", ROOT / "rules")


def sources():
    out = set(record.loaded_code(OWN))
    if "common" in sys.modules:
        out |= set((ROOT / "characterisation" / "templates").glob("*.sp"))
    if "rules" in sys.modules:
        out.add(ROOT / "rules" / "sky130_swalt.rules")
    return sorted(out)


def write(step, item, verdict, counts, inputs, outputs=(), data=None, started=None):
    ins = []
    for f in [pathlib.Path(x) for x in inputs] + sources() + models.used_files():
        if f.resolve() not in [i.resolve() for i in ins]:
            ins.append(f)
    return record.write(step, item, verdict, counts, ins, outputs, data, started)

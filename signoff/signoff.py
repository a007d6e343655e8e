#!/usr/bin/env python3
"""SWALT sign-off dispatcher: one step a file, each runnable alone.

    python3 signoff/signoff.py STEP [--cells build/cells] [--out build/signoff]
    STEP: arrange | drc | kdrc | lvs | contacts | pex | nocopy | all

    arrange  arrange.py      rows tap|cell|tap and the abutment array (every pair, N/FN, both row kinds)
    drc      magic_drc.py    Magic drc(full), zero errors per arrangement; GDS
    kdrc     klayout_drc.py  KLayout kit deck + extra.drc, zero items per arrangement
    lvs      lvs.py          netgen (netgen_setup.tcl) per cell and per row
    contacts contacts.py     licon cuts per (net, kind) by KLayout connectivity on Magic's GDS = <cell>.report
    pex      pex.py          R+C and C-only extraction
    nocopy   nocopy_check.py no-copy check against every kit standard cell (nocopy.py in klayout)

Every step prints the measured count of each check and exits non-zero on any miss (a missing input
or a tool that produced nothing is a miss too, never a pass). tests/test_signoff.py calls the same
functions on damaged copies of the cells, so a check that cannot fail shows up there.
"""
import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from arrange import step_arrange  # noqa: E402
from contacts import step_contacts  # noqa: E402
from klayout_drc import step_kdrc  # noqa: E402
from lvs import step_lvs  # noqa: E402
from magic_drc import step_drc  # noqa: E402
from nocopy_check import step_nocopy  # noqa: E402
from pex import step_pex  # noqa: E402
from tools import ROOT, SignoffError  # noqa: E402

STEPS = {"arrange": lambda c, o: bool(step_arrange(c, o)), "drc": step_drc, "kdrc": step_kdrc,
         "lvs": step_lvs, "contacts": step_contacts, "pex": step_pex, "nocopy": step_nocopy}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("step", choices=list(STEPS) + ["all"])
    ap.add_argument("--cells", default=str(ROOT / "build/cells"))
    ap.add_argument("--out", default=str(ROOT / "build/signoff"))
    a = ap.parse_args()
    Path(a.out).mkdir(parents=True, exist_ok=True)
    steps = list(STEPS) if a.step == "all" else [a.step]
    ok = True
    for s in steps:
        t0 = time.time()
        try:
            r = STEPS[s](a.cells, a.out)
        except SignoffError as e:
            print(f"{s}: MISS: {e}")
            r = False
        print(f"== {s}: {'PASS' if r else 'FAIL'} ({time.time() - t0:.1f} s)")
        ok &= r
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()

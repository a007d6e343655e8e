"""KLayout DRC of the arrangements' GDS: the kit deck sky130A_mr.drc (feol beol offgrid), then our
supplement extra.drc for the DRM rules the kit deck lacks (difftap.8, licon.5a).

    python3 signoff/signoff.py kdrc TOP     (make -C signoff kdrc: every arrangement, $(JOBS) at a time)

Zero items are required in every arrangement. The decks exit 0 with violations, so the count is the
number of <item> entries in the report; a missing report is a miss. Both decks run single-threaded
(thr=1, threads(1)): make runs several arrangements side by side instead.
"""
import xml.etree.ElementTree as ET
from pathlib import Path

from tools import HERE, KLAYOUT_DECK, Rules, SignoffError, run

EXTRA_DECK = HERE / "extra.drc"
ONE_RUN = HERE / "kdrc.drc"  # both decks in one KLayout start


def _items(report):
    cats = {}
    for it in ET.parse(report).getroot().findall("./items/item"):
        c = (it.findtext("category") or "?").strip("'")
        cats[c] = cats.get(c, 0) + 1
    return cats


def klayout_drc(gds, top, report, log):
    """Both decks on `gds`, in one KLayout start (kdrc.drc runs the kit deck, then extra.drc); returns
    (item count, {rule: count}). The supplement's report sits next to `report` with `.extra` added."""
    gds, report, log = Path(gds).resolve(), Path(report).resolve(), Path(log).resolve()
    if not gds.exists():
        raise SignoffError(f"{gds} missing (run the drc target first)")
    extra = report.with_suffix(".extra.lyrdb")
    for f in (report, extra):
        if f.exists():
            f.unlink()
    r = Rules()
    args = {"kit_deck": KLAYOUT_DECK, "extra_deck": EXTRA_DECK, "input": gds, "top_cell": top, "report": report,
            "extra_report": extra, "feol": 1, "beol": 1, "offgrid": 1, "thr": 1,
            "difftap8": r["nwell.encl.pdiff"], "licon5a": r["licon.diff.encl"]}
    cmd = ["klayout", "-b", "-r", str(ONE_RUN)] + [a for k, v in args.items() for a in ("-rd", f"{k}={v}")]
    rc, _ = run(cmd, report.parent, log)
    if rc != 0 or not report.exists() or not extra.exists():
        raise SignoffError(f"klayout {top}: rc={rc}, a report missing; see {log}")
    cats = _items(report)
    for k, v in _items(extra).items():
        cats[k] = cats.get(k, 0) + v
    return sum(cats.values()), cats

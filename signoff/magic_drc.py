"""Magic DRC of one top (flattened): a lone cell, a row tap|cell|tap or the abutment array; its GDS.

    python3 signoff/signoff.py drc TOP      (make -C signoff drc: every top, $(JOBS) at a time)

Zero errors are required in every arrangement. A lone logic cell always shows nwell.4/LU.2/LU.3 (it
has no tap): its count is recorded, not judged, and shows that the count is looking; its GDS is what
the contacts and nocopy steps read. Magic is asked for drc(full) and must report that it
is the style in force before counting: drc(fast) skips rules (nwell.4, LU.2, LU.3, ...), and an unknown
style name leaves the previous one in force with only a message, so a zero from the wrong style would
look like a pass.
"""
import re
import shutil
from pathlib import Path

from tools import SignoffError, magic

FULL = "drc(full)"

DRC_TCL = """
addpath {cells}
addpath {arr}
gds compress 0
set res {{}}
foreach top {{{tops}}} {{
    load $top -dereference
    # GDS of every cell and arrangement (hierarchical, subcells included)
    gds write {gds}/$top.gds
    # Flatten so errors inside subcells and at their abutments are all in one cell's DRC plane.
    select top cell
    flatten ${{top}}__flat
    load ${{top}}__flat
    # `drc check` only checks under the box: the box must cover the whole cell
    select top cell
    puts "SWALT_CHECKED $top [box values]"
    drc style {style}
    puts "SWALT_STYLE $top [drc list style]"
    drc check
    drc catchup
    set n 0
    foreach {{why boxes}} [drc listall why] {{
        incr n [llength $boxes]
        # first boxes in um (flattened top coordinates), to locate the error
        set at {{}}
        foreach b [lrange $boxes 0 3] {{
            set um {{}}
            foreach v $b {{ lappend um [format %.3f [expr {{$v * 0.005}}]] }}
            lappend at "([join $um ,])"
        }}
        puts "SWALT_WHY $top [llength $boxes] $why at [join $at {{ }}]"
    }}
    puts "SWALT_DRC $top $n"
}}
"""


def magic_drc(cells_dir, out, tops, style=FULL):
    """Magic DRC of each (flattened) top, in one Magic run; returns {top: (count, [why lines])}, and
    writes <out>/gds/<top>.gds. `style` is what Magic is asked for (only the test asks for another);
    the count is accepted only when Magic reports drc(full) in force, else SignoffError. The job
    folder is named after the first top, so runs of different tops can share `out`."""
    out = Path(out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    job = out / "magic_drc" / tops[0]
    if job.exists():
        shutil.rmtree(job)
    txt = magic(DRC_TCL.format(cells=Path(cells_dir).resolve(), arr=(out / "arr").resolve(), style=style,
                               gds=(out / "gds").resolve(), tops=" ".join(tops)), job, "drc")
    res = {}
    for t in tops:
        m = re.search(rf"^SWALT_STYLE {re.escape(t)} (.*)$", txt, re.M)
        if not m or m.group(1).strip() != FULL:
            raise SignoffError(f"magic drc {t}: style in force is {m.group(1).strip() if m else 'unknown'!r}, "
                               f"not {FULL}; see {job / 'drc.log'}")
        m = re.search(rf"^SWALT_DRC {re.escape(t)} (\d+)$", txt, re.M)
        if not m:
            raise SignoffError(f"magic drc: no count for {t}")
        whys = re.findall(rf"^SWALT_WHY {re.escape(t)} (\d+ .*)$", txt, re.M)
        res[t] = (int(m.group(1)), whys)
    return res

# Deliberate test bug (the oscillators' fault a): the capacitor of swalt_relosc removed from a COPY of its extracted
# netlist. tests/test_oscillators.py applies it to a copy of build/signoff/swalt_relosc.pex.spice in its
# tmp_path; nothing in the product runs it. With it the relaxation oscillator must fail its acceptance by its
# frequency band (node A loses about half its load, so it runs 1.7-2 times faster than stated).
"""Remove every transistor gated by node A whose drain and source are one supply net: the MOS capacitor.

    python3 remove_capacitor.py IN.spice OUT.spice      prints the names of the devices removed
"""
import sys


def base(net):
    """A net's name without the node suffix Magic's extresist adds (VGND.t5 -> VGND)."""
    return net.split(".")[0]


def remove(text, node="A"):
    """(text without the capacitor's device lines, [their names]). A device line continued on a '+' line
    is refused: the edit would leave the continuation behind."""
    lines = text.splitlines(keepends=True)
    out, gone = [], []
    for k, line in enumerate(lines):
        t = line.split()
        if t and t[0][:1] in "Xx" and len(t) >= 6 and "fet_01v8" in line and base(t[2]) == node \
                and base(t[1]) == base(t[3]) and base(t[1]) in ("VGND", "VPWR"):
            if k + 1 < len(lines) and lines[k + 1].lstrip().startswith("+"):
                raise SystemExit(f"remove_capacitor: {t[0]} continues on the next line")
            gone.append(t[0])
            continue
        out.append(line)
    if not gone:
        raise SystemExit("remove_capacitor: no capacitor device on node A")
    return "".join(out), gone


if __name__ == "__main__":
    src, dst = sys.argv[1:3]
    text, gone = remove(open(src).read())
    open(dst, "w").write(text)
    print(" ".join(gone))

"""Faults drawn into a schematic copy, for the tests that must see the acceptance fail.

cut_feedback: the TI-ST's feedback inverter (inverter 3, gates on the output) loses its output: its
drains leave the inner node Z for a node of their own. The cell is then two inverters in a row, a
buffer with no positive feedback: its hysteresis must vanish. Step 4 draws the same cut in layout.
"""


class FaultError(Exception):
    pass


def cut_feedback(text, cell, inner="Z", out="X", cut="Z_CUT"):
    """Copy of a netlist text with, inside .SUBCKT `cell`, every FET gated by `out` that touches `inner`
    moved from `inner` to `cut`. Raises FaultError if the cell or such a device is missing."""
    lines, inside, found, moved = text.splitlines(), False, False, 0
    for k, line in enumerate(lines):
        t = line.split()
        if t and t[0].upper() == ".SUBCKT":
            inside = len(t) > 1 and t[1] == cell
            found |= inside
            continue
        if t and t[0].upper() == ".ENDS":
            inside = False
            continue
        if inside and t and t[0][:1].upper() == "X" and len(t) >= 6 and t[2] == out and inner in (t[1], t[3]):
            t[1] = cut if t[1] == inner else t[1]
            t[3] = cut if t[3] == inner else t[3]
            lines[k] = " ".join(t)
            moved += 1
    if not found:
        raise FaultError(f"no .SUBCKT {cell}")
    if not moved:
        raise FaultError(f"{cell}: no device gated by {out} on {inner}")
    return "\n".join(lines) + "\n"

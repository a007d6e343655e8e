"""Join Magic's per-cell LEF files into one library LEF (one header, the macros, END LIBRARY).

A signal pin keeps only its li1 shapes (where the block router lands its vias, at the access point the
generator kept clear); the cell's own met1 of that net becomes an obstruction. Otherwise the router may
drop a via onto the pin's met1 beside the cell's mcon, which Magic flags as cuts of two subcells
overlapping, and the cell's met1 would not keep the router's via at ct.2/m1.2.
"""
import os
import sys

PIN_LAYER = "li1"


def pins_on_li1(lines):
    """Macro lines with every non-li1 PORT shape of a USE SIGNAL pin moved into OBS."""
    out, moved, pin, signal, block = [], {}, None, False, []
    for line in lines:
        t = line.replace(";", " ").split()
        if t[:1] == ["PIN"]:
            pin, signal, block = t[1], False, []
        if pin is None:
            out.append(line)
            continue
        block.append(line)
        if t[:2] == ["USE", "SIGNAL"]:
            signal = True
        if t[:2] == ["END", pin]:
            keep, layer = [], None
            for b in block:
                u = b.replace(";", " ").split()
                if u[:1] == ["LAYER"]:
                    layer = u[1]
                    if signal and layer != PIN_LAYER:
                        continue
                elif u[:1] == ["RECT"] and signal and layer != PIN_LAYER:
                    moved.setdefault(layer, []).append(b)
                    continue
                elif u[:1] in (["END"], ["PORT"]):
                    layer = None
                keep.append(b)
            if signal and not any(k.split()[:1] == ["RECT"] for k in keep):
                sys.exit(f"merge_lef: signal pin {pin} has no {PIN_LAYER} shape")
            out += keep
            pin = None
    if not moved:
        return out
    obs = []
    for ly, rects in moved.items():
        obs += [f"      LAYER {ly} ;"] + rects
    end = max(n for n, l in enumerate(out) if l.startswith("END "))
    if any(l.strip() == "OBS" for l in out):
        at = next(n for n, l in enumerate(out) if l.strip() == "OBS") + 1
        return out[:at] + obs + out[at:]
    return out[:end] + ["  OBS"] + obs + ["  END"] + out[end:]


def main(folder, cells):
    out = []
    for i, cell in enumerate(cells):
        path = os.path.join(folder, cell + ".lef")
        if not os.path.exists(path):
            sys.exit(f"merge_lef: {path} missing (Magic wrote no LEF for {cell})")
        lines = open(path).read().splitlines()
        try:
            start = next(n for n, l in enumerate(lines) if l.startswith("MACRO "))
            end = max(n for n, l in enumerate(lines) if l.startswith("END " + cell))
        except (StopIteration, ValueError):
            sys.exit(f"merge_lef: {path} holds no MACRO {cell}")
        # every cell's file carries the same header (VERSION first): Magic leaves it out of a cell it opened
        # read-only, and a library LEF without it is no LEF
        head = lines[:start]
        if not head or not head[0].startswith("VERSION "):
            sys.exit(f"merge_lef: {path} has no LEF header (VERSION ...) before MACRO {cell}")
        if i == 0:
            header = head
            out += head
        elif head != header:
            sys.exit(f"merge_lef: {path}'s header differs from {cells[0]}'s")
        out += pins_on_li1(lines[start:end + 1]) + [""]
    out.append("END LIBRARY")
    print("\n".join(out))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])

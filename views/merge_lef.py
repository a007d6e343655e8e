"""Join Magic's per-cell LEF files into one library LEF (one header, the macros, END LIBRARY)."""
import os
import sys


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
        if i == 0:
            out += lines[:start]
        out += lines[start:end + 1] + [""]
    out.append("END LIBRARY")
    print("\n".join(out))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])

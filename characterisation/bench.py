"""Bench netlist from CDLs written as source: adds ad/as/pd/ps to every FET, and mult= where m= is set.

    python3 bench.py OUT.spice CELL.cdl [CELL.cdl ...]

Why: with zero diffusion areas the SKY130 models use a fixed junction leakage that swamps the
channel current at low VDD (TOOL-FACTS), and the junction capacitance would be missing from the
delays. The source/drain strip is taken as diff.ext.gate long (the rule the generator draws), so
ad = as = w * ext, pd = ps = 2 * (w + ext). For the bench only: the extracted netlist carries its own.

m=k multiplies a device; the kit's mismatch term divides by sqrt(l*w*mult), so mult=k is added to
every m=k device: k drawn fingers average k independent draws (an extracted netlist has k devices).
"""
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "rules"))
from rules import Rules  # noqa: E402


def bench_lines(src, ext):
    out = []
    for line in pathlib.Path(src).read_text().splitlines():
        if line[:1].upper() == "X" and "sky130_fd_pr__" in line:
            if re.search(r"\b(ad|as|pd|ps|mult)=", line):
                sys.exit(f"bench: {src} already has diffusion areas or mult: {line}")
            w = float(re.search(r"\bw=([\d.eE+-]+)", line).group(1))
            a, p = w * ext, 2 * (w + ext)
            line += f" ad={a:.6g} as={a:.6g} pd={p:.6g} ps={p:.6g}"
            m = re.search(r"\bm=(\d+)\b", line)
            if m and int(m.group(1)) != 1:
                line += f" mult={m.group(1)}"
        out.append(line)
    return out


def main(dst, *srcs):
    if not srcs:
        sys.exit("usage: bench.py OUT.spice CELL.cdl [CELL.cdl ...]")
    ext = Rules()["diff.ext.gate"]
    text = [f"* bench netlist made by characterisation/bench.py from {', '.join(pathlib.Path(s).name for s in srcs)}"]
    for s in srcs:
        text += bench_lines(s, ext)
    pathlib.Path(dst).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(dst).write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])

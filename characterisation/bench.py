"""Bench netlist from the hand-written CDL: adds ad/as/pd/ps to every FET.

Why: with zero diffusion areas the SKY130 models use a fixed junction leakage that swamps the
channel current at low VDD (TOOL-FACTS), and the junction capacitance would be missing from the
delays. The source/drain strip is taken as diff.ext.gate long (the rule the generator draws), so
ad = as = w * ext, pd = ps = 2 * (w + ext). For the bench only: the extracted netlist carries its own.
"""
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "rules"))
from rules import Rules  # noqa: E402


def main(src, dst):
    ext = Rules()["diff.ext.gate"]
    out = []
    for line in pathlib.Path(src).read_text().splitlines():
        if line[:1].upper() == "X" and "sky130_fd_pr__" in line:
            if re.search(r"\b(ad|as|pd|ps)=", line):
                sys.exit(f"bench: {src} already has diffusion areas: {line}")
            w = float(re.search(r"\bw=([\d.eE+-]+)", line).group(1))
            a, p = w * ext, 2 * (w + ext)
            line += f" ad={a:.6g} as={a:.6g} pd={p:.6g} ps={p:.6g}"
        out.append(line)
    pathlib.Path(dst).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(dst).write_text("* bench netlist made by characterisation/bench.py from "
                                 f"{pathlib.Path(src).name}\n" + "\n".join(out) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:3])

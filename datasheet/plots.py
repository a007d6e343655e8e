"""The datasheet's plots, byte for byte the same on every run and machine of this kind.

Agg, matplotlib's own default rc (no user matplotlibrc), fonts from matplotlib's own folder only (a system
DejaVu of another version would draw other glyphs), no date or version in the PNG (metadata Software
None), fixed size and dpi; the versions are pinned in requirements.txt.
"""
import math
import os
import pathlib

from paths import ROOT

os.environ.setdefault("MPLCONFIGDIR", str(ROOT / "build" / "datasheet" / ".mplconfig"))
import matplotlib  # noqa: E402

matplotlib.use("Agg")
from matplotlib import font_manager, ticker  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

SIZE_IN = (3.4, 2.3)
DPI = 100
STYLE = {"tt": ("tab:blue", "o"), "ss": ("tab:red", "s"), "ff": ("tab:green", "^")}
_OWN_FONTS = pathlib.Path(matplotlib.get_data_path()) / "fonts"


def _own_fonts_only():
    fm = font_manager.fontManager
    fm.ttflist = [f for f in fm.ttflist if pathlib.Path(f.fname).is_relative_to(_OWN_FONTS)]
    fm.afmlist = [f for f in fm.afmlist if pathlib.Path(f.fname).is_relative_to(_OWN_FONTS)]
    font_manager._findfont_cached.cache_clear() if hasattr(font_manager, "_findfont_cached") else None
    used = pathlib.Path(font_manager.findfont(font_manager.FontProperties()))
    if not used.is_relative_to(_OWN_FONTS):
        raise RuntimeError(f"plots: the font found is {used}, not matplotlib's own ({_OWN_FONTS})")


def _figure():
    matplotlib.rcdefaults()
    plt.rcParams.update({"font.size": 7, "axes.titlesize": 7, "legend.fontsize": 6, "lines.linewidth": 1.0,
                         "lines.markersize": 3, "savefig.dpi": DPI})
    _own_fonts_only()
    fig, ax = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    ax.grid(True, lw=0.3, alpha=0.5)
    return fig, ax


def _save(fig, path):
    path = pathlib.Path(path)
    tmp = path.with_name(path.name + ".tmp")
    fig.subplots_adjust(left=0.2, right=0.97, bottom=0.17, top=0.88)
    fig.savefig(tmp, format="png", dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    os.replace(tmp, path)


def hysteresis(name, hyst, path):
    """Window width against VDD from the DC bench, one line a corner; a stuck VDD (window past a rail)
    marked on the line width = VDD, the widest window inside the supply."""
    fig, ax = _figure()
    top = 0.0
    for corner, h in hyst.items():
        color, mark = STYLE.get(corner, ("black", "."))
        sweep = sorted(h["cells"][name]["sweep"], key=lambda r: r[0])
        # an amplifier's window (<= 1 mV, either sign in the solver's noise) is drawn as none
        pts = [(v, w if s == "hysteresis" else 0.0) for v, s, w in sweep if s in ("hysteresis", "amplifier")]
        ax.plot([v for v, _ in pts], [w for _, w in pts], color=color, marker=mark, ms=1.5, label=h["label"])
        st = [v for v, s, w in sweep if s == "stuck"]
        if st:
            ax.plot(st, st, ls="none", marker="x", ms=2.5, color=color)
        top = max([top] + [v for v, _, _ in sweep])
    ax.plot([0, top], [0, top], color="gray", lw=0.6, ls=":", label="width = VDD (x: stuck)")
    ax.set_xlim(0, top)
    ax.set_ylim(0, top)
    ax.set_xlabel("VDD (mV)")
    ax.set_ylabel("window width (mV)")
    ax.set_title(f"{name}: hysteresis, RC-extracted, DC bench")
    ax.legend(loc="upper left", frameon=False)
    _save(fig, path)


def delay(name, libs, corners, path):
    """cell_rise and cell_fall of every arc against VDD at the tt corners where the cell switches (log-log;
    each corner's own table point, as the page's table)."""
    fig, ax = _figure()
    arcs = {}
    for corner in corners:
        lib = libs[corner]
        for a in lib["cells"][name]["arcs"]:
            key = f"{a['from']}→{a['to']}" + (f" {a['when']}" if a["when"] else "")
            for edge in ("cell_rise", "cell_fall"):
                arcs.setdefault((key, edge), []).append((lib["vdd"], a[edge]))
    colors = {}
    for (key, edge), pts in arcs.items():
        pts.sort()
        color = colors.setdefault(key, f"C{len(colors)}")
        rise = edge == "cell_rise"
        ax.plot([v for v, _ in pts], [d for _, d in pts], color=color, marker="^" if rise else "v",
                ls="-" if rise else "--", label=f"{key} {'rise' if rise else 'fall'}")
    ax.set_xscale("log")
    ax.set_yscale("log")
    vdds = sorted({v for pts in arcs.values() for v, _ in pts})
    ds = [d for pts in arcs.values() for _, d in pts if d > 0]
    ax.set_xlim(vdds[0] / 1.6, vdds[-1] * 1.6)
    ax.set_xticks(vdds, [f"{v:g}" for v in vdds])
    if ds:          # whole decades, at least one, so that even a single point has labelled ticks
        lo, hi = math.floor(math.log10(min(ds))), math.ceil(math.log10(max(ds)))
        ax.set_ylim(10.0 ** lo, 10.0 ** max(hi, lo + 1))
    ax.yaxis.set_major_formatter(ticker.EngFormatter(unit="s"))
    ax.minorticks_off()
    ax.set_xlabel("VDD (V), tt corners")
    ax.set_ylabel("delay")
    ax.set_title(f"{name}: delay at each table's point")
    ax.legend(loc="best", frameon=False)
    _save(fig, path)


def _vdd_axis(ax, vdds):
    """VDD on a log axis (the oscillators run from tens of mV to 1.8 V), ticks at a few grid points."""
    ax.set_xscale("log")
    lo, hi = min(vdds), max(vdds)
    ax.set_xlim(lo / 1.25, hi * 1.25)
    ticks = [v for v in (0.05, 0.1, 0.2, 0.5, 1.0, 2.0) if lo / 1.25 <= v <= hi * 1.25]
    ax.set_xticks(ticks, [f"{v:g}" for v in ticks])
    ax.minorticks_off()
    ax.set_xlabel("VDD (V)")


def frequency(name, osc, path):
    """Frequency against VDD, one line a corner (log-log); the stated lowest VDD circled; a VDD that does
    not oscillate an x on the bottom edge."""
    fig, ax = _figure()
    fs = [p["freq_hz"] for d in osc.values() for p in d["points"] if p["oscillates"]]
    # whole decades, the least frequency clear of the bottom edge, where the x marks sit
    lo, hi = math.floor(math.log10(min(fs) / 2)), math.ceil(math.log10(max(fs)))
    bottom = 10.0 ** lo
    for corner, d in osc.items():
        color, mark = STYLE.get(corner, ("black", "."))
        pts = [p for p in d["points"] if p["oscillates"]]
        ax.plot([p["vdd_v"] for p in pts], [p["freq_hz"] for p in pts], color=color, marker=mark, ms=2,
                label=corner)
        low = next(p for p in pts if p["vdd_v"] == d["lowest"])
        ax.plot([low["vdd_v"]], [low["freq_hz"]], ls="none", marker="o", ms=6, mfc="none", color=color)
        dead = [p["vdd_v"] for p in d["points"] if not p["oscillates"]]
        if dead:
            ax.plot(dead, [bottom] * len(dead), ls="none", marker="x", ms=3, color=color, clip_on=False)
    _vdd_axis(ax, [p["vdd_v"] for d in osc.values() for p in d["points"]])
    ax.set_yscale("log")
    ax.set_ylim(bottom, 10.0 ** max(hi, lo + 1))
    ax.yaxis.set_major_formatter(ticker.EngFormatter(unit="Hz"))
    ax.set_ylabel("frequency")
    ax.set_title(f"{name}: frequency (o lowest VDD, x none)")
    ax.legend(loc="upper left", frameon=False)
    _save(fig, path)


def swing(name, osc, path):
    """Swing (peak to peak, % of VDD) against VDD, one line a corner; the stated lowest VDD circled, each
    corner's stated bound dashed."""
    fig, ax = _figure()
    for corner, d in osc.items():
        color, mark = STYLE.get(corner, ("black", "."))
        pts = [p for p in d["points"] if p["oscillates"]]
        ax.plot([p["vdd_v"] for p in pts], [100 * p["swing_frac"] for p in pts], color=color, marker=mark, ms=2,
                label=corner)
        low = next(p for p in pts if p["vdd_v"] == d["lowest"])
        ax.plot([low["vdd_v"]], [100 * low["swing_frac"]], ls="none", marker="o", ms=6, mfc="none", color=color)
        ax.axhline(100 * d["bound"], color=color, lw=0.6, ls="--")
    _vdd_axis(ax, [p["vdd_v"] for d in osc.values() for p in d["points"]])
    ax.set_ylim(0, 105)
    ax.set_ylabel("swing (% of VDD)")
    ax.set_title(f"{name}: swing (o lowest VDD, -- bound)")
    ax.legend(loc="lower right", frameon=False)
    _save(fig, path)

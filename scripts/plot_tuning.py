#!/usr/bin/env python3
"""Plot the ring's frequency against band code from ring bench run folders into doc/tuning_curves.png.

    python3 scripts/plot_tuning.py build/plots/ring-tt build/plots/ring-ss ...
"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BANDS = 64
WINDOW_LOW, WINDOW_HIGH = 2.0e9, 3.2e9
LINE = re.compile(r"^([a-z][a-z0-9_]*)\s+=\s+(\S+)(?:\s+at=\s*\S+)?\s*$")
BAND_FIGURE = re.compile(r"f_b(\d\d)_ghz")
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}


class TuningError(ValueError):
    pass


def number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise TuningError(f"{name} = {text} is not a number") from None
    if not np.isfinite(value):
        raise TuningError(f"{name} = {text} is not finite")
    return value


# LOG PARSING

def read_lines(text):
    """Printed figures and the timing runs of a ring bench log, in order.

    A run opens with trel (the sweep runs) or thold (the 3.2 GHz point) and holds the
    two edge times ta and tb, from which the bench takes its frequency as 2/(tb - ta).
    """
    figures, runs = {}, []
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        name, value = match[1], match[2]
        if name in ("trel", "thold"):
            runs.append({"kind": "sweep" if name == "trel" else "point"})
        elif name in ("ta", "tb"):
            if not runs or name in runs[-1]:
                raise TuningError(f"{name} outside a timing run or measured twice in one")
            runs[-1][name] = number(name, value)
        elif BAND_FIGURE.fullmatch(name) or name in ("f_min_ghz", "f_max_ghz", "failed_runs", "band_3g2",
                                                      "fine_3g2", "f_3g2_ghz"):
            if name in figures:
                raise TuningError(f"{name} printed twice")
            figures[name] = number(name, value)
    for index, run in enumerate(runs):
        if "ta" not in run or "tb" not in run or run["tb"] <= run["ta"]:
            raise TuningError(f"timing run {index + 1} has no pair of edges")
    return figures, runs


def window(middle):
    """First and last band of the fine sweeps, chosen as the bench chooses them."""
    inside = [band for band in range(BANDS)
              if middle[band] * 1.12 >= WINDOW_LOW and middle[band] * 0.88 <= WINDOW_HIGH]
    first, last = (min(inside), max(inside)) if inside else (BANDS - 1, 0)
    return max(first - 1, 0), min(last + 1, BANDS - 1)


def check(name, printed, value):
    if printed is None:
        raise TuningError(f"{name} is missing")
    if abs(printed - value / 1e9) > 2e-5 * abs(printed) + 1e-9:
        raise TuningError(f"{name} = {printed} but its run gives {value / 1e9:.6f}")


def parse_ring_log(text):
    """Frequencies in Hz of one ring bench log at fine 1024 (every band), 0 and 2047 (swept bands and range ends)."""
    figures, runs = read_lines(text)
    if "failed_runs" not in figures:
        raise TuningError("no failed_runs line: the bench did not finish")
    if figures["failed_runs"] != 0:
        raise TuningError(f"{figures['failed_runs']:g} runs failed, so the runs cannot be told apart")
    sweep = [2 / (run["tb"] - run["ta"]) for run in runs if run["kind"] == "sweep"]
    if len(sweep) < BANDS:
        raise TuningError(f"{len(sweep)} sweep runs, fewer than the {BANDS} bands")

    middle = np.array(sweep[:BANDS])
    for band in range(BANDS):
        name = f"f_b{band:02d}_ghz"
        check(name, figures.get(name), middle[band])

    first, last = window(middle)
    ends = [band for band, wanted in ((0, first > 0), (BANDS - 1, last < BANDS - 1)) if wanted]
    expected = BANDS + 2 * (last - first + 1) + len(ends)
    if len(sweep) != expected:
        raise TuningError(f"{len(sweep)} sweep runs where bands {first} to {last} need {expected}")

    low, high = {}, {}
    extremes = iter(sweep[BANDS:])
    for band in range(first, last + 1):
        low[band], high[band] = next(extremes), next(extremes)
    for band in ends:
        (low if band == 0 else high)[band] = next(extremes)
    check("f_min_ghz", figures.get("f_min_ghz"), low[0])
    check("f_max_ghz", figures.get("f_max_ghz"), high[BANDS - 1])

    point = None
    points = sum(run["kind"] == "point" for run in runs)
    if points != ("band_3g2" in figures):
        raise TuningError(f"{points} runs at the 3.2 GHz point, and band_3g2 is {figures.get('band_3g2', 'missing')}")
    if points:
        if "fine_3g2" not in figures or "f_3g2_ghz" not in figures:
            raise TuningError("band_3g2 printed without its fine code or frequency")
        point = (int(figures["band_3g2"]), int(figures["fine_3g2"]), figures["f_3g2_ghz"] * 1e9)
    return {"middle": middle, "low": low, "high": high, "first": first, "last": last, "point": point}


def find_log(folder):
    """Corner and run.log of a ring bench run folder (the folder named with --out)."""
    folder = Path(folder)
    found = sorted(folder.glob("spec/ring/*/run.log"))
    if len(found) != 1:
        raise TuningError(f"expected one spec/ring/CORNER/run.log in {folder}, found {len(found)}")
    return found[0].parent.name, found[0]


# PLOT

def save(figure, target):
    """Write the figure as a 64-colour PNG, which keeps a line plot near 30 kB."""
    from io import BytesIO

    from PIL import Image

    buffer = BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(target, optimize=True)


def plot(curves, target):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8.0, 5.0), dpi=100)
    bands = np.arange(BANDS)
    for corner, (name, data) in curves.items():
        colour = COLOURS.get(corner, "black")
        swept = np.arange(data["first"], data["last"] + 1)
        axes.plot(bands, data["middle"] / 1e9, color=colour, linewidth=1.2, label=f"{corner}, fine 1024")
        axes.plot(swept, [data["low"][band] / 1e9 for band in swept], color=colour, linestyle="--",
                  linewidth=1, label=f"{corner}, fine 0")
        axes.plot(swept, [data["high"][band] / 1e9 for band in swept], color=colour, linestyle=":",
                  linewidth=1.4, label=f"{corner}, fine 2047")
        for band, values, marker in ((0, data["low"], "v"), (BANDS - 1, data["high"], "^")):
            if band not in swept:
                axes.plot(band, values[band] / 1e9, marker=marker, color=colour, linestyle="none")
        if data["point"]:
            band, _, frequency = data["point"]
            axes.plot(band, frequency / 1e9, marker="o", markersize=5, markerfacecolor="none", color=colour,
                      linestyle="none")
    for level in (WINDOW_LOW, WINDOW_HIGH):
        axes.axhline(level / 1e9, color="0.4", linewidth=0.8)
        axes.text(1.0, level / 1e9, f" {level / 1e9:.1f} GHz", va="center", ha="left", fontsize=7,
                  transform=axes.get_yaxis_transform())

    axes.set_xlim(-0.8, BANDS - 0.2)
    axes.set_ylim(0, None)
    axes.set_xlabel("band code")
    axes.set_ylabel("free-running frequency (GHz)")
    runs = ", ".join(f"{name} ({corner})" for corner, (name, _) in curves.items())
    axes.set_title(f"Ring frequency against band code, schematic\nring bench runs {runs}", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=len(curves), loc="upper left")
    figure.text(0.01, 0.01, "Fine 0 and 2047 are run only at the bands around the window. Triangles mark band 0 "
                "at fine 0 and band 63 at fine 2047.\nCircles mark the frequency measured at the band and fine code "
                "that the bench picks for 3.2 GHz.", fontsize=7)
    figure.tight_layout(rect=(0, 0.06, 0.95, 1))
    save(figure, target)
    plt.close(figure)


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: plot_tuning.py RUN_FOLDER...")
    curves = {}
    for folder in sys.argv[1:]:
        corner, path = find_log(folder)
        if corner in curves:
            raise TuningError(f"two run folders at {corner}")
        name = Path(folder).resolve()
        name = name.relative_to(ROOT) if name.is_relative_to(ROOT) else name
        curves[corner] = (str(name), parse_ring_log(path.read_text(errors="replace")))
    curves = dict(sorted(curves.items(), key=lambda item: list(COLOURS).index(item[0]) if item[0] in COLOURS else 9))
    target = ROOT / "doc" / "tuning_curves.png"
    plot(curves, target)
    print(f"wrote {target} from {', '.join(name for name, _ in curves.values())}")


if __name__ == "__main__":
    try:
        main()
    except TuningError as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        sys.exit(1)

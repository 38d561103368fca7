#!/usr/bin/env python3
"""Plot the phase noise by source from a model-bench run folder into doc/phase_noise.png.

    python3 scripts/plot_phase_noise.py build/modelbench/tt-1

The folder is the one that signoff names with --out; the bench's own folder below it holds
phase_noise.json.
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LABELS = {
    "tail_dac": "tail DAC",
    "loads": "loads",
    "replica": "replica",
    "hbts": "ring HBTs",
    "ring_other": "ring, other devices",
    "bias": "bias",
    "injection": "pulse generator, static",
    "next_stages": "divider and gate inputs",
    "other": "bench drivers",
    "injection_path": "injection path (pulse generator timing)",
}


def find_table(folder):
    folder = Path(folder)
    found = sorted(folder.glob("phase_noise.json")) or sorted(folder.glob("spec/model/*/phase_noise.json"))
    if len(found) != 1:
        raise SystemExit(f"expected one phase_noise.json in {folder}, found {len(found)}")
    return found[0]


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: plot_phase_noise.py RUN_FOLDER")
    path = find_table(sys.argv[1])
    table = json.loads(path.read_text())
    frequency = np.asarray(table["frequency_hz"], dtype=float)
    curves = table["dbc_per_hz"]
    if not curves or frequency.size < 2:
        raise SystemExit(f"{path} holds no spectra")

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    total = 10 * np.log10(sum(10 ** (np.asarray(values) / 10) for values in curves.values()))
    axes.semilogx(frequency, total, color="black", linewidth=2, label="total")
    for name, values in curves.items():
        axes.semilogx(frequency, values, linewidth=1, label=LABELS.get(name, name))
    axes.axvspan(1e5, 5e7, color="0.92", zorder=0)
    axes.set_xlim(1e4, 1e9)
    axes.set_ylim(max(np.min(total[(frequency >= 1e4) & (frequency <= 1e9)]) - 60, -200), np.max(total) + 10)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"{table['f_carrier_hz'] / 1e9:.1f} GHz output, estimate", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.text(0.01, 0.01, f"{table['source']}; run {sys.argv[1]}", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    target = ROOT / "doc" / "phase_noise.png"
    figure.savefig(target)
    print(f"wrote {target} from {path}")


if __name__ == "__main__":
    main()

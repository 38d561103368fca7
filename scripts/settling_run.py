#!/usr/bin/env python3
"""Settling run of the two-run form at the corner signoff gives: presets and a restart on transistors, the
injection and divider fits, then the loop with behavioural oscillator and dividers."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import loop_bench  # noqa: E402
from loop_bench import ALIGN_BITS, ALIGN_MID, FINE_BITS, RATIO, T_REF, T_RING  # noqa: E402
from pemtick import measure, settling  # noqa: E402
from pemtick.loop_figures import injection_centres, refd_to_div  # noqa: E402


def main():
    bench = loop_bench.Bench(1.0)
    bench.bias_point()

    # PRESETS
    band, fine, frequency, gain = bench.preset_band_fine()
    slope = bench.align_slope()

    # RESTART
    waves, last_edge, snapshot, ports, body = bench.restart(band, fine, ALIGN_MID)
    vdd = float(os.environ["SIGNOFF_VDD"])
    offset = refd_to_div(waves["time"], waves["v(refd)"], waves["v(div)"], last_edge - 1e-9, vdd)
    align = int(round(ALIGN_MID + offset / slope))
    time = waves["time"]
    edges = measure.crossings(time, waves["v(op2)"] - waves["v(on2)"], 0.0, "rising")
    centres = injection_centres(time, waves["v(inj_p)"], waves["v(inj_n)"])
    period = np.mean(np.diff(edges[edges < centres[-1] - T_RING]))
    best = fine + int(round((period - T_RING) / T_RING * (RATIO / T_REF) / gain))
    if not 0 <= align < 1 << ALIGN_BITS or not 0 <= best < 1 << FINE_BITS:
        raise loop_bench.BenchError("align or fine code out of range")
    print(f"preset_band = {band}")
    print(f"preset_fine = {fine}")
    print(f"preset_ring_ghz = {frequency / 1e9:.5f}")
    print(f"preset_align = {align}")
    print(f"preset_fine_section = {best}")

    # FITS
    state = loop_bench.node_state(waves, ports, body)
    fit = settling.fit_models(bench, band, fine, gain, waves, body, state, snapshot - last_edge)
    for offset, correction in zip(fit["offsets"], fit["corrections"]):
        print(f"fit pulse: edge {offset * 1e12:+.2f} ps from the centre, correction {correction * 1e12:+.2f} ps")

    # SETTLING
    for name, value in settling.settling_run(bench, band, best, align, fit).items():
        if isinstance(value, str):
            print(f"{name.replace('_', ' ')}: {value}")
        else:
            print(f"{name} = {value}")

if __name__ == "__main__":
    try:
        main()
    except (loop_bench.BenchError, ValueError) as error:
        print(f"settling run failed: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from loop_bench import (ALIGN_BITS, ALIGN_MID, BAND_BITS, FINE_BITS, RATIO, T_REF, T_RING, Bench,  # noqa: E402
                        BenchError, bits, top_cell)
from pemtick import measure  # noqa: E402
from pemtick.loop_figures import injection_centres, refd_to_div  # noqa: E402
from pemtick.restart import conversions, first_divided_edge, steady_state  # noqa: E402

STEP = T_RING / 200
READINGS = 3
RESET_RISE = 0.6e-9              # the dividers hold their start state on their own until here
FIRST_EDGE = 2.5e-9              # reference edge that releases the ring
RESET_FALL = FIRST_EDGE - 0.5e-9
STOP = FIRST_EDGE + READINGS * T_REF + 4.5e-9   # update ends 2.4 ns after its divided edge at tt
STATE_CHECK = (0.2e-9, 0.55e-9)
SWING_MARGIN = 0.1               # of the 350 mV CML swing
LOGIC_INPUTS = ["sign", *[f"mag{k}" for k in range(6)], "update"]
SAVED = ["op2", "on2", "hold", "ref", "refd", "div", "d1_p", "d1_n", "d2_p", "d2_n", "ck4", "inj_p", "inj_n",
         *LOGIC_INPUTS]


def divider_state(first, second, vcc):
    """An .ic line that puts both latches of each cml_div2 in the same state. Whichever latch the stopped
    clock leaves transparent then either agrees or flips without reaching q, so q keeps the state."""
    values = {}
    for instance, output, state in (("xdiv1", "d1", first), ("xdiv2", "d2", second)):
        high, low = vcc - 0.175, vcc - 0.525
        for positive, negative in (("mp", "mn"), ("sp", "sn")):
            values[f"{instance}.{positive}"] = high if state else low
            values[f"{instance}.{negative}"] = low if state else high
        values[f"{output}_p"] = vcc if state else vcc - 0.35
        values[f"{output}_n"] = vcc - 0.35 if state else vcc
    return ".ic " + " ".join(f"v({node})={value:.4f}" for node, value in values.items())


def section(bench, name, codes, stop, state, vcc):
    """The IP less the tracking logic, with a kit inverter on each converter output as the logic's input.
    With a state the dividers start in it and rst rises only at RESET_RISE, so the waveform shows the state
    held before the reset acts. Without one rst is high from the start, as in the loop bench."""
    _, body = top_cell()
    edges = [FIRST_EDGE + k * T_REF for k in range(READINGS + 1)]
    ref_points = [(0.0, 0)]
    for edge in edges:
        ref_points += [(edge, 0), (edge + 30e-12, 1), (edge + T_REF / 2, 1), (edge + T_REF / 2 + 30e-12, 0)]
    rise = [(RESET_RISE, 0), (RESET_RISE + 30e-12, 1)] if state else []
    rst_points = [(0, 0 if state else 1), *rise, (RESET_FALL, 1), (RESET_FALL + 30e-12, 0)]
    starts = ([(0, 1), (FIRST_EDGE, 1), (FIRST_EDGE + 30e-12, 0)],
              [(0, 0), (0.05e-9, 0), (0.08e-9, 1), (FIRST_EDGE, 1), (FIRST_EDGE + 30e-12, 0)])
    title = "pemtick restart of the section" + (f" from divider state {state[0]}{state[1]}" if state else "")
    decks = [bench.head(title) + "\n".join([
        "vvss vss 0 0",
        *body,
        *[f"x{net}_load {net}_load {net} vbench 0 sg13g2_inv_1" for net in LOGIC_INPUTS],
        "cclk_p clk_p 0 100f",
        "cclk_n clk_n 0 100f",
        bench.sources(codes | {"skip": 0, "mod0": 1, "mod1": 1, "gate_en": 1, "en": 1}),
        bench.driven("ref", ref_points),
        bench.driven("hold", start),
        bench.driven("rst", rst_points),
        bench.bias_clamp(),
        divider_state(*state, vcc) if state else "",
        ".save " + " ".join(f"v({net})" for net in SAVED),
        f".tran {STEP:.4e} {stop:.6e} 0 {STEP:.4e}",
        ".control",
        "set filetype=binary",
        "run",
        f"write {name}.raw",
        ".endc",
        ".end",
    ]) for start in starts]
    return bench.run_either(name, decks)


def released(waves, vdd):
    falls = measure.crossings(waves["time"], waves["v(hold)"], vdd / 2, "falling")
    falls = falls[falls > FIRST_EDGE - 0.1e-9]
    if len(falls) == 0:
        raise BenchError("hold never fell")
    return falls[0]


def main():
    bench = Bench(1.0)
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcc = float(os.environ["SIGNOFF_VCC"])

    # PRESET CODES
    bench.bias_point()
    band, fine, frequency, gain = bench.preset_band_fine()
    slope = bench.align_slope()
    print(f"preset_band = {band}")
    print(f"preset_fine = {fine}")
    print(f"preset_ring_ghz = {frequency / 1e9:.5f}")
    print(f"fine_gain_khz = {gain / 1e3:.3f}")
    print(f"align_step_ps = {slope * 1e12:.4f}")

    # Align and the section's fine code from one restart at mid align, the dividers as reset leaves them
    codes = bits("band", band, BAND_BITS) | bits("fine", fine, FINE_BITS) | bits("align", ALIGN_MID, ALIGN_BITS)
    last = FIRST_EDGE + READINGS * T_REF
    waves = section(bench, "preset", codes, last + 1e-9, None, vcc)
    time = waves["time"]
    offset = refd_to_div(time, waves["v(refd)"], waves["v(div)"], last - 1e-9, vdd)
    align = int(round(ALIGN_MID + offset / slope))
    if not 0 <= align < 1 << ALIGN_BITS:
        raise BenchError(f"refd-to-div time of {offset * 1e12:.1f} ps lies outside the align range")
    edges = measure.crossings(time, waves["v(op2)"] - waves["v(on2)"], 0.0, "rising")
    centres = injection_centres(time, waves["v(inj_p)"], waves["v(inj_n)"])
    free = edges[(edges > last - 2.5e-9) & (edges < centres[-1] - T_RING)]
    if len(free) < 5:
        raise BenchError("too few ring edges before the last injection of the preset restart")
    period = np.mean(np.diff(free))
    fine += int(round((period - T_RING) / T_RING * (RATIO / T_REF) / gain))
    if not 0 <= fine < 1 << FINE_BITS:
        raise BenchError("the section's free-running frequency lies outside the fine range")
    print(f"restart_reading_ps = {offset * 1e12:.2f}")
    print(f"preset_align = {align}")
    print(f"restart_period_ps = {period * 1e12:.3f}")
    print(f"preset_fine_section = {fine}")
    sys.stdout.flush()

    # RESTART FROM EACH DIVIDER STATE
    codes = bits("band", band, BAND_BITS) | bits("fine", fine, FINE_BITS) | bits("align", align, ALIGN_BITS)
    for first in (0, 1):
        for second in (0, 1):
            label = f"state_{first}{second}"
            waves = section(bench, label, codes, STOP, (first, second), vcc)
            time = waves["time"]
            pairs = {"first": ("v(d1_p)", "v(d1_n)"), "second": ("v(d2_p)", "v(d2_n)")}
            release = released(waves, vdd)

            # Start state, held before rst rises, then the state reset leaves at release
            for which, (positive, negative) in pairs.items():
                held = steady_state(time, waves[positive], waves[negative], *STATE_CHECK, SWING_MARGIN)
                wanted = first if which == "first" else second
                if held != wanted:
                    raise BenchError(f"{label}: the {which} divider started at {held}, not {wanted}")
                print(f"{label}_start_{which} = {held}")
            for which, (positive, negative) in pairs.items():
                reset = steady_state(time, waves[positive], waves[negative], release - 0.3e-9, release, SWING_MARGIN)
                print(f"{label}_reset_{which} = {reset}")

            ring = measure.crossings(time, waves["v(op2)"] - waves["v(on2)"], 0.0, "rising")
            stages = [measure.crossings(time, waves["v(d1_p)"] - waves["v(d1_n)"], 0.0, "rising"),
                      measure.crossings(time, waves["v(d2_p)"] - waves["v(d2_n)"], 0.0, "rising"),
                      measure.crossings(time, waves["v(ck4)"], vdd / 2, "rising")]
            divided = measure.crossings(time, waves["v(div)"], vdd / 2, "rising")
            count, launch, edge = first_divided_edge(release, ring, stages, divided)
            print(f"{label}_first_edge = {count}")
            print(f"{label}_chain_latency_ps = {(edge - launch) * 1e12:.1f}")

            readings = conversions(time, vdd, waves["v(refd)"], waves["v(div)"], waves["v(update)"],
                                   waves["v(sign)"], [waves[f"v(mag{k})"] for k in range(6)], release, READINGS)
            for number, reading in enumerate(readings, 1):
                print(f"{label}_reading_{number}_sign = {reading['sign']}")
                print(f"{label}_reading_{number}_mag = {reading['magnitude']}")
                print(f"{label}_reading_{number}_refd_to_div_ps = {reading['refd_to_div'] * 1e12:.2f}")
            print(f"{label}_bubbles = {sum(not reading['thermometer'] for reading in readings)}")
            sys.stdout.flush()

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError) as error:
        print(f"restart bench failed: {error}", file=sys.stderr)
        sys.exit(1)

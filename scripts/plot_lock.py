#!/usr/bin/env python3
"""Plot the lock transient of the loop bench's settling run into doc/lock_transient.png.

    python3 scripts/plot_lock.py build/loop/tt-3
"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pemtick import measure  # noqa: E402
from pemtick.loop_figures import injection_centres  # noqa: E402
from pemtick.raw import read_raw  # noqa: E402
from pemtick.settling import F_NOMINAL, PHASE_STEP, STEP_CYCLE, T_RING, phase_edges  # noqa: E402

FINE_CODES, ALIGN_CODES = 2048, 512
NUMBER = re.compile(r"[-+]?\d+(\.\d*)?([eE][-+]?\d+)?")
PATH = re.compile(r"\d+:\d+( \d+:\d+)*")
NEEDED = ("settling_cycles", "settling_start_fine", "settling_best_fine", "settling_end_fine", "settling_end_align",
          "settling_step_correction_ps", "settling_fine_path", "settling_align_path", "cpu_minutes")
STEP_TOLERANCE = 0.005e-12    # recomputed step correction against the printed one, rounded to 1 fs


class LockError(ValueError):
    pass


# PRINTED LINES

def read_settling_lines(text):
    """The settling run's printed results, keyed as the bench names them.

    The bench prints a number as 'name = value' and a text result as 'name with spaces: value'.
    """
    found = {}
    for line in text.splitlines():
        line = line.strip()
        match = re.fullmatch(r"(settling_[a-z_]+|cpu_minutes) = (.*)", line) or \
            re.fullmatch(r"(settling [a-z ]+): (.*)", line)
        if not match:
            continue
        name = match[1].replace(" ", "_")
        if name in found:
            raise LockError(f"{name} printed twice")
        found[name] = match[2].strip()
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise LockError(f"the log lacks {', '.join(missing)}: the settling run did not finish")
    return found


def whole(name, text, low=0, high=None):
    if not re.fullmatch(r"\d+", text):
        raise LockError(f"{name} = {text} is not a whole number")
    value = int(text)
    if value < low or (high is not None and value >= high):
        raise LockError(f"{name} = {value} lies outside {low} to {high - 1 if high else 'any'}")
    return value


def expand(name, text, cycles, codes):
    """Code at each of the cycles + 1 reference edges from a path of 'cycle:code' at each change."""
    if not PATH.fullmatch(text):
        raise LockError(f"{name} '{text}' is not a list of cycle:code")
    steps = [tuple(whole(name, part, high=high) for part, high in zip(item.split(":"), (cycles + 1, codes)))
             for item in text.split()]
    if steps[0][0] != 0:
        raise LockError(f"{name} does not start at cycle 0")
    for (cycle, code), (later, next_code) in zip(steps, steps[1:]):
        if later <= cycle or next_code == code:
            raise LockError(f"{name} lists {later}:{next_code} after {cycle}:{code}")
    result = np.empty(cycles + 1, dtype=int)
    for (cycle, code), (later, _) in zip(steps, steps[1:] + [(cycles + 1, None)]):
        result[cycle:later] = code
    return result


def parse_lock_log(text):
    """Cycle count, fine and align codes at each reference edge, and the figures they are checked against."""
    found = read_settling_lines(text)
    cycles = whole("settling_cycles", found["settling_cycles"], low=1)
    fine = expand("settling_fine_path", found["settling_fine_path"], cycles, FINE_CODES)
    align = expand("settling_align_path", found["settling_align_path"], cycles, ALIGN_CODES)
    for name, codes, index in (("settling_start_fine", fine, 0), ("settling_end_fine", fine, -1),
                               ("settling_end_align", align, -1)):
        if whole(name, found[name]) != codes[index]:
            raise LockError(f"{name} = {found[name]} disagrees with its path")
    step = found["settling_step_correction_ps"]
    if not NUMBER.fullmatch(step):
        raise LockError(f"settling_step_correction_ps = {step} is not a number")
    return {
        "cycles": cycles,
        "fine": fine,
        "align": align,
        "best_fine": whole("settling_best_fine", found["settling_best_fine"], high=FINE_CODES),
        "step_correction": float(step) * 1e-12,
        "cycles_to_lock": found.get("settling_cycles_to_lock", "none"),
    }


# WAVEFORMS

def settling_corrections(waves, vdd, cycles, origin):
    """Reference cycle and correction of every injection in the first `cycles` cycles of a settling run,
    measured as the bench measures them. theta is saved less the phase origin of the oscillator model."""
    missing = [name for name in ("time", "v(theta)", "v(ref)", "v(inj_p)", "v(inj_n)") if name not in waves]
    if missing:
        raise LockError(f"the settling run saved no {', '.join(missing)}")
    time = waves["time"]
    ring = phase_edges(time, F_NOMINAL * time + waves["v(theta)"] + origin)
    ref = measure.crossings(time, waves["v(ref)"], vdd / 2, "rising")
    if len(ref) < cycles + 1:
        raise LockError(f"{len(ref)} reference edges where {cycles + 1} were expected")
    ref = ref[:cycles + 1]
    centres = injection_centres(time, waves["v(inj_p)"], waves["v(inj_n)"])
    centres = centres[centres < ref[cycles]]
    corrections = measure.corrections(ring, centres)
    cycle_of = np.searchsorted(ref, centres + T_RING, side="right") - 1
    return cycle_of, corrections


def read_origin(deck):
    """Phase origin of the oscillator model in the settling deck."""
    text = deck.read_text() if deck.is_file() else ""
    found = re.findall(r"(?im)^xosc\b.*\sorigin=(\S+)", text)
    if len(found) != 1 or not NUMBER.fullmatch(found[0]):
        raise LockError(f"no single oscillator origin in {deck}")
    return float(found[0])


def read_vdd(header):
    match = re.search(r"(?im)^\.param\s+vdd\s*=\s*(\S+)\s*$", header.read_text()) if header.is_file() else None
    if not match:
        raise LockError(f"no .param vdd in {header}")
    return float(match[1])


def load_run(folder):
    """Corner, codes and corrections of the settling run in a loop bench run folder."""
    folder = Path(folder)
    found = sorted(folder.glob("spec/loop/*/command.log"))
    if len(found) != 1:
        raise LockError(f"expected one spec/loop/CORNER/command.log in {folder}, found {len(found)}")
    bench = found[0].parent
    run = parse_lock_log(found[0].read_text(errors="replace"))
    vdd = read_vdd(bench / "header.spice")
    origin = read_origin(bench / "settling.sp")
    cycle_of, corrections = settling_corrections(read_raw(bench / "settling.raw"), vdd, run["cycles"], origin)
    step = corrections[cycle_of == STEP_CYCLE]
    if len(step) != 1 or abs(step[0] - run["step_correction"]) > STEP_TOLERANCE:
        raise LockError(f"the correction at cycle {STEP_CYCLE} from settling.raw, {step * 1e12} ps, "
                        f"disagrees with the printed {run['step_correction'] * 1e12:.3f} ps")
    return bench.name, run | {"cycle_of": cycle_of, "corrections": corrections}


# PLOT

def save(figure, target):
    """Write the figure as a 64-colour PNG, which keeps a line plot near 30 kB."""
    from io import BytesIO

    from PIL import Image

    buffer = BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(target, optimize=True)


def plot(name, corner, run, target):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(8.0, 5.0), dpi=100,
                                                 gridspec_kw={"height_ratios": (2, 1, 1)})
    cycles = np.arange(run["cycles"] + 1)
    top.axhline(0, color="0.5", linewidth=0.6)
    top.plot(run["cycle_of"], run["corrections"] * 1e12, marker=".", markersize=3, linewidth=0.8, color="tab:blue")
    top.set_ylabel("correction (ps)")
    middle.step(cycles, run["fine"], where="post", color="tab:red", linewidth=1)
    middle.axhline(run["best_fine"], color="0.5", linestyle="--", linewidth=0.6)
    middle.set_ylabel("fine code")
    bottom.step(cycles, run["align"], where="post", color="tab:green", linewidth=1)
    bottom.set_ylabel("align code")
    bottom.set_xlabel("reference cycle")
    bottom.set_xlim(0, run["cycles"])
    for axes in (top, middle, bottom):
        axes.grid(True, linewidth=0.3)
        axes.tick_params(labelsize=7)
        axes.yaxis.label.set_size(8)
    top.set_title(f"Settling run of loop bench run {name} at {corner}, "
                  f"reference {PHASE_STEP * 1e12:.0f} ps late from cycle {STEP_CYCLE}", fontsize=9)
    locking = ("The loop does not settle into lock." if run["cycles_to_lock"] == "none"
               else f"Locked from cycle {run['cycles_to_lock']} on.")
    figure.text(0.01, 0.01, "Oscillator and dividers are phase models fitted to schematic runs at the corner. Bias, "
                "pulse_gen, align_delay and the converter are\nschematic transistors, and the logic runs in d_cosim. "
                f"Dashed: best fine code {run['best_fine']}. {locking}", fontsize=7)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    save(figure, target)
    plt.close(figure)


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: plot_lock.py RUN_FOLDER")
    corner, run = load_run(sys.argv[1])
    name = Path(sys.argv[1]).resolve()
    name = name.relative_to(ROOT) if name.is_relative_to(ROOT) else name
    target = ROOT / "doc" / "lock_transient.png"
    plot(str(name), corner, run, target)
    print(f"wrote {target} from {name} at {corner}")


if __name__ == "__main__":
    try:
        main()
    except (LockError, ValueError) as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        sys.exit(1)

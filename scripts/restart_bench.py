#!/usr/bin/env python3
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from loop_bench import ALIGN_BITS, ALIGN_MID, BAND_BITS, FINE_BITS, FINE_MID, T_REF, Bench, BenchError  # noqa: E402
from pemtick import measure  # noqa: E402
from pemtick.netlist import bits, top_cell  # noqa: E402
from pemtick.loop_figures import injection_centres  # noqa: E402
from pemtick.restart import conversions, first_divided_edge, null_in_line, steady_state  # noqa: E402

MODULUS = {20: 0, 24: 1, 28: 2, 32: 3}   # N = 4 * (5 + mod)
TUNING = ("xbias", "xreplica", "xdac", "xring", "xpulse", "xdiv1", "xgate", "xbuf")
READINGS = 3
ARM_RISE = 0.8e-9                # arm rises in the low phase of ref, as the logic's flip-flops leave it
FIRST_EDGE = 1.5e-9              # the reference edge that frees the ring
STATE_CHECK = (0.0, 3e-12)       # the forced state, before the reset can act
SWING_MARGIN = 0.1               # of the 350 mV CML swing
EDGE = 30e-12
HOLD_FALL = 0.73e-9              # ring runs for tuning
START_PERIODS = 12               # after hold falls the ring runs slow for about ten periods
NULL_MARGIN = 20e-12             # null inside both ends of the align line, design review L13
LOGIC_INPUTS = ["sign", *[f"mag{k}" for k in range(6)], "update"]
SECOND_FORM = "rshunt=1e12 gmin=1e-11"   # for a section run whose operating point stops on a vanishing time step
SAVED = ["op2", "on2", "hold", "rst", "ref", "refd", "div", "d1_p", "d1_n", "d2_p", "d2_n", "ck4", "inj_p", "inj_n"]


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


class RestartBench(Bench):
    def __init__(self, ratio, converter):
        super().__init__(1.0)
        if ratio not in MODULUS:
            raise BenchError(f"no modulus gives N = {ratio}")
        self.ratio = ratio
        self.period = T_REF / ratio
        self.step = self.period / 200
        self.converter = converter
        self.mod = bits("mod", MODULUS[ratio], 2)

    def head(self, title):
        text = super().head(title)
        if ".subckt release " not in self.netlist.read_text().lower():
            text += f'.include "{ROOT}/circuits/release.sp"\n'
        return text

    # PRESET CODES

    def ring_frequency(self, band, fine, settled=True):
        """The ring with its replica, DAC, pulse generator, first divider and output, as the IP wires them.
        A settled reading skips the first START_PERIODS after hold falls, whose periods run long; a rough
        one, enough to pick the band, takes the edges from 2.5 ns on."""
        _, body = top_cell()
        kept = [line for line in body if line.split()[0].lower() in TUNING]
        nets = {net for line in kept for net in line.split()[1:-1] if "=" not in net}
        wires = [line for line in body if line.lower().startswith("xw_") and line.split()[1] in nets]
        codes = bits("band", band, BAND_BITS) | bits("fine", fine, FINE_BITS)
        after = HOLD_FALL + START_PERIODS * self.period if settled else 2.5e-9
        stop = after + (7.5 if settled else 8) * self.period
        starts = ([(0, 1), (HOLD_FALL - EDGE, 1), (HOLD_FALL, 0)],
                  [(0, 0), (0.05e-9, 0), (0.08e-9, 1), (HOLD_FALL - EDGE, 1), (HOLD_FALL, 0)])
        decks = [self.head(f"pemtick ring at band {band}, fine {fine}") + "\n".join([
            "vvss vss 0 0",
            *kept,
            *wires,
            "cclk_p clk_p 0 100f",
            "cclk_n clk_n 0 100f",
            self.sources(codes | {"ref": 0, "skip": 1, "inj_en": 1, "rst": 0, "gate_en": 1, "en": 1}),
            self.driven("hold", start),
            self.bias_clamp(),
            ".save v(op2) v(on2)",
            # 100 steps a period shift the frequency by about 0.03%, a third of a fine search's resolution
            f".tran {2 * self.step:.4e} {stop:.6e} 0 {2 * self.step:.4e}",
            ".control",
            "set filetype=binary",
            "run",
            "write ring.raw",
            ".endc",
            ".end",
        ]) for start in starts]
        waves = self.run_either("ring", decks)
        edges = measure.crossings(waves["time"], waves["v(op2)"] - waves["v(on2)"], 0.0, "rising")
        edges = edges[edges > after]
        if len(edges) < (6 if settled else 3):
            raise BenchError(f"ring did not oscillate at band {band}, fine {fine}")
        return 1.0 / np.mean(np.diff(edges))

    def preset_band_fine(self):
        """Band nearest N times the reference at mid fine, by secant steps, then two secant steps on fine."""
        target = self.ratio / T_REF
        top = (1 << BAND_BITS) - 1
        seen = {}

        def probe(band):
            if band not in seen:
                seen[band] = self.ring_frequency(band, FINE_MID, settled=False)
            return seen[band]

        probe(16)
        probe(40)
        for _ in range(6):
            below = [code for code in seen if seen[code] < target]
            above = [code for code in seen if seen[code] >= target]
            if below and above:
                low, high = max(below), min(above)
                if high - low == 1:
                    break
            else:
                low, high = sorted(sorted(seen, key=lambda code: abs(seen[code] - target))[:2])
            slope = (seen[high] - seen[low]) / (high - low)
            if slope <= 0:
                raise BenchError("the ring frequency does not rise with the band code")
            guess = min(max(int(round(low + (target - seen[low]) / slope)), 0), top)
            if below and above:
                guess = min(max(guess, low + 1), high - 1)
            elif guess in seen:
                break
            probe(guess)
        band = min(seen, key=lambda code: abs(seen[code] - target))

        points = [(FINE_MID, self.ring_frequency(band, FINE_MID)), (FINE_MID + 256, self.ring_frequency(band, FINE_MID + 256))]
        gain = (points[1][1] - points[0][1]) / 256
        if gain <= 0:
            raise BenchError(f"fine code does not raise the frequency at band {band}")
        for _ in range(2):
            code, frequency = points[-1]
            fine = int(round(code + (target - frequency) / gain))
            if not 0 <= fine < 1 << FINE_BITS:
                raise BenchError(f"{target / 1e9:.2f} GHz lies outside the fine range of band {band}")
            points.append((fine, self.ring_frequency(band, fine)))
            if points[-1][0] != points[-2][0]:
                gain = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
        return band, fine, points[-1][1], gain

    def align_delays(self, codes=(0, ALIGN_MID, (1 << ALIGN_BITS) - 1)):
        """ref to refd at each code, align_delay alone at this ratio's modulus, loaded as in the IP."""
        delays = {}
        half = float(os.environ["SIGNOFF_VDD"]) / 2
        for code in codes:
            levels = bits("align", code, ALIGN_BITS) | self.mod
            deck = self.head(f"pemtick align_delay at code {code}") + "\n".join([
                self.driven("ref", [(0, 0), (1e-9, 0), (1.03e-9, 1), (6e-9, 1), (6.03e-9, 0)]),
                "xalign refd ref " + " ".join(levels) + " vdd 0 align_delay",
                "xload load refd vdd 0 sg13g2_inv_1",
                "xw_refd refd 0 cparasitic c=10f",
                self.sources(levels),
                ".save v(ref) v(refd)",
                ".tran 1p 4n 0 1p",
                ".control",
                "set filetype=binary",
                "run",
                "write align.raw",
                ".endc",
                ".end",
            ])
            waves = self.run("align", deck)
            start = measure.crossings(waves["time"], waves["v(ref)"], half, "rising")
            end = measure.crossings(waves["time"], waves["v(refd)"], half, "rising")
            if not len(start) or not len(end):
                raise BenchError("align_delay passed no edge")
            delays[code] = end[0] - start[0]
        return delays

    # RESTART

    def section(self, name, codes, state, vcc):
        """The IP less the tracking logic, hold and rst from the release block, the dividers forced to a state.
        The converter's outputs each drive a kit inverter as the logic's input. Without the converter,
        refd and div each drive a kit inverter instead."""
        _, body = top_cell()
        if not self.converter:
            body = [line for line in body if not line.lower().startswith("xp2d ")]
        edges = [FIRST_EDGE + k * T_REF for k in range(READINGS + 1)]
        # At ss the divided edge comes up to 1.2 ns after its reference edge, and its conversion 2.4 ns later
        stop = edges[-1] + (4.5e-9 if self.converter else 2.0e-9)
        ref_points = [(0.0, 0)]
        for edge in edges:
            ref_points += [(edge, 0), (edge + EDGE, 1), (edge + T_REF / 2, 1), (edge + T_REF / 2 + EDGE, 0)]
        loads = ([f"x{net}_load {net}_load {net} vbench 0 sg13g2_inv_1" for net in LOGIC_INPUTS] if self.converter
                 else ["xdiv_load div_load div vbench 0 sg13g2_inv_1", "xrefd_load refd_load refd vbench 0 sg13g2_inv_1"])
        saved = SAVED + (LOGIC_INPUTS if self.converter else [])
        # The held ring and the balanced ring are each a poor starting point at some bands, and at 3.2 GHz
        # at tt both once lost the bandgap in Newton, so a third start takes more gmin and source steps.
        # With the release block in the deck the held start also failed at N = 20 and went to NaN at N = 24
        # (tt), and 1 TOhm from every node to ground let gmin stepping finish. It draws about 1 pA a node.
        shunt = ".options rshunt=1e12"
        starts = ([shunt], [shunt, ".ic v(hold)=0"], [".options itl1=500 gminsteps=100 srcsteps=100"])
        title = f"pemtick restart at N = {self.ratio} from divider state {state[0]}{state[1]}"
        decks = [self.head(title) + "\n".join([
            "vvss vss 0 0",
            *body,
            *loads,
            "xrelease hold rst ref arm en mod0 mod1 vdd vss release",
            "cclk_p clk_p 0 100f",
            "cclk_n clk_n 0 100f",
            self.sources(codes | self.mod | {"skip": 0, "inj_en": 1, "gate_en": 1, "en": 1}),
            self.driven("ref", ref_points),
            self.driven("arm", [(0, 0), (ARM_RISE, 0), (ARM_RISE + EDGE, 1)]),
            self.bias_clamp(),
            divider_state(*state, vcc),
            *start,
            ".save " + " ".join(f"v({net})" for net in saved),
            f".tran {self.step:.4e} {stop:.6e} 0 {self.step:.4e}",
            ".control",
            "set filetype=binary",
            "run",
            f"write {name}.raw",
            ".endc",
            ".end",
        ]) for start in starts]
        return self.run_section(name, decks), edges

    def run_section(self, name, decks):
        """run_either, and where the last start stops on a vanishing time step, every start once more with the
        shunt and ten times the default gmin. Some divider states lose the bias block's HBTs to NaN in gmin
        and source stepping from all three starts, and that form finds their operating point."""
        try:
            return self.run_either(name, decks)
        except BenchError:
            if "timestep too small" not in (self.folder / f"{name}.log").read_text(errors="replace").lower():
                raise
        print(f"note: {name} stopped on a vanishing time step; running it again with .options {SECOND_FORM}", file=sys.stderr)
        print(f"{name}_second_form = 1")
        return self.run_either(name, [re.sub(r"(?m)^\.tran ", f".options {SECOND_FORM}\n.tran ", deck, count=1) for deck in decks])


def first_crossing(time, value, level, edge, after):
    found = measure.crossings(time, value, level, edge)
    found = found[found > after]
    if len(found) == 0:
        raise BenchError(f"no {edge} edge after {after * 1e9:.3f} ns")
    return float(found[0])


def restart_figures(label, waves, edges, state, bench, vdd, readings_wanted):
    """Figures of one restart. Times against refd are positive where div comes late."""
    time = waves["time"]
    ref_edge = first_crossing(time, waves["v(ref)"], vdd / 2, "rising", FIRST_EDGE - 0.1e-9)
    release = first_crossing(time, waves["v(hold)"], vdd / 2, "falling", ARM_RISE)
    reset_end = first_crossing(time, waves["v(rst)"], vdd / 2, "falling", ARM_RISE)
    print(f"{label}_hold_delay_ps = {(release - ref_edge) * 1e12:.1f}")
    print(f"{label}_reset_delay_ps = {(reset_end - ref_edge) * 1e12:.1f}")

    pairs = {"first": ("v(d1_p)", "v(d1_n)"), "second": ("v(d2_p)", "v(d2_n)")}
    for number, (which, (positive, negative)) in enumerate(pairs.items()):
        forced = steady_state(time, waves[positive], waves[negative], *STATE_CHECK, SWING_MARGIN)
        if forced != state[number]:
            raise BenchError(f"{label}: the {which} divider started at {forced}, not {state[number]}")
        reset = steady_state(time, waves[positive], waves[negative], release - 0.3e-9, release, SWING_MARGIN)
        print(f"{label}_start_{which} = {forced}")
        print(f"{label}_reset_{which} = {reset}")

    ring = measure.crossings(time, waves["v(op2)"] - waves["v(on2)"], 0.0, "rising")
    stages = [measure.crossings(time, waves["v(d1_p)"] - waves["v(d1_n)"], 0.0, "rising"),
              measure.crossings(time, waves["v(d2_p)"] - waves["v(d2_n)"], 0.0, "rising"),
              measure.crossings(time, waves["v(ck4)"], vdd / 2, "rising")]
    divided = measure.crossings(time, waves["v(div)"], vdd / 2, "rising")
    count, launch, edge = first_divided_edge(release, ring, stages, divided)
    after = ring[ring > release]
    print(f"{label}_first_edge = {count}")
    print(f"{label}_first_period_ps = {(after[1] - after[0]) * 1e12:.1f}")
    print(f"{label}_chain_latency_ps = {(edge - launch) * 1e12:.1f}")

    # Each divided edge against the nearest refd edge, and against ref
    refd_edges = measure.crossings(time, waves["v(refd)"], vdd / 2, "rising")
    ref_edges = measure.crossings(time, waves["v(ref)"], vdd / 2, "rising")
    divided = divided[divided > release][:readings_wanted]
    if len(divided) < readings_wanted:
        raise BenchError(f"{label}: {len(divided)} divided edges where {readings_wanted} were needed")
    offsets = [float(d - refd_edges[np.argmin(np.abs(refd_edges - d))]) for d in divided]
    to_ref = [float(d - ref_edges[ref_edges < d][-1]) for d in divided]
    refd_delay = float(np.median([r - ref_edges[ref_edges < r][-1] for r in refd_edges if r > ref_edges[0]]))
    for number, (offset, late) in enumerate(zip(offsets, to_ref), 1):
        print(f"{label}_edge_{number}_refd_to_div_ps = {offset * 1e12:.2f}")
        print(f"{label}_edge_{number}_ref_to_div_ps = {late * 1e12:.2f}")
    print(f"{label}_ref_to_refd_ps = {refd_delay * 1e12:.2f}")
    # Where the readings head, by Aitken's extrapolation of the last three, when they still move
    settled = 0.0
    moves = np.diff(to_ref[-3:])
    if len(moves) == 2 and abs(moves[1]) > 1e-12 and abs(moves[1]) < abs(moves[0]):
        settled = -moves[1] ** 2 / (moves[1] - moves[0])
    print(f"{label}_settled_ref_to_div_ps = {(to_ref[-1] + settled) * 1e12:.2f}")
    print(f"{label}_first_error_ps = {(to_ref[0] - to_ref[-1] - settled) * 1e12:.2f}")

    # Free-running period before the last injection
    centres = injection_centres(time, waves["v(inj_p)"], waves["v(inj_n)"])
    free = ring[(ring > centres[-1] - 7 * bench.period) & (ring < centres[-1] - bench.period)]
    if len(free) < 5:
        raise BenchError(f"{label}: too few ring edges before the last injection")
    period = float(np.mean(np.diff(free)))
    print(f"{label}_free_period_ps = {period * 1e12:.3f}")

    if bench.converter:
        readings = conversions(time, vdd, waves["v(refd)"], waves["v(div)"], waves["v(update)"],
                               waves["v(sign)"], [waves[f"v(mag{k})"] for k in range(6)], release, readings_wanted)
        # The reset counter holds div high through the release cycle, so its refd edge has no divided
        # partner and the first divided edge ends that conversion instead of its own
        for number, reading in enumerate(readings, 1):
            print(f"{label}_reading_{number}_paired = {int(reading['paired'])}")
            print(f"{label}_reading_{number}_sign = {reading['sign']}")
            print(f"{label}_reading_{number}_mag = {reading['magnitude']}")
        print(f"{label}_bubbles = {sum(not reading['thermometer'] for reading in readings)}")
    sys.stdout.flush()
    return {"settled_offset": offsets[-1] + settled, "period": period, "refd_delay": refd_delay}


def restart_ratio(ratio, states, converter, vdd, vcc):
    bench = RestartBench(ratio, converter)
    tag = f"n{ratio}"
    margins = {}

    def print_null(label, null):
        print(f"{label}_null_delay_ps = {null['delay'] * 1e12:.2f}")
        print(f"{label}_null_code = {null['code']:.1f}")
        print(f"{label}_null_margin_low_ps = {null['margin_low'] * 1e12:.2f}")
        print(f"{label}_null_margin_high_ps = {null['margin_high'] * 1e12:.2f}")
        margins[label] = min(null["margin_low"], null["margin_high"])

    bench.bias_point()
    band, fine, frequency, gain = bench.preset_band_fine()
    print(f"{tag}_band = {band}")
    print(f"{tag}_fine = {fine}")
    print(f"{tag}_ring_ghz = {frequency / 1e9:.5f}")
    print(f"{tag}_fine_gain_khz = {gain / 1e3:.3f}")

    # ALIGN RANGE AT THIS MODULUS
    delays = bench.align_delays()
    last = (1 << ALIGN_BITS) - 1
    step = (delays[last] - delays[0]) / last
    print(f"{tag}_align_insertion_ps = {delays[0] * 1e12:.2f}")
    print(f"{tag}_align_mid_ps = {delays[ALIGN_MID] * 1e12:.2f}")
    print(f"{tag}_align_end_ps = {delays[last] * 1e12:.2f}")
    print(f"{tag}_align_step_ps = {step * 1e12:.4f}")

    # PRESET RUN
    # From state 00 at mid align: the null against this modulus's ends of the line, and the section's own
    # free-running period for the fine code of the runs that follow
    codes = bits("band", band, BAND_BITS) | bits("fine", fine, FINE_BITS) | bits("align", ALIGN_MID, ALIGN_BITS)
    label = f"{tag}_preset"
    waves, edges = bench.section(label, codes, (0, 0), vcc)
    result = restart_figures(label, waves, edges, (0, 0), bench, vdd, READINGS)
    null = null_in_line(delays[0], delays[last], delays[ALIGN_MID], result["settled_offset"], 1 << ALIGN_BITS)
    print(f"{tag}_load_shift_ps = {(result['refd_delay'] - delays[ALIGN_MID]) * 1e12:.2f}")
    print_null(label, null)
    align = min(max(int(round(null["code"])), 0), last)
    fine += int(round((result["period"] - bench.period) / bench.period * (ratio / T_REF) / gain))
    if not 0 <= fine < 1 << FINE_BITS:
        raise BenchError(f"{label}: the section's free-running frequency lies outside the fine range")
    waves = None

    # RESTART FROM EACH STATE
    for state in states:
        codes = bits("band", band, BAND_BITS) | bits("fine", fine, FINE_BITS) | bits("align", align, ALIGN_BITS)
        label = f"{tag}_state_{state[0]}{state[1]}"
        print(f"{label}_align = {align}")
        print(f"{label}_fine = {fine}")
        waves, edges = bench.section(label, codes, state, vcc)
        result = restart_figures(label, waves, edges, state, bench, vdd, READINGS)
        null = null_in_line(delays[0], delays[last], delays[0] + align * step, result["settled_offset"], 1 << ALIGN_BITS)
        print_null(label, null)
        waves = None

    # The preset run takes its fine code from the lighter tuning decks, so the state runs, at the section's
    # own trim, give the null where there are any
    judged = [value for label, value in margins.items() if not label.endswith("_preset")] or list(margins.values())
    print(f"{tag}_null_margin_ps = {min(judged) * 1e12:.2f}")
    failed = min(judged) < NULL_MARGIN
    if failed:
        print(f"{tag}: the null lies less than {NULL_MARGIN * 1e12:.0f} ps inside the align line", file=sys.stderr)
    return failed


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcc = float(os.environ["SIGNOFF_VCC"])
    corner = os.environ.get("SIGNOFF_CORNER", "")

    # PEMTICK_RESTART_RATIOS and PEMTICK_RESTART_STATES pick runs while designing (an empty list of states
    # leaves the preset run alone); PEMTICK_RESTART_CONVERTER=0 leaves the converter out, for the null and
    # the start-up error alone at about half the CPU. PEMTICK_RESTART_READINGS adds reference cycles where
    # the readings still move at the third.
    ratios = [int(ratio) for ratio in os.environ.get("PEMTICK_RESTART_RATIOS", "20,32").split(",")]
    default = "00,01,10,11" if corner == "tt" else "00"
    states = [(int(text[0]), int(text[1])) for text in os.environ.get("PEMTICK_RESTART_STATES", default).split(",") if text]
    converter = os.environ.get("PEMTICK_RESTART_CONVERTER", "1") != "0"
    global READINGS
    READINGS = int(os.environ.get("PEMTICK_RESTART_READINGS", READINGS))
    failed = [ratio for ratio in ratios if restart_ratio(ratio, states, converter, vdd, vcc)]

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    if failed:
        raise BenchError(f"the null lies less than {NULL_MARGIN * 1e12:.0f} ps inside the align line at N = {', '.join(map(str, failed))}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError) as error:
        print(f"restart bench failed: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Characterisation of every analog block at the corner for the loop model and the jitter estimate,
then the model's scenarios. Every figure comes from the schematics; the jitter is an estimate from
device noise and simulated sensitivities."""

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pemtick import characterise, jitter, measure  # noqa: E402
from pemtick.loop_figures import free_period, injection_centres, secant_trim  # noqa: E402
from pemtick.netlist import bits, top_cell  # noqa: E402
from pemtick.raw import _read, read_operating_point, read_raw  # noqa: E402
from pemtick.restart import conversions  # noqa: E402
from pemtick.settling import divider_timing  # noqa: E402

RATIO = 32
T_REF = 10e-9
F_REF = 1 / T_REF
TARGET = RATIO * F_REF
T_RING = 1 / TARGET
BAND_BITS, FINE_BITS, ALIGN_BITS = 6, 11, 9
FINE_MID = 1 << (FINE_BITS - 1)
ALIGN_MID = 1 << (ALIGN_BITS - 1)

TUNING_BANDS = (0, 9, 18, 27, 36, 45, 54, 63)
FINE_PROBE = 256                 # fine codes between the two points of the gain
TEMP_STEP = 10.0
TUNING_STOP = 5e-9
TUNING_AFTER = 2.2e-9

FIRST_EDGE = 2e-9                # reference edge that releases the ring
SETTLE_PULSES = 3                # at ff the release left the ring 135 ps from the null, beyond the fit's reach
REF_DELAYS = (0,) * (1 + SETTLE_PULSES) + (40e-12, 0, -20e-12, 0, 10e-12)   # steps of +40, -40, -20, +20 and +10 ps
INJECTION_TAIL = 3.5e-9
TRIM_START = 10e-9               # the free-running period settles to 0.05 ps about 10 ns after hold falls
TRIM_STOP = 16e-9
TRIM_SPAN = 192                  # second trim code below the first, as in the loop bench

CONVERSION = 4.5e-9
CONVERSION_HIGH = 2.6e-9         # update ends about 2.3 ns after the later input edge at tt
CONVERSION_START = 5e-9          # the converter's own start-up holds update high for about 3.5 ns
# The divided input reaches the converter about 14 ps behind refd at tt, so the sweep covers both sides widely
CONVERTER_TIMES = (30e-12, -30e-12, -25e-12, -20e-12, -16e-12, -12e-12, -8e-12, -5e-12, -2e-12, 0.0, 2e-12, 5e-12,
                   8e-12, 12e-12, 16e-12, 20e-12, 25e-12, 34e-12)
PRESET_CONVERSIONS = 2           # the first two set every latch and are not read

KICKS = 20
KICK_SPACING = 4                 # ring periods between kicks
KICK_CHARGE = 2e-15
KICK_WIDTH = 10e-12
KICK_START = 2.2e-9
SWING_AFTER = 1.4e-9             # the ring is released at 0.73 ns

WAKE_EDGE = 10e-9
WAKE_STOP = 1e-6
WAKE_STOP_STIFF = 2e-6
STIFF_OPTIONS = "rshunt=1e12 itl4=40"
STANDBY_CYCLES = 30
STANDBY_OFF = 0.5e-9              # en falls; the output stages' tails still draw 255 uA 60 ns later at tt
STANDBY_FROM = 1e-9 + 20 * T_REF
STANDBY_HOLDS = ([(0, 1)], [(0, 0), (0.05e-9, 0), (0.08e-9, 1)])

NOISE_LOW, NOISE_HIGH = 1e5, 5e7    # the specification's integration band
NOISE_SWEEP = (1e4, 2e10)

OUTPUTS = {"clk_p", "clk_n", "sign", "mag0", "mag1", "mag2", "mag3", "mag4", "mag5", "update", "div", "refd",
           "inj_p", "inj_n", "op2", "on2"}
SUPPLIES = {"vcc", "vdd", "vss"}
CONTROLS = {"ref", "skip", "inj_en", "hold", "rst", "mod0", "mod1", "gate_en", "en"}
CODE = re.compile(r"(band|fine|align)\d+")
HOLD_STARTS = ([(0, 1), (0.7e-9, 1), (0.73e-9, 0)], [(0, 0), (0.05e-9, 0), (0.08e-9, 1), (0.7e-9, 1), (0.73e-9, 0)])
RING_ONLY = ("xp2d", "xalign", "xdiv2", "xc2c", "xcount")
TAPS = ("op1", "on1", "op2", "on2", "op3", "on3")


class BenchError(RuntimeError):
    pass


def used_cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def instance(line):
    return line.split()[0].lower()


class Bench:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vcc = float(os.environ["SIGNOFF_VCC"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set: run this bench through signoff") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"missing input: {path}")
        for stale in self.folder.glob("*.raw"):
            stale.unlink()
        self.vt = jitter.BOLTZMANN_OVER_CHARGE * (self.temp + 273.15)
        self.ports, self.body = top_cell()
        unknown = [port for port in self.ports
                   if port not in OUTPUTS | SUPPLIES | CONTROLS and not CODE.fullmatch(port)]
        if unknown:
            raise BenchError(f"circuits/pemtick.sp has ports that this bench does not drive: {', '.join(unknown)}")
        self.clamp = {}
        self.cpu = {}

    # DECKS

    def head(self, title, temp=None):
        return "\n".join([
            title,
            f'.include "{self.header if temp is None else self.header_at(temp)}"',
            f'.include "{self.netlist}"',
            f'.include "{ROOT}/circuits/p2d.sp"',
            "vvcc vcc 0 {vcc}",
            "vvdd vdd 0 {vdd}",
            "vbench vbench 0 {vdd}",
            "vvss vss 0 0",
            "",
        ])

    def header_at(self, temp):
        """A copy of the corner's header at another temperature."""
        text = self.header.read_text()
        lines = re.findall(r"(?im)^\.temp\s+\S+\s*$", text)
        if len(lines) != 1:
            raise BenchError(f"the header holds {len(lines)} .temp lines where one was expected")
        path = self.folder / f"header_{temp:+.0f}.spice".replace("+", "p").replace("-", "m")
        path.write_text(text.replace(lines[0], f".temp {temp:.2f}"))
        return path

    def run(self, name, deck, kind="tran"):
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        log = self.folder / f"{name}.log"
        before = used_cpu()
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=out, stderr=subprocess.STDOUT)
        self.cpu[name] = self.cpu.get(name, 0.0) + used_cpu() - before
        text = log.read_text(errors="replace")
        trouble = re.findall(r"(?im)^.*\b(error|could not find|no such|singular|timestep too small)\b.*$", text)
        if done.returncode or trouble:
            raise BenchError(f"ngspice failed in {name}: {trouble[:3] or done.returncode}; see {log}")
        raws = sorted(self.folder.glob(f"{name}*.raw"))
        if not raws:
            raise BenchError(f"{name} wrote no results; see {log}")
        if kind == "tran":
            return read_raw(self.folder / f"{name}.raw")
        if kind == "op":
            return read_operating_point(self.folder / f"{name}.raw")
        return {raw.stem: _read(raw) for raw in raws}

    def run_either(self, name, decks):
        """Run the first deck whose operating point converges; the held and the balanced ring are both poor
        starting points at some bands."""
        for attempt, deck in enumerate(decks):
            try:
                return self.run(name, deck)
            except BenchError:
                text = (self.folder / f"{name}.log").read_text(errors="replace")
                if "Transient op failed" not in text or attempt == len(decks) - 1:
                    raise
                print(f"note: {name} found no operating point from start {attempt + 1}; trying the next", file=sys.stderr)

    def run_stiff(self, name, decks, retry=None):
        """run_either, then the retry decks if the run stops on a vanishing time step. The bias block's and
        output gate's HBTs stopped the wake-up and standby runs so at some corners, while their first form
        ran through at others, so that form stays the first. Without retry decks the first ones run again
        with a shunt on every node and forty Newton iterations a point."""
        try:
            return self.run_either(name, decks)
        except BenchError:
            if "timestep too small" not in (self.folder / f"{name}.log").read_text(errors="replace").lower():
                raise
        # 1 TOhm from every node to ground draws about 1 pA a node
        retry = retry or [re.sub(r"(?m)^\.tran ", f".options {STIFF_OPTIONS}\n.tran ", deck, count=1) for deck in decks]
        print(f"note: {name} stopped on a vanishing time step; running its second form", file=sys.stderr)
        return self.run_either(name, retry)

    def driven(self, net, points):
        """A bench control through a kit buffer on the bench supply, so the IP sees real edges."""
        pairs = " ".join(f"{time:.6e} {{vdd*{level}}}" for time, level in points)
        return f"v{net}_src {net}_src 0 pwl({pairs})\nx{net}_drv {net} {net}_src vbench 0 sg13g2_buf_2"

    def section(self, exclude, levels, driven=None, rename=None):
        """Body lines of the IP less the excluded instances, with every control that they use set."""
        driven = driven or {}
        kept = [line for line in self.body if instance(line) not in exclude and not instance(line).startswith("xw_")]
        if rename:
            kept = [rename(line) for line in kept]
        used = {net for line in kept for net in line.split()[1:] if "=" not in net}
        wires = [line for line in self.body if instance(line).startswith("xw_") and line.split()[1] in used]
        missing = sorted(net for net in used if (net in CONTROLS or CODE.fullmatch(net))
                         and net not in levels and net not in driven)
        if missing:
            raise BenchError(f"controls left open: {', '.join(missing)}")
        lines = kept + wires
        lines += [f"v{net} {net} 0 {{vdd*{level}}}" for net, level in levels.items() if net in used]
        lines += [self.driven(net, points) for net, points in driven.items() if net in used]
        names = {instance(line) for line in kept}
        if "xbuf" in names:
            lines += ["cclk_p clk_p 0 100f", "cclk_n clk_n 0 100f"]
        if "xp2d" not in names:
            if "div" in used:
                lines.append("xdiv_load div_load div vdd 0 sg13g2_inv_1")
            if "refd" in used:
                lines.append("xrefd_load refd_load refd vdd 0 sg13g2_inv_1")
        return "\n".join(lines)

    @staticmethod
    def codes(band, fine, align=ALIGN_MID):
        return bits("band", band, BAND_BITS) | bits("fine", fine, FINE_BITS) | bits("align", align, ALIGN_BITS)

    def clamp_lines(self, keyword=".ic"):
        items = list(self.clamp.items())
        return "\n".join(f"{keyword} " + " ".join(f"v({node})={value:.6g}" for node, value in items[start:start + 8])
                         for start in range(0, len(items), 8))

    @staticmethod
    def control(*lines):
        return "\n".join([".control", "set filetype=binary", *lines, ".endc", ".end"])

    # BIAS POINT

    def bias_point(self):
        """Operating point of the bias block alone, each output into an NMOS diode. The larger decks clamp
        the bandgap's nodes to it while they find their own operating point."""
        line = next((line for line in self.body if instance(line) == "xbias"), None)
        if line is None:
            raise BenchError("circuits/pemtick.sp has no xbias instance")
        outputs = [net for net in line.split()[1:-1] if net not in SUPPLIES | {"en", "vswing"}]
        deck = self.head("pemtick bias operating point") + "\n".join([
            line,
            "ven en 0 {vdd}",
            *[f"xload_{net} {net} {net} 0 0 sg13_lv_nmos w=1.25u l=0.5u ng=1 ad=4.25e-13 as=4.25e-13 "
              "pd=3.18e-06 ps=3.18e-06 m=1" for net in outputs],
            self.control("op", "write bias_op.raw all"),
        ])
        point = self.run("bias_op", deck, kind="op")
        self.clamp = {match[1]: value for key, value in point.items()
                      if (match := re.fullmatch(r"v\((xbias\.[^()#]+)\)", key)) and not match[1].endswith(".dt")}
        if len(self.clamp) < 10:
            raise BenchError("the bias operating point holds too few nodes")

    # TUNING

    def ring_deck(self, title, band, fine, hold_points, extra=(), temp=None):
        levels = self.codes(band, fine) | {"ref": 0, "skip": 1, "inj_en": 1, "rst": 0, "gate_en": 1, "en": 1, "mod0": 1, "mod1": 1}
        return self.head(title, temp) + "\n".join([
            self.section(RING_ONLY, levels, {"hold": hold_points}),
            self.clamp_lines(),
            *extra,
        ])

    def ring_point(self, band, fine, temp=None):
        step = T_RING / 50
        decks = [self.ring_deck("pemtick ring tuning point", band, fine, start, [
            ".save v(op2) v(on2)",
            f".tran {step:.4e} {TUNING_STOP:.4e} 0 {step:.4e}",
            self.control("run", "write ring.raw"),
        ], temp) for start in HOLD_STARTS]
        waves = self.run_either("ring", decks)
        return characterise.ring_frequency(waves["time"], waves["v(op2)"] - waves["v(on2)"], TUNING_AFTER), None

    def tuning(self):
        frequencies = [self.ring_point(band, FINE_MID)[0] for band in TUNING_BANDS]
        band = characterise.band_for(TUNING_BANDS, frequencies, TARGET)
        low = self.ring_point(band, FINE_MID - FINE_PROBE // 2)[0]
        high = self.ring_point(band, FINE_MID + FINE_PROBE // 2)[0]
        centre = math.sqrt(low * high)
        gain = characterise.relative_slope(FINE_MID - FINE_PROBE // 2, low, FINE_MID + FINE_PROBE // 2, high, centre)
        if gain <= 0:
            raise BenchError(f"the fine code does not raise the frequency at band {band}")
        fine = int(round(FINE_MID + math.log(TARGET / centre) / gain))
        if not 0 <= fine < 1 << FINE_BITS:
            raise BenchError(f"3.2 GHz lies outside the fine range of band {band}")
        cold = self.ring_point(band, fine, temp=self.temp - TEMP_STEP)[0]
        hot = self.ring_point(band, fine, temp=self.temp + TEMP_STEP)[0]
        return {
            "bands": list(TUNING_BANDS), "frequencies": frequencies, "band": band, "fine": fine, "fine_rel": gain,
            "temp_rel": characterise.relative_slope(-TEMP_STEP, cold, TEMP_STEP, hot, math.sqrt(cold * hot)),
        }

    # INJECTION

    def restarted(self, name, band, fine, delays, stop_after):
        """The oscillator and divider section released at a reference edge, with the reference edges
        delayed by `delays`, until `stop_after` past the last edge."""
        edges = [FIRST_EDGE + index * T_REF + delay for index, delay in enumerate(delays)]
        ref_points = [(0.0, 0)]
        for edge in edges:
            ref_points += [(edge, 0), (edge + 30e-12, 1), (edge + T_REF / 2, 1), (edge + T_REF / 2 + 30e-12, 0)]
        levels = self.codes(band, fine) | {"skip": 0, "inj_en": 1, "mod0": 1, "mod1": 1, "gate_en": 1, "en": 1}
        rst = [(0, 1), (FIRST_EDGE - 0.5e-9, 1), (FIRST_EDGE - 0.47e-9, 0)]
        starts = ([(0, 1), (FIRST_EDGE, 1), (FIRST_EDGE + 30e-12, 0)],
                  [(0, 0), (0.05e-9, 0), (0.08e-9, 1), (FIRST_EDGE, 1), (FIRST_EDGE + 30e-12, 0)])
        saved = ["op2", "on2", "inj_p", "inj_n", "ref", "div", "ck4", "d1_p", "d1_n", "d2_p", "d2_n"]
        step = T_RING / 50
        decks = [self.head("pemtick restarted oscillator and divider section") + "\n".join([
            self.section(("xp2d", "xalign"), levels, {"ref": ref_points, "hold": start, "rst": rst}),
            self.clamp_lines(),
            ".save " + " ".join(f"v({net})" for net in saved),
            f".tran {step:.4e} {edges[-1] + stop_after:.6e} 0 {step:.4e}",
            self.control("run", f"write {name}.raw"),
        ]) for start in starts]
        return self.run_either(name, decks), edges

    def section_fine(self, band, fine):
        """Fine code that puts the section's own free-running ring on 3.2 GHz. The section's loads differ
        from the tuning deck's, and the ring runs slow for about 10 ns after hold falls, so two free-running
        runs of the section at codes TRIM_SPAN apart, timed once the period has settled, give the code and
        the section's own gain, as in the loop bench."""
        codes = (fine, fine - TRIM_SPAN if fine >= TRIM_SPAN else fine + TRIM_SPAN)
        periods = []
        for number, code in enumerate(codes):
            waves, edges = self.restarted(f"trim{number}", band, code, (0,), TRIM_STOP)
            ring = measure.crossings(waves["time"], waves["v(op2)"] - waves["v(on2)"], 0.0, "rising")
            periods.append(free_period(ring, edges[0] + TRIM_START, edges[0] + TRIM_STOP))
        trimmed, gain = secant_trim(codes, periods, T_RING)
        if not 0 <= trimmed < 1 << FINE_BITS:
            raise BenchError("the section's free-running frequency lies outside the fine range")
        return trimmed, periods, gain

    def injection(self, band, fine):
        """The section restarted at a reference edge, then the reference stepped by known amounts."""
        waves, edges = self.restarted("injection", band, fine, REF_DELAYS, INJECTION_TAIL)

        time = waves["time"]
        ring = measure.crossings(time, waves["v(op2)"] - waves["v(on2)"], 0.0, "rising")
        centres = injection_centres(time, waves["v(inj_p)"], waves["v(inj_n)"])
        ref = measure.crossings(time, waves["v(ref)"], self.vdd / 2, "rising")
        if len(centres) != len(edges) or len(ref) != len(edges):
            raise BenchError(f"{len(centres)} pulses and {len(ref)} reference edges where {len(edges)} were expected")
        clean = ring[(ring > centres[1] - T_REF / 2) & (ring < centres[1] - T_RING)]
        if clean.size < 6:
            raise BenchError("too few free-running ring edges before the second pulse")
        frequency = (clean.size - 1) / (clean[-1] - clean[0])
        # The pulse at release has no free-running edges before it, and the next ones pull the ring in
        response = characterise.injection_response(ring, centres[1 + SETTLE_PULSES:], ref, frequency)
        chain = divider_timing(waves, self.vdd, edges[-2])

        # Slew of ref at the pulse generator's input, for its timing noise
        slope = np.gradient(waves["v(ref)"], time)
        slew = float(np.interp(ref[1], time, slope))
        return {**response, "latency": chain["latency"], "frequency": frequency, "ref_slew": slew,
                "fine": fine}

    # CONVERTER

    def converter(self):
        """The converter driven through kit buffers and the parent's wire loads at known refd-to-div times."""
        refd, div = [(0.0, 0)], [(0.0, 0)]
        for index, difference in enumerate(CONVERTER_TIMES):
            start = CONVERSION_START + index * CONVERSION
            refd += [(start, 0), (start + 30e-12, 1), (start + CONVERSION_HIGH, 1), (start + CONVERSION_HIGH + 30e-12, 0)]
            div += [(start + difference, 0), (start + difference + 30e-12, 1),
                    (start + CONVERSION_HIGH, 1), (start + CONVERSION_HIGH + 30e-12, 0)]
        stop = CONVERSION_START + len(CONVERTER_TIMES) * CONVERSION
        line = next((line for line in self.body if instance(line) == "xp2d"), None)
        if line is None:
            raise BenchError("circuits/pemtick.sp has no xp2d instance")
        wires = [wire for wire in self.body if instance(wire).startswith("xw_") and wire.split()[1] in ("refd", "div")]
        saved = ["refd", "div", "update", "sign", *[f"mag{k}" for k in range(6)]]
        deck = self.head("pemtick converter transfer curve") + "\n".join([
            line,
            *wires,
            self.driven("refd", refd),
            self.driven("div", div),
            ".save " + " ".join(f"v({net})" for net in saved),
            f".tran 1e-12 {stop:.6e} 0 20e-12",
            self.control("run", "write converter.raw"),
        ])
        waves = self.run("converter", deck)
        time = waves["time"]
        readings = conversions(time, self.vdd, waves["v(refd)"], waves["v(div)"], waves["v(update)"], waves["v(sign)"],
                               [waves[f"v(mag{k})"] for k in range(6)], CONVERSION_START - 0.5e-9, len(CONVERTER_TIMES))
        readings = readings[PRESET_CONVERSIONS:]
        if not all(reading["thermometer"] for reading in readings):
            raise BenchError("a converter reading is not a thermometer code")
        curve = characterise.converter_curve([(r["refd_to_div"], r["sign"], r["magnitude"]) for r in readings])

        # Later input edge to the rise of update
        update = measure.crossings(time, waves["v(update)"], self.vdd / 2, "rising")
        refd_edges = measure.crossings(time, waves["v(refd)"], self.vdd / 2, "rising")
        latencies = []
        for reading in readings:
            later = max(reading["divided_edge"], reading["divided_edge"] - reading["refd_to_div"])
            following = update[update > later]
            if following.size == 0:
                raise BenchError("no update after a conversion")
            latencies.append(following[0] - later)
        if refd_edges.size != len(CONVERTER_TIMES):
            raise BenchError("the converter run lost a refd edge")
        return {**curve, "latency": float(np.median(latencies)), "readings": readings}

    # ALIGN LINE

    def align(self):
        """align_delay alone, at both ends of its code at N = 32 and at code 0 for the other moduli."""
        line = next((line for line in self.body if instance(line) == "xalign"), None)
        if line is None:
            raise BenchError("circuits/pemtick.sp has no xalign instance")
        moduli = "mod0" in line.split() and "mod1" in line.split()
        settings = [(0, 3), ((1 << ALIGN_BITS) - 1, 3)] + ([(0, 0), (0, 1), (0, 2)] if moduli else [])
        edges = [2e-9 + index * T_REF for index in range(len(settings))]
        ref = [(0.0, 0)]
        for edge in edges:
            ref += [(edge, 0), (edge + 30e-12, 1), (edge + T_REF / 2, 1), (edge + T_REF / 2 + 30e-12, 0)]
        levels = {}
        for index, (code, mod) in enumerate(settings):
            change = edges[index] - T_REF / 4
            for net, level in (bits("align", code, ALIGN_BITS) | bits("mod", mod, 2)).items():
                levels.setdefault(net, []).append((change, level))
        sources = []
        for net, points in levels.items():
            pairs = [f"0 {{vdd*{points[0][1]}}}"]
            for (change, level), (_, previous) in zip(points[1:], points[:-1]):
                pairs += [f"{change:.6e} {{vdd*{previous}}}", f"{change + 30e-12:.6e} {{vdd*{level}}}"]
            sources.append(f"v{net} {net} 0 pwl({' '.join(pairs)})")
        wires = [wire for wire in self.body if instance(wire).startswith("xw_") and wire.split()[1] in ("ref", "refd")]
        stop = edges[-1] + T_REF / 2
        deck = self.head("pemtick align line") + "\n".join([
            line,
            *wires,
            *sources,
            self.driven("ref", ref),
            "xrefd_load refd_load refd vdd 0 sg13g2_inv_1",
            ".save v(ref) v(refd)",
            f".tran 1e-12 {stop:.6e} 0 5e-12",
            self.control("run", "write align.raw"),
        ])
        waves = self.run("align", deck)
        time = waves["time"]
        starts = measure.crossings(time, waves["v(ref)"], self.vdd / 2, "rising")
        ends = measure.crossings(time, waves["v(refd)"], self.vdd / 2, "rising")
        if starts.size != len(settings) or ends.size != len(settings):
            raise BenchError(f"align_delay passed {ends.size} of {len(settings)} edges")
        delays = ends - starts
        result = {"step_s": float((delays[1] - delays[0]) / ((1 << ALIGN_BITS) - 1)), "codes": 1 << ALIGN_BITS,
                  "insertion_s": float(delays[0])}
        if result["step_s"] <= 0:
            raise BenchError("align_delay does not delay more at a higher code")
        if moduli:
            result["coarse_s"] = {str(4 * (5 + mod)): float(delays[index] - delays[0])
                                  for index, (code, mod) in enumerate(settings) if index != 1}
        return result

    # WAKE-UP AND STANDBY

    def wake(self, band, fine):
        """Standby release with the ring held: bias, replica and the tails settle."""
        levels = self.codes(band, fine) | {"ref": 0, "skip": 1, "inj_en": 0, "rst": 1, "gate_en": 0, "hold": 1, "mod0": 1, "mod1": 1}
        enable = [(0, 0), (WAKE_EDGE, 0), (WAKE_EDGE + 30e-12, 1)]

        def metered(line):
            if instance(line) != "xring":
                return line
            nets = line.split()
            if "itail0" not in nets:
                raise BenchError("the ring core has no itail0 net")
            nets[nets.index("itail0")] = "itail0_ring"
            return " ".join(nets)

        decks = [self.head("pemtick wake-up from standby") + "\n".join([
            self.section(RING_ONLY, levels, {"en": enable}, rename=metered),
            "vmeter_tail itail0_ring itail0 0",
            *options,
            ".save all i(vmeter_tail)",
            f".tran 0.1e-9 {stop:.4e} 0 1e-9",
            self.control("run", "write wake.raw"),
        ]) for options, stop in (((), WAKE_STOP), ((f".options {STIFF_OPTIONS} method=gear",), WAKE_STOP_STIFF))]
        # At ss the run needs Gear integration and the tails take about 1.25 us, so its second form runs 2 us
        waves = self.run_stiff("wake", decks[:1], retry=decks[1:])
        time = waves["time"]
        self.rest = {}
        for name, values in waves.items():
            node = name[2:-1] if name.startswith("v(") else name
            if name != "time" and not name.startswith("i(") and "#" not in node and "(" not in node:
                self.rest[node] = float(values[-1])
        start = measure.crossings(time, waves["v(en)"], self.vdd / 2, "rising")
        if start.size != 1:
            raise BenchError("en did not rise once in the wake-up run")
        result = {}
        for name, key in (("bias", "v(vswing)"), ("replica", "v(vload)"), ("tails", "i(vmeter_tail)")):
            value = waves[key]
            span = abs(value[-1] - value[0])
            floor = 1e-3 if key.startswith("v(") else 1e-6
            result[name] = characterise.settle_time(time, value, start[0], max(0.01 * span, 0.01 * abs(value[-1]), floor))
        return result

    def standby(self, band, fine):
        """Supply current of the whole IP after en falls, with the reference running, block by block. Each
        block gets supplies of its own, so the table shows where the current goes. The run starts awake,
        because Newton often finds no operating point for the bandgap's off state."""
        levels = self.codes(band, fine) | {"skip": 1, "inj_en": 0, "rst": 1, "gate_en": 0, "mod0": 1, "mod1": 1}
        ref = [(0.0, 0)]
        for index in range(STANDBY_CYCLES + 1):
            edge = 1e-9 + index * T_REF
            ref += [(edge, 0), (edge + 30e-12, 1), (edge + T_REF / 2, 1), (edge + T_REF / 2 + 30e-12, 0)]
        stop = 1e-9 + STANDBY_CYCLES * T_REF
        enable = [(0, 1), (STANDBY_OFF, 1), (STANDBY_OFF + 30e-12, 0)]
        blocks = []

        def own_supplies(line):
            nets = line.split()
            name = instance(line)
            for supply in ("vcc", "vdd"):
                if supply in nets[1:]:
                    if (supply, name) not in blocks:
                        blocks.append((supply, name))
                    nets = [f"{supply}_{name}" if net == supply and index else net for index, net in enumerate(nets)]
            return " ".join(nets)

        decks = []
        for hold in STANDBY_HOLDS:
            blocks.clear()
            body = self.section((), levels, {"ref": ref, "en": enable, "hold": hold}, rename=own_supplies)
            supplies = [f"v{supply}_{name} {supply}_{name} 0 {{{supply}}}" for supply, name in blocks]
            decks.append(self.head("pemtick standby current") + "\n".join([
                body,
                *supplies,
                self.clamp_lines(),
                ".save " + " ".join(f"i(v{supply}_{name})" for supply, name in blocks),
                f".tran 1e-12 {stop:.6e} 0 200e-12",
                self.control("run", "write standby.raw"),
            ]))
        waves = self.run_stiff("standby", decks)
        time = waves["time"]
        start, end = STANDBY_FROM, time[-1]
        currents = {}
        for supply, name in blocks:
            volts = self.vcc if supply == "vcc" else self.vdd
            power = measure.average_power(time, np.full_like(time, volts), waves[f"i(v{supply}_{name})"], start, end)
            currents[f"{name}_{supply}"] = power / volts * 1e6
        return currents

    # IMPULSE SENSITIVITY AND NOISE

    def sensitivity(self, band, fine, frequency):
        """Small charge kicks into op1 (out of on1) at phases spread over the cycle, in one run. The ring's
        frequency and tap swing at the code come from the cycles before the first kick."""
        period = 1 / frequency
        kicks = [KICK_START + index * KICK_SPACING * period + index / KICKS * period for index in range(KICKS)]
        current = KICK_CHARGE / KICK_WIDTH
        points = ["0 0"]
        for moment in kicks:
            points.append(f"{moment:.6e} 0 {moment + 1e-12:.6e} {current:.6e} "
                          f"{moment + KICK_WIDTH - 1e-12:.6e} {current:.6e} {moment + KICK_WIDTH:.6e} 0")
        stop = kicks[-1] + (KICK_SPACING + 1) * period
        step = period / 200
        decks = [self.ring_deck("pemtick impulse sensitivity of the ring", band, fine, start, [
            f"ikick on1 op1 pwl({' '.join(points)})",
            ".save " + " ".join(f"v({net})" for net in TAPS),
            f".tran {step:.4e} {stop:.6e} 0 {step:.4e}",
            self.control("run", "write kicks.raw"),
        ]) for start in HOLD_STARTS]
        waves = self.run_either("kicks", decks)
        time = waves["time"]
        differential = waves["v(op1)"] - waves["v(on1)"]
        edges = measure.crossings(time, differential, 0.0, "rising")
        centres = np.array(kicks) + KICK_WIDTH / 2
        phases, sensitivity = jitter.impulse_sensitivity(edges, centres, KICK_CHARGE)

        # One clean cycle before the first kick gives the stage's switched share against phase
        clean = edges[(edges > KICK_START - 3 * period) & (edges < KICK_START)]
        if clean.size < 2:
            raise BenchError("no clean ring cycle before the first kick")
        grid = np.linspace(clean[-2], clean[-1], 256, endpoint=False)
        cycle_phases = (grid - clean[-2]) / (clean[-1] - clean[-2])
        share = jitter.switched_share(np.interp(grid, time, differential), self.vt)
        moments = jitter.sensitivity_moments(phases, sensitivity, cycle_phases, share)
        # A kick disturbs one or two periods, so the median period is the free-running one
        kicked = edges[edges > KICK_START]
        early = time < KICK_START
        swing, _ = characterise.tap_swing(time[early], {net: waves[f"v({net})"][early] for net in TAPS}, SWING_AFTER)
        return {"phases": phases, "sensitivity": sensitivity, "moments": moments, "swing": swing,
                "frequency": 1 / float(np.median(np.diff(kicked)))}

    def noise(self, band, fine):
        """.noise of the held ring with its taps shorted to AC ground, one differential output a stage.

        The DC solver finds no operating point for the ring deck from the bias clamp alone, so the deck
        starts from the held ring at the end of the wake-up run, with the same controls. The balanced
        ring (hold low) finds no operating point even from there, so only the held point is simulated."""
        state = getattr(self, "rest", None)
        if not state or any(net not in state for net in TAPS):
            raise BenchError("the noise deck needs the held ring's state from the wake-up run")
        sweep = f"dec 8 {NOISE_SWEEP[0]:.3g} {NOISE_SWEEP[1]:.3g} 1"
        lines = []
        for net in TAPS:
            lines += [f"cshort_{net} {net} ac_{net} 10n", f"vshort_{net} ac_{net} 0 0"]
        for stage in (1, 2, 3):
            lines.append(f"hstage{stage} stage{stage} 0 poly(2) vshort_op{stage} vshort_on{stage} 0 1 -1")
        levels = self.codes(band, fine) | {"ref": 0, "skip": 1, "inj_en": 1, "rst": 1, "gate_en": 0, "en": 1, "mod0": 1,
                                           "mod1": 1, "hold": 1}
        items = [(node, value) for node, value in state.items() if node not in ("itail0_ring", "en", "en_src")
                 and not node.startswith("xen_drv")]
        commands = ["op", "write op_held.raw all"]
        for stage in (1, 2, 3):
            # Each noise analysis adds a density plot and an integrated one, numbered in turn
            commands += [f"noise v(stage{stage}) vnoise_ref {sweep}", f"setplot noise{2 * stage - 1}",
                         f"write noise_held_{stage}.raw all"]
        deck = self.head("pemtick ring noise sources, held") + "\n".join([
            self.section(RING_ONLY, levels),
            *lines,
            "vnoise_ref noise_ref 0 dc 0 ac 1",
            *(".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in items[start:start + 8])
              for start in range(0, len(items), 8)),
            self.control(*commands),
        ])
        for stale in self.folder.glob("noise_held_*.raw"):
            stale.unlink()
        plots = self.run("noise_held", deck, kind="noise")
        if len(plots) != 3:
            raise BenchError(f"the noise run wrote {len(plots)} spectra where 3 were expected")
        return plots

    def pulse_noise(self):
        """Input-referred noise of the pulse generator's input chain, with ref at the level that puts refb
        at mid-rail. Over the slew of ref it gives the timing noise of the injection."""
        keep = {"xbias", "xpulse"}
        levels = {"skip": 0, "inj_en": 1, "en": 1}
        lines = [line for line in self.body if instance(line) in keep]
        taken = {net for line in lines if instance(line) == "xpulse" for net in line.split()[1:]}
        deck = self.head("pemtick pulse generator timing noise") + "\n".join([
            *lines,
            *[f"v{net} {net} 0 {{vdd*{level}}}" for net, level in levels.items()],
            "vref ref 0 dc 0 ac 1",
            *[f"xload_{net} {net} {net} 0 0 sg13_lv_nmos w=1.25u l=0.5u ng=1 ad=4.25e-13 as=4.25e-13 "
              "pd=3.18e-06 ps=3.18e-06 m=1" for net in bias_outputs(self.body) if net not in taken],
            "rinj_p inj_p 0 1g",
            "rinj_n inj_n 0 1g",
            self.clamp_lines(".nodeset"),
            # The chain sits at its trip point, where Newton needs more than the default iterations
            ".options itl1=1000",
            self.control(
                f"dc vref 0 {self.vdd:.4f} 0.5m",
                f"meas dc trip when v(xpulse.refb)={self.vdd / 2:.4f} fall=1",
                "alter vref dc = $&trip",
                "op",
                f"noise v(xpulse.refb) vref dec 8 {NOISE_SWEEP[0]:.3g} {NOISE_SWEEP[1]:.3g}",
                "setplot noise1",
                "write pulse_noise.raw all",
            ),
        ])
        plots = self.run("pulse_noise", deck, kind="noise")
        vectors = plots["pulse_noise"]
        return measure._increasing(vectors["frequency"], "frequency", 2), vectors["inoise_spectrum"] ** 2


def bias_outputs(body):
    line = next(line for line in body if instance(line) == "xbias")
    return [net for net in line.split()[1:-1] if net not in SUPPLIES | {"en", "vswing"}]


# SOURCES OF NOISE

def source_group(device):
    """Noise group of a device in the flattened ring deck, from its name (letter.instance.device...)."""
    path = device.split(".")
    top = path[1] if len(path) > 2 else ""
    if top == "xring":
        return "hbts" if path[0] == "q" else "loads" if "pmos" in device or path[0] == "r" else "ring_other"
    return {"xdac": "tail_dac", "xbias": "bias", "xreplica": "replica", "xpulse": "injection", "xdiv1": "next_stages",
            "xgate": "next_stages", "xbuf": "next_stages"}.get(top, "other")


GROUPS = ("tail_dac", "loads", "hbts", "ring_other", "bias", "replica", "injection", "next_stages", "other")
COMMON_MODE = ("tail_dac", "bias", "replica")


def phase_noise(sensitivity, spectra, pulse, injection, corner_k):
    """Excess time density of the locked ring by source, from the impulse sensitivity and the noise
    currents into each stage at the held bias point.

    The tails, the bias and the replica reach a stage's outputs in common mode while its pair is
    balanced, so they are weighted by the switched share of the cycle. The loads, the HBTs and the
    next stages act differentially at every phase. Every stage is taken to have the sensitivity
    measured at stage 1."""
    moments = sensitivity["moments"]
    full_rms2 = moments["balanced_rms2"] + moments["switched_rms2"]
    full_dc = moments["balanced_dc"] + moments["switched_dc"]
    frequency = None
    ring = {group: 0.0 for group in GROUPS}
    members = {group: (lambda device, group=group: source_group(device) == group) for group in GROUPS}
    for vectors in spectra.values():
        frequency_here, groups = jitter.group_spectra(vectors, members)
        if frequency is None:
            frequency = frequency_here
        elif frequency.size != frequency_here.size or np.any(frequency != frequency_here):
            raise BenchError("the noise runs used different frequencies")
        for group, density in groups.items():
            # The short-circuit currents of a pair differ by twice the floating source between them
            white, flicker = jitter.white_and_flicker(frequency, density / 4)
            if group in COMMON_MODE:
                rms2, dc = moments["switched_rms2"], moments["switched_dc"]
            else:
                rms2, dc = full_rms2, full_dc
            ring[group] = ring[group] + jitter.free_running(frequency, white, flicker, rms2, dc)
    corner = jitter.injection_corner(corner_k, F_REF)
    by_source = {group: jitter.locked(frequency, density, 0.0, corner) for group, density in ring.items()}

    # The pulse follows ref's edge, so the input-referred noise over ref's slew moves the injection
    pulse_frequency, pulse_density = pulse
    timing = np.exp(np.interp(np.log(frequency), np.log(pulse_frequency), np.log(np.maximum(pulse_density, 1e-300))))
    timing = timing / injection["ref_slew"] ** 2
    by_source["injection_path"] = jitter.locked(frequency, 0.0, timing, corner)
    sigma = jitter.timing_sigma(pulse_frequency, pulse_density, injection["ref_slew"], NOISE_LOW, NOISE_HIGH)
    return frequency, by_source, sigma


# MODEL

def parameters(bench, tuning, injection, converter, align, wake, swing):
    return {
        "corner": bench.corner,
        "source": f"model bench at {bench.corner}, schematic",
        "f_ref_hz": F_REF,
        "tuning": {
            "band": tuning["bands"],
            "f_hz": tuning["frequencies"],
            "fine_rel_per_code": tuning["fine_rel"],
            "temp_rel_per_k": tuning["temp_rel"],
        },
        "injection": {
            "error_s": [float(value) for value in injection["error"]],
            "correction_s": [float(value) for value in injection["correction"]],
            "delay_s": injection["delay"],
        },
        "converter": {
            "offset_s": converter["offset"],
            "stage_s": converter["stages"],
            "latency_s": converter["latency"],
        },
        "chain_latency_s": injection["latency"],
        "align": align,
        "wake_s": wake,
        "ring_swing_v": swing,
    }


def main():
    bench = Bench()
    failures = []

    bench.bias_point()
    tuning = bench.tuning()
    band, fine = tuning["band"], tuning["fine"]
    for code, frequency in zip(tuning["bands"], tuning["frequencies"]):
        print(f"tuning band {code}: {frequency / 1e9:.4f} GHz at fine {FINE_MID}")
    print(f"band_3g2 = {band}")
    print(f"fine_3g2 = {fine}")
    print(f"fine_rel_ppm = {tuning['fine_rel'] * 1e6:.3f}")
    print(f"temp_rel_ppm_per_k = {tuning['temp_rel'] * 1e6:.2f}")

    sensitivity = bench.sensitivity(band, fine, TARGET)
    print(f"ring_3g2_ghz = {sensitivity['frequency'] / 1e9:.5f}")
    print(f"swing_mv = {sensitivity['swing'] * 1e3:.1f}")
    print(f"isf_rms_ps_per_fc = {sensitivity['moments']['rms'] * 1e-3:.4f}")
    print(f"isf_dc_ps_per_fc = {sensitivity['moments']['dc'] * 1e-3:.4f}")

    section_fine, section_periods, section_gain = bench.section_fine(band, fine)
    print(f"section_periods_ps = {section_periods[0] * 1e12:.3f}, {section_periods[1] * 1e12:.3f}")
    print(f"section_fine_gain_khz = {section_gain / 1e3:.3f}")
    print(f"fine_section = {section_fine}")
    injection = bench.injection(band, section_fine)
    for error, correction in zip(injection["error"], injection["correction"]):
        print(f"injection: error {error * 1e12:+.2f} ps, correction {correction * 1e12:+.2f} ps")
    print(f"k = {injection['k']:.4f}")
    print(f"k_sine_fit = {injection['k_sine']:.4f}")
    print(f"injection_delay_ps = {injection['delay'] * 1e12:.2f}")
    print(f"chain_latency_ps = {injection['latency'] * 1e12:.2f}")

    converter = bench.converter()
    for reading in converter["readings"]:
        print(f"converter reading: refd to div {reading['refd_to_div'] * 1e12:+.2f} ps, sign {reading['sign']}, "
              f"magnitude {reading['magnitude']}")
    print(f"converter_offset_ps = {converter['offset'] * 1e12:.2f}")
    for stage, threshold in enumerate(converter["stages"], 1):
        print(f"converter_stage{stage}_ps = {threshold * 1e12:.2f}")
    print(f"converter_latency_ps = {converter['latency'] * 1e12:.1f}")

    align = bench.align()
    print(f"align_step_ps = {align['step_s'] * 1e12:.4f}")
    print(f"align_insertion_ps = {align['insertion_s'] * 1e12:.2f}")
    for ratio, offset in align.get("coarse_s", {}).items():
        print(f"align_coarse_{ratio}_ps = {offset * 1e12:.2f}")

    wake = bench.wake(band, fine)
    for name, value in wake.items():
        print(f"wake_{name}_ns = {value * 1e9:.2f}")

    standby = bench.standby(band, fine)
    for name, value in standby.items():
        print(f"standby {name}: {value:.2f} uA")
    transistors = sum(standby.values())
    print(f"standby_transistors_ua = {transistors:.2f}")

    params = parameters(bench, tuning, injection, converter, align, wake, sensitivity["swing"])
    path = bench.folder / "parameters.json"
    path.write_text(json.dumps(params, indent=2))
    print(f"parameters: {path}")

    # RANDOM JITTER
    random = None
    try:
        spectra = bench.noise(band, fine)
        pulse = bench.pulse_noise()
        frequency, by_source, sigma = phase_noise(sensitivity, spectra, pulse, injection, injection["k"])
        print(f"pulse_gen_sigma_fs = {sigma * 1e15:.3f}")
        total = sum(by_source.values())
        random = jitter.rms_jitter(frequency, total, NOISE_LOW, NOISE_HIGH)
        for group, density in by_source.items():
            print(f"jitter_{group}_fs = {jitter.rms_jitter(frequency, density, NOISE_LOW, NOISE_HIGH) * 1e15:.3f}")
        print(f"jitter_random_ps = {random * 1e12:.4f}")
        print("note: random jitter and phase noise are estimates from device noise (.noise) and the simulated "
              "impulse sensitivity, not from a noisy transient")
        table = {"frequency_hz": frequency.tolist(), "f_carrier_hz": TARGET,
                 "source": f"model bench at {bench.corner}, schematic; an estimate from device noise and simulated "
                           "sensitivities",
                 "dbc_per_hz": {group: jitter.phase_noise_dbc(density, TARGET).tolist()
                                for group, density in by_source.items()}}
        (bench.folder / "phase_noise.json").write_text(json.dumps(table, indent=1))
    except (BenchError, ValueError, KeyError) as error:
        failures.append(f"the random jitter estimate: {error}")

    # LOGIC STANDBY
    try:
        from pemtick import logic_power
        logic = logic_power.standby_current_ua(bench.corner, bench.folder / "logic_power")
        logic_ua = float(logic["total_ua"])
        print(f"standby_logic_ua = {logic_ua:.2f}")
        print("note: the logic's standby current is an estimate from a Yosys netlist and the kit's Liberty")
        print(f"standby_ua = {transistors + logic_ua:.2f}")
    except Exception as error:          # noqa: BLE001 - any failure of the estimate leaves the row unmeasured
        failures.append(f"the logic's standby estimate (pemtick/logic_power.py): {error}")

    # MODEL
    try:
        from pemtick import model
        loaded = model.Parameters.from_json(path)
        deterministic = model.deterministic_jitter(loaded, RATIO, 2000)
        print(f"jitter_deterministic_ps = {deterministic * 1e12:.4f}")
        if random is not None:
            print(f"jitter_ps = {math.hypot(random, deterministic) * 1e12:.4f}")
    except Exception as error:          # noqa: BLE001 - any failure of the model leaves its rows unmeasured
        failures.append(f"the model (pemtick/model.py): {error}")
        loaded = None

    # A scenario whose logic never settles is a result, not a failed simulation: its figure stays
    # unprinted, so its row reads as not measured, and the reason is printed.
    if loaded is not None:
        try:
            relock = model.relock(loaded, bench.folder)
            print(f"relock_cycles = {relock['relock_cycles']}")
        except Exception as error:      # noqa: BLE001
            print(f"note: relock_cycles not measured: {error}")
        try:
            changes = model.ratio_changes(loaded, bench.folder)
            print(f"ratio_settle_cycles = {changes['ratio_settle_cycles']}")
            print(f"min_pulse_pct = {changes['min_pulse_pct']:.2f}")
        except Exception as error:      # noqa: BLE001
            print(f"note: ratio_settle_cycles and min_pulse_pct not measured: {error}")

    print(f"cpu_minutes = {used_cpu() / 60:.2f}")
    for name, seconds in bench.cpu.items():
        print(f"cpu {name}: {seconds / 60:.2f} min")
    if failures:
        for failure in failures:
            print(f"missing: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        print(f"cpu_minutes = {used_cpu() / 60:.2f}")
        sys.exit(1)

#!/usr/bin/env python3
"""Injection strength and the output's edge kick at 3.2 GHz, on the oscillator and output section of the top cell."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pemtick import injection, measure  # noqa: E402
from pemtick.loop_figures import injection_centres  # noqa: E402
from pemtick.netlist import bits, top_cell  # noqa: E402
from pemtick.raw import read_operating_point, read_raw  # noqa: E402

RATIO = 32
T_REF = 10e-9
T_RING = T_REF / RATIO
TARGET = 1 / T_RING
BAND_BITS, FINE_BITS = 6, 11
FINE_MID = 1 << (FINE_BITS - 1)
BAND_OFFSET = 16                 # always-on units of the band DAC
RELEASE = 1.0e-9                 # hold falls here in every run
SETTLE = 14e-9                   # the replica and tails settle about 10 ns after the ring starts
FIRST_EDGE = 2.5e-9              # first injected reference edge
SHORT_RATIO = 8                  # lock-in and relock inject every eighth period, so they settle in fewer ring periods
LOCKIN_PULSES = 12
STEP = 20e-12                    # reference delayed after the lock-in, so the ring is 20 ps early at the next pulse
RELOCK_PULSES = 6
TIE_CYCLES = 2                   # whole reference cycles at N = 32 after the relock, for the TIE and the spur
SETTLED = 5e-12
NULL_GUESS = 40e-12
BLOCKS = ("xbias", "xreplica", "xdac", "xring", "xpulse", "xdiv1", "xgate", "xbuf")
HELD_LOW = {"skip", "rst"}
HELD_HIGH = {"en", "gate_en", "inj_en"}
SAVED = ["v(ref)", "v(op1)", "v(on1)", "v(op2)", "v(on2)", "v(op3)", "v(on3)", "v(inj_p)", "v(inj_n)",
         "v(clk_p)", "v(clk_n)", "i(vvcc)", "i(vvdd)"]


class BenchError(RuntimeError):
    pass


class Section:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vcc = float(os.environ["SIGNOFF_VCC"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set: run this bench through signoff") from None
        # PEMTICK_TOP names a private copy of the top cell while its blocks are reworked
        top = Path(os.environ.get("PEMTICK_TOP", ROOT / "circuits" / "pemtick.sp"))
        for path in (self.header, self.netlist, top):
            if not path.is_file():
                raise BenchError(f"missing input: {path}")
        # PEMTICK_POINTS sets the time points a ring period, 200 unless a quick design run asks for fewer
        self.step = T_RING / float(os.environ.get("PEMTICK_POINTS", "200"))
        self.body = self.blocks(*top_cell(top))
        self.bias = {}
        self.runs = 0

    @staticmethod
    def blocks(ports, lines):
        """The section's instance lines from the top cell, the wire estimates on its nets, and a receiving
        diode on each bias output whose block is left out."""
        chosen = [line for line in lines if line.split()[0].lower() in BLOCKS]
        if len(chosen) != len(BLOCKS):
            raise BenchError("the top cell lacks one of " + ", ".join(BLOCKS))
        nets = {net for line in chosen for net in line.split()[1:-1] if "=" not in net}
        wires = [line for line in lines if line.lower().startswith("xw_") and line.split()[1] in nets]
        others = {net for line in lines if line.split()[0].lower() not in BLOCKS for net in line.split()[1:-1]}
        bias_outputs = next(line for line in chosen if line.lower().startswith("xbias")).split()[2:-5]
        loads = [f"xrx_{net} {net} {net} 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1"
                 for net in bias_outputs if net in others]
        stand_ins = ["xwd1_p d1_p 0 cparasitic c=20f", "xwd1_n d1_n 0 cparasitic c=20f"]
        fixed = [f"v{net} {net} 0 0" for net in sorted(HELD_LOW & nets)]
        fixed += [f"v{net} {net} 0 {{vdd}}" for net in sorted(HELD_HIGH & nets)]
        return chosen + wires + loads + stand_ins + fixed + ["vvss vss 0 0", "cclk_p clk_p 0 100f", "cclk_n clk_n 0 100f"]

    # RUNS

    def head(self, title):
        return [title, f'.include "{self.header}"', f'.include "{self.netlist}"',
                "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "vbench vbench 0 {vdd}"]

    def run(self, name, lines):
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        log = self.folder / f"{name}.log"
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=out, stderr=subprocess.STDOUT)
        self.runs += 1
        text = log.read_text(errors="replace")
        trouble = re.findall(r"(?im)^.*\b(error|could not find|no such|singular|timestep too small)\b.*$", text)
        if done.returncode or trouble:
            raise BenchError(f"ngspice failed in {name}: {trouble[:3] or done.returncode}; see {log}")
        raw = self.folder / f"{name}.raw"
        if not raw.is_file():
            raise BenchError(f"{name} wrote no waveforms; see {log}")
        return read_raw(raw)

    def bias_point(self):
        outputs = ["iref_dac", "iref_rep", "iref_inj", "iref_pg", "iref_div1", "iref_div2", "iref_c2c", "iref_gate", "iref_buf"]
        lines = self.head("pemtick bias operating point") + [
            "xbias vswing " + " ".join(outputs) + " vdd vcc vdd 0 bias",
            *[f"xload_{net} {net} {net} 0 0 sg13_lv_nmos w=1.25u l=0.5u ng=1 ad=4.25e-13 as=4.25e-13 pd=3.18e-06 ps=3.18e-06 m=1"
              for net in outputs],
            ".control", "set filetype=binary", "op", "write bias_op.raw all", ".endc", ".end"]
        self.run_op("bias_op", lines)
        point = read_operating_point(self.folder / "bias_op.raw")
        self.bias = {match[1]: value for key, value in point.items()
                     if (match := re.fullmatch(r"v\((xbias\.[^()#]+)\)", key)) and not match[1].endswith(".dt")}
        if len(self.bias) < 10:
            raise BenchError("the bias operating point holds too few nodes")

    def run_op(self, name, lines):
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        with open(self.folder / f"{name}.log", "w") as out:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=out, stderr=subprocess.STDOUT)
        self.runs += 1
        if done.returncode:
            raise BenchError(f"{name} found no operating point")

    def driven(self, net, points):
        pairs = " ".join(f"{time:.6e} {{vdd*{level}}}" for time, level in points)
        return [f"v{net}_src {net}_src 0 pwl({pairs})", f"x{net}_drv {net} {net}_src vbench 0 sg13g2_buf_2"]

    def section(self, name, band, fine, ref_edges, stop, release=RELEASE):
        """One transient of the section. hold is high from the start and falls at `release`; a run whose
        operating point fails there starts balanced and is held from 50 ps instead."""
        ref_points = [(0.0, 0)]
        for edge, following in zip(ref_edges, [*ref_edges[1:], ref_edges[-1] + T_REF] if ref_edges else []):
            high = (following - edge) / 2
            ref_points += [(edge, 0), (edge + 30e-12, 1), (edge + high, 1), (edge + high + 30e-12, 0)]
        codes = bits("band", band, BAND_BITS) | bits("fine", fine, FINE_BITS)
        clamp = list(self.bias.items())
        starts = ([(0, 1), (release, 1), (release + 30e-12, 0)],
                  [(0, 0), (0.05e-9, 0), (0.08e-9, 1), (release, 1), (release + 30e-12, 0)])
        for attempt, hold in enumerate(starts):
            lines = self.head(f"pemtick injected section, {name}") + self.body + [
                *[f"v{net} {net} 0 {{vdd*{level}}}" for net, level in codes.items()],
                *self.driven("ref", ref_points),
                *self.driven("hold", hold),
                *[".ic " + " ".join(f"v({node})={value:.6g}" for node, value in clamp[start:start + 8])
                  for start in range(0, len(clamp), 8)],
                ".save " + " ".join(SAVED),
                f".tran {self.step:.4e} {stop:.6e} 0 {self.step:.4e}",
                ".control", "set filetype=binary", "run", f"write {name}.raw", ".endc", ".end"]
            try:
                return self.run(name, lines)
            except BenchError:
                text = (self.folder / f"{name}.log").read_text(errors="replace")
                if "Transient op failed" not in text or attempt == len(starts) - 1:
                    raise
                print(f"note: {name} found no operating point from the held start; starting balanced", file=sys.stderr)

    # CODES

    def free_frequency(self, band, fine, settle=1.5e-9, name=None):
        stop = RELEASE + settle + 10 * T_RING
        waves = self.section(name or f"free_b{band}_f{fine}", band, fine, [], stop)
        edges = ring_edges(waves)
        edges = edges[edges > RELEASE + settle]
        if len(edges) < 6:
            raise BenchError(f"the ring did not oscillate at band {band}, fine {fine}")
        return 1 / np.mean(np.diff(edges))

    def codes(self, band):
        """Band nearest 3.2 GHz at mid fine, from a start band, then two secant steps on fine."""
        seen = {}
        for _ in range(4):
            if band in seen:
                break
            seen[band] = self.free_frequency(band, FINE_MID)
            guess = int(round((band + BAND_OFFSET) * TARGET / seen[band] - BAND_OFFSET))
            band = min(max(guess, 0), (1 << BAND_BITS) - 1)
        band = min(seen, key=lambda code: abs(seen[code] - TARGET))
        points = [(FINE_MID, seen[band])]
        fine = FINE_MID + (256 if seen[band] < TARGET else -256)
        points.append((fine, self.free_frequency(band, fine)))
        for _ in range(2):
            (code0, f0), (code1, f1) = points[-2], points[-1]
            if f1 == f0:
                raise BenchError(f"fine code does not move the frequency at band {band}")
            fine = int(round(code1 + (TARGET - f1) * (code1 - code0) / (f1 - f0)))
            if not 0 <= fine < 1 << FINE_BITS:
                raise BenchError(f"3.2 GHz lies outside the fine range of band {band}")
            if fine == code1:
                break
            points.append((fine, self.free_frequency(band, fine)))
        fine, frequency = min(points, key=lambda point: abs(point[1] - TARGET))
        gain = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])

        # The short runs end before the replica settles, so one long run trims fine by the same gain
        settled, start = self.settled_run(band, fine)
        trimmed = int(round(fine + (TARGET - settled) / gain))
        if not 0 <= trimmed < 1 << FINE_BITS:
            raise BenchError(f"3.2 GHz lies outside the fine range of band {band} once settled")
        return band, trimmed, settled + (trimmed - fine) * gain, settled, start

    def settled_run(self, band, fine):
        """Free-running frequency once settled, and the ring phase that the first pulse of the injected run
        will meet. One reference edge at the end gives the pulse's delay from its reference edge."""
        probe = RELEASE + SETTLE + 10 * T_RING + 0.1e-9
        waves = self.section("free_settled", band, fine, [probe], probe + 1.0e-9)
        edges = ring_edges(waves)
        free = edges[(edges > RELEASE + SETTLE) & (edges < probe)]
        if len(free) < 6:
            raise BenchError(f"the ring did not oscillate at band {band}, fine {fine}")
        centres = injection_centres(waves["time"], waves["v(inj_p)"], waves["v(inj_n)"])
        if len(centres) != 1:
            raise BenchError(f"{len(centres)} pulses after the one reference edge of the settled run")
        delay = centres[0] - probe
        return 1 / np.mean(np.diff(free)), injection.ring_phase(edges, FIRST_EDGE + delay, T_RING)

    # INJECTED RUNS

    def injected(self, band, fine, release):
        """Lock-in at one pulse every SHORT_RATIO periods, a 20 ps step of the reference, the relock, then
        whole cycles at N = 32."""
        short = SHORT_RATIO * T_RING
        edges = [FIRST_EDGE + k * short for k in range(LOCKIN_PULSES)]
        edges += [edges[-1] + STEP + k * short for k in range(1, RELOCK_PULSES + 1)]
        edges += [edges[-1] + k * T_REF for k in range(1, TIE_CYCLES + 2)]
        waves = self.section("injected", band, fine, edges, edges[-1] + 1.2e-9, release)
        centres = injection_centres(waves["time"], waves["v(inj_p)"], waves["v(inj_n)"])
        if len(centres) != len(edges):
            raise BenchError(f"{len(centres)} injection pulses where {len(edges)} were driven")
        ring = ring_edges(waves)
        phases = np.array([injection.ring_phase(ring, centre, T_RING) for centre in centres])
        return waves, np.array(edges), phases


def ring_edges(waves):
    return measure.crossings(waves["time"], waves["v(op2)"] - waves["v(on2)"], 0.0, "rising")


def main():
    section = Section()
    vdd = section.vdd
    start_band = int(os.environ.get("PEMTICK_START_BAND", "32"))

    # CODES
    section.bias_point()
    band, fine, frequency, settled, start = section.codes(start_band)
    print(f"band = {band}")
    print(f"fine = {fine}")
    print(f"free_settled_ghz = {settled / 1e9:.5f}")
    print(f"free_trimmed_ghz = {frequency / 1e9:.5f}")
    sys.stdout.flush()

    # Every null so far lay 36 to 44 ps before the ring edge, so the release is moved to put the first
    # pulse there and the lock-in starts close to it.
    shift = -injection.phase_errors([start], NULL_GUESS, T_RING)[0]
    waves, edges, phases = section.injected(band, fine, RELEASE + shift)
    lockin = phases[:LOCKIN_PULSES]
    relock = phases[LOCKIN_PULSES:LOCKIN_PULSES + RELOCK_PULSES + 1]
    lock = phases[LOCKIN_PULSES + RELOCK_PULSES:]

    # LOCK-IN
    for number, phase in enumerate(lockin, 1):
        print(f"lockin pulse {number}: ring edge {phase * 1e12:+.2f} ps after the pulse centre")
    null = injection.settled_phase(lockin, T_RING)
    print(f"null_phase_ps = {null * 1e12:.2f}")

    # RELOCK FROM 20 PS
    # A pulse's share comes from the errors before it and before the next, because the kick still moves
    # the edges that a line fit takes just after the pulse.
    errors = injection.phase_errors(relock, null, T_RING)
    shares = injection.strengths(errors)
    for number, error in enumerate(errors, 1):
        share = f", removes {shares[number - 1]:.3f} of it" if number < len(errors) else ""
        print(f"relock pulse {number}: error {error * 1e12:+.2f} ps{share}")
    k = shares[0]
    settle = injection.pulses_to_settle(errors, SETTLED)

    # LOCK AT N = 32
    errors = injection.phase_errors(lock, null, T_RING)
    for number, error in enumerate(errors, 1):
        print(f"lock pulse {number}: error {error * 1e12:+.2f} ps")
    time = waves["time"]
    ref = measure.crossings(time, waves["v(ref)"], vdd / 2, "rising")
    if len(ref) != len(edges):
        raise BenchError(f"{len(ref)} reference edges where {len(edges)} were driven")
    window = ref[-(TIE_CYCLES + 1):]
    output = measure.crossings(time, waves["v(clk_p)"] - waves["v(clk_n)"], 0.0, "rising")
    tie = injection.tie_peak_to_peak(output, window, RATIO)
    spur = measure.spur_dbc(time, waves["v(clk_p)"] - waves["v(clk_n)"], 1 / T_REF, window[0], TIE_CYCLES)
    power = (measure.average_power(time, np.full_like(time, section.vcc), waves["i(vvcc)"], window[0], window[-1])
             + measure.average_power(time, np.full_like(time, vdd), waves["i(vvdd)"], window[0], window[-1]))
    last = output[(output >= window[-2]) & (output < window[-1])]
    grid = last - T_RING * np.arange(len(last))
    print("output_tie_ps = " + " ".join(f"{value:.1f}" for value in (grid[:10] - grid.mean()) * 1e12))

    print(f"k = {k:.3f}")
    print(f"pulses_to_5ps = {settle if settle is not None else -1}")
    print(f"lock_error_ps = {np.max(np.abs(errors)) * 1e12:.2f}")
    print(f"tie_pp_ps = {tie * 1e12:.2f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"section_power_mw = {power * 1e3:.3f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"injection bench failed: {error}", file=sys.stderr)
        sys.exit(1)

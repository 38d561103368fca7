#!/usr/bin/env python3
import json
import os
import re
import resource
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pemtick import measure, settling  # noqa: E402
from pemtick.loop_figures import (fine_trim, free_period, injection_centres, loop_figures, model_error, refd_to_div,  # noqa: E402
                                  secant_trim, step_response, tie_pp)
from pemtick.netlist import bits, top_cell  # noqa: E402
from pemtick.raw import read_operating_point, read_raw  # noqa: E402
from pemtick.restart import conversions  # noqa: E402

RATIO = 32
T_REF = 10e-9
T_RING = T_REF / RATIO
FIRST_EDGE = 2e-9                # first reference edge of the restart run
SETTLE_CYCLES = 3                # injected cycles before the snapshot
SNAPSHOT_AFTER_EDGE = 3e-9       # ref is high, the conversion is over
TRIM_START = 10e-9               # the period settles to 0.05 ps about 10 ns after hold falls
TRIM_STOP = 16e-9
TRIM_SPAN = 192                  # second trim code below the first; the section runs fast of the tuning deck
LOOP_CYCLES = 7
STEP_CYCLE = 3                   # edges 0 to 2 give the baseline while the logic leaves its reset
PHASE_STEP = 10e-12              # kept under the loss-of-lock reading so the step shows one clean correction
FINE_OFFSET = 1                  # the transistor run starts one fine step above its trim
WINDOW = LOOP_CYCLES - STEP_CYCLE - 1
HOLD = LOOP_CYCLES - STEP_CYCLE - 1   # cycles after the step correction, over which edge_error is taken
CONVERTER_STEP = 5e-12
SETTLING_STIFF = "method=gear"    # second form of the settling run
CONTROLS = {"ref", "skip", "inj_en", "hold", "rst", "mod0", "mod1", "gate_en", "en", "vcc", "vdd", "vss"}
BAND_BITS, FINE_BITS, ALIGN_BITS = 6, 11, 9
FINE_MID = 1 << (FINE_BITS - 1)
ALIGN_MID = 1 << (ALIGN_BITS - 1)
COSIM = ROOT / "rtl" / "build" / "pemtick_ctrl_cosim.so"
COSIM_PORTS = ROOT / "rtl" / "build" / "pemtick_ctrl_ports.txt"
PORT_ORDER = ["din_high", "din_low", "dout_high", "dout_low"]   # so the deck lists din[59:0] and dout[49:0]
TEST_RATIO = RATIO // 4 - 5
RESET_POINTS = [(0, 0), (1e-12, 0), (2e-12, 1)]   # the logic posts its straps at once and leaves reset two falling edges later
TUNING = ("xbias", "xreplica", "xdac", "xring", "xpulse", "xdiv1", "xgate", "xbuf")
NMOS_DIODE = "sg13_lv_nmos w=1.25u l=0.5u ng=1 ad=4.25e-13 as=4.25e-13 pd=3.18e-06 ps=3.18e-06 m=1"


class BenchError(RuntimeError):
    pass


class Job:
    def __init__(self, name, process, log):
        self.name, self.process, self.log = name, process, log
        self.cpu = 0.0


class Bench:
    def __init__(self, step_factor):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set: run this bench through signoff") from None
        for path in (self.header, self.netlist, COSIM, COSIM_PORTS):
            if not path.is_file():
                raise BenchError(f"missing input: {path}")
        # The Verilator bridge takes the ports in the order of the headers that it generated
        ports = re.findall(r"VL_DATA\(\w*,(\w+),", COSIM_PORTS.read_text())
        if ports != PORT_ORDER:
            raise BenchError(f"the control logic's bridge has ports {ports}, where {PORT_ORDER} was expected")
        self.step = T_RING / 200 / step_factor
        self.bias = {}
        self.cpu = {}

    def bias_point(self):
        """Operating point of the bias block alone, each output into a receiving NMOS diode. The larger decks
        clamp the bandgap's nodes to it while they find their own operating point, because Newton loses the
        bandgap there at some bands and corners."""
        _, body = top_cell()
        line = next(line for line in body if line.split()[0].lower() == "xbias")
        outputs = [net for net in line.split()[1:-1] if net.lower().startswith("iref")]
        deck = self.head("pemtick bias operating point") + "\n".join([
            "vvss vss 0 0",
            "ven en 0 {vdd}",
            line,
            *[f"xload_{net} {net} {net} 0 0 {NMOS_DIODE}" for net in outputs],
            ".control",
            "set filetype=binary",
            "op",
            "write bias_op.raw all",
            ".endc",
            ".end",
        ])
        path = self.folder / "bias_op.sp"
        path.write_text(deck)
        (self.folder / "bias_op.raw").unlink(missing_ok=True)
        with open(self.folder / "bias_op.log", "w") as out:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=out, stderr=subprocess.STDOUT)
        if done.returncode:
            raise BenchError("the bias block found no operating point on its own")
        point = read_operating_point(self.folder / "bias_op.raw")
        self.bias = {match[1]: value for key, value in point.items()
                     if (match := re.fullmatch(r"v\((xbias\.[^()#]+)\)", key)) and not match[1].endswith(".dt")}
        if len(self.bias) < 10:
            raise BenchError("the bias operating point holds too few nodes")

    def bias_clamp(self):
        items = list(self.bias.items())
        return "\n".join(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in items[start:start + 8])
                         for start in range(0, len(items), 8))

    # DECKS

    def head(self, title):
        return "\n".join([
            title,
            f'.include "{self.header}"',
            f'.include "{self.netlist}"',
            f'.include "{ROOT}/circuits/p2d.sp"',
            f'.include "{ROOT}/circuits/pemtick.sp"',
            "vvcc vcc 0 {vcc}",
            "vvdd vdd 0 {vdd}",
            "vbench vbench 0 {vdd}",
            "",
        ])

    def run_either(self, name, decks):
        """Run the first deck whose operating point converges. The held and the balanced ring are both
        poor starting points at some bands, so each deck comes in both forms."""
        for attempt, deck in enumerate(decks):
            try:
                return self.run(name, deck)
            except BenchError:
                if "Transient op failed" not in (self.folder / f"{name}.log").read_text(errors="replace") or attempt == len(decks) - 1:
                    raise
                print(f"note: {name} found no operating point from start {attempt + 1}; trying the next", file=sys.stderr)

    def start(self, name, deck):
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        (self.folder / f"{name}.raw").unlink(missing_ok=True)
        log = self.folder / f"{name}.log"
        with open(log, "w") as out:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.folder, stdout=out, stderr=subprocess.STDOUT)
        return Job(name, process, log)

    def finish(self, job):
        """Wait for one ngspice run, charge its CPU time to its name and read its waveforms."""
        _, status, usage = os.wait4(job.process.pid, 0)
        job.process.returncode = os.waitstatus_to_exitcode(status)
        job.cpu = usage.ru_utime + usage.ru_stime
        self.cpu[job.name] = self.cpu.get(job.name, 0.0) + job.cpu
        text = job.log.read_text(errors="replace")
        trouble = re.findall(r"(?im)^.*\b(error|could not find|no such|singular|timestep too small)\b.*$", text)
        if job.process.returncode or trouble:
            raise BenchError(f"ngspice failed in {job.name}: {trouble[:3] or job.process.returncode}; see {job.log}")
        raw = self.folder / f"{job.name}.raw"
        if not raw.is_file():
            raise BenchError(f"{job.name} wrote no waveforms; see {job.log}")
        return read_raw(raw)

    def run(self, name, deck):
        return self.finish(self.start(name, deck))

    def run_stiff(self, name, deck, options):
        """run, once more with further options if the run stops on a vanishing time step. The first form
        ran through at the other corners, so it stays the first."""
        try:
            return self.run(name, deck)
        except BenchError:
            if "timestep too small" not in (self.folder / f"{name}.log").read_text(errors="replace").lower():
                raise
        print(f"note: {name} stopped on a vanishing time step; running it again with .options {options}")
        return self.run(name, re.sub(r"(?m)^\.tran ", f".options {options}\n.tran ", deck, count=1))

    @staticmethod
    def sources(levels):
        return "\n".join(f"v{net} {net} 0 {{vdd*{level}}}" for net, level in levels.items())

    @staticmethod
    def driven(net, points):
        """A bench control through a kit buffer on the bench supply, so that the IP sees real edges."""
        pairs = " ".join(f"{time:.6e} {{vdd*{level}}}" for time, level in points)
        return f"v{net}_src {net}_src 0 pwl({pairs})\nx{net}_drv {net} {net}_src vbench 0 sg13g2_buf_2"

    # PRESET CODES

    def ring_frequency(self, band, fine):
        """The ring with its replica, DAC, pulse generator, first divider and output, as the IP wires them."""
        _, body = top_cell()
        kept = [line for line in body if line.split()[0].lower() in TUNING]
        nets = {net for line in kept for net in line.split()[1:-1] if "=" not in net}
        wires = [line for line in body if line.lower().startswith("xw_") and line.split()[1] in nets]
        codes = bits("band", band, BAND_BITS) | bits("fine", fine, FINE_BITS)
        starts = ([(0, 1), (0.7e-9, 1), (0.73e-9, 0)], [(0, 0), (0.05e-9, 0), (0.08e-9, 1), (0.7e-9, 1), (0.73e-9, 0)])
        decks = [self.head("pemtick ring tuning point") + "\n".join([
            "vvss vss 0 0",
            *kept,
            *wires,
            "cclk_p clk_p 0 100f",
            "cclk_n clk_n 0 100f",
            self.sources(codes | {"ref": 0, "skip": 1, "inj_en": 1, "rst": 0, "gate_en": 1, "en": 1}),
            self.driven("hold", start),
            self.bias_clamp(),
            ".save v(op2) v(on2)",
            f".tran {self.step:.4e} 5n 0 {self.step:.4e}",
            ".control",
            "set filetype=binary",
            "run",
            "write ring.raw",
            ".endc",
            ".end",
        ]) for start in starts]
        waves = self.run_either("ring", decks)
        edges = measure.crossings(waves["time"], waves["v(op2)"] - waves["v(on2)"], 0.0, "rising")
        # Four edges after the release transient, because a low band at ss makes only four or five
        edges = edges[edges > 2.5e-9]
        if len(edges) < 4:
            raise BenchError(f"ring did not oscillate at band {band}, fine {fine}")
        return 1.0 / np.mean(np.diff(edges))

    def preset_band_fine(self):
        """Band nearest 3.2 GHz at mid fine by secant steps on the band code, then one secant step on fine.
        The restart trims the fine code again from the section's own period."""
        target = RATIO / T_REF
        top = (1 << BAND_BITS) - 1
        seen = {}

        def probe(band):
            if band not in seen:
                seen[band] = self.ring_frequency(band, FINE_MID)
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

        # One secant step on the fine code
        points = [(FINE_MID, seen[band]), (FINE_MID + 256, self.ring_frequency(band, FINE_MID + 256))]
        gain = (points[1][1] - points[0][1]) / 256
        if gain <= 0:
            raise BenchError(f"fine code does not raise the frequency at band {band}")
        fine = int(round(points[1][0] + (target - points[1][1]) / gain))
        if not 0 <= fine < 1 << FINE_BITS:
            raise BenchError(f"3.2 GHz lies outside the fine range of band {band}")
        frequency = self.ring_frequency(band, fine)
        if abs(fine - points[1][0]) >= 64:
            gain = (frequency - points[1][1]) / (fine - points[1][0])
        self.bands = dict(sorted(seen.items()))
        return band, fine, frequency, gain

    def align_ends(self):
        """Delay of align_delay alone at both ends of its range."""
        delays = []
        for code in (0, (1 << ALIGN_BITS) - 1):
            codes = bits("align", code, ALIGN_BITS)
            _, body = top_cell()
            line = next(line for line in body if line.split()[0].lower() == "xalign")
            deck = self.head("pemtick align end point") + "\n".join([
                "vvss vss 0 0",
                self.driven("ref", [(0, 0), (1e-9, 0), (1.03e-9, 1), (6e-9, 1), (6.03e-9, 0)]),
                line,
                "xload load refd vdd 0 sg13g2_inv_1",
                self.sources(codes | {net: 1 for net in line.split()[1:-1] if net in ("mod0", "mod1")}),
                ".save v(ref) v(refd)",
                ".tran 2p 4n 0 2p",
                ".control",
                "set filetype=binary",
                "run",
                "write align.raw",
                ".endc",
                ".end",
            ])
            waves = self.run("align", deck)
            half = float(os.environ.get("SIGNOFF_VDD", "1.2")) / 2
            start = measure.crossings(waves["time"], waves["v(ref)"], half, "rising")
            end = measure.crossings(waves["time"], waves["v(refd)"], half, "rising")
            if not len(start) or not len(end):
                raise BenchError("align_delay passed no edge")
            delays.append(end[0] - start[0])
        return delays[0], (delays[1] - delays[0]) / ((1 << ALIGN_BITS) - 1)

    # WHOLE LOOP

    def top(self, band, fine, align, ref_edges, stop, hold_points, rst_points):
        """The IP with the control logic in d_cosim, started from its straps as a preset start at the given
        codes. hold, rst, the modulus, the gate and the enable are the bench's own."""
        cosim = self.folder / "ctrl.so"
        if not cosim.is_symlink():
            cosim.unlink(missing_ok=True)
            cosim.symlink_to(COSIM)

        # Reference with 30 ps edges; a run that starts inside a high phase starts high
        if ref_edges[0] < 0:
            raise BenchError("a reference edge before the run starts")
        fall = ref_edges[0] - T_REF / 2
        ref_points = [(0.0, 1), (fall, 1), (fall + 30e-12, 0)] if fall > 0 else [(0.0, 0)]
        for edge in ref_edges:
            ref_points += [(edge, 0), (edge + 30e-12, 1), (edge + T_REF / 2, 1), (edge + T_REF / 2 + 30e-12, 0)]

        straps = (bits("s_align", align, ALIGN_BITS) | bits("s_fine", fine, FINE_BITS) | bits("s_band", band, BAND_BITS)
                  | bits("s_ratio", TEST_RATIO, 2) | {"s_preset": 1} | bits("s_wdata", 0, 16) | bits("s_addr", 0, 4)
                  | {"s_write": 0})
        # d_cosim takes the first node of a bus as its most significant bit
        logic_in = [*[f"s_wdata{k}" for k in range(15, -1, -1)], *[f"s_addr{k}" for k in range(3, -1, -1)], "s_write",
                    *[f"s_align{k}" for k in range(ALIGN_BITS - 1, -1, -1)],
                    *[f"s_fine{k}" for k in range(FINE_BITS - 1, -1, -1)],
                    *[f"s_band{k}" for k in range(BAND_BITS - 1, -1, -1)], "s_ratio1", "s_ratio0", "s_preset",
                    *[f"mag{k}" for k in range(5, -1, -1)], "sign", "rst_n", "div", "ref"]
        logic_out = [*[f"rdata{k}" for k in range(15, -1, -1)], "locked", "analog_en", "gate_en", "inj_en", "skip_logic",
                     "arm", "mod1_logic", "mod0_logic", *[f"align{k}" for k in range(ALIGN_BITS - 1, -1, -1)],
                     *[f"fine{k}" for k in range(FINE_BITS - 1, -1, -1)],
                     *[f"band{k}_logic" for k in range(BAND_BITS - 1, -1, -1)]]
        driven = ({f"fine{k}": f"fine{k}" for k in range(FINE_BITS)} | {f"align{k}": f"align{k}" for k in range(ALIGN_BITS)}
                  | {"skip": "skip_logic", "inj_en": "inj_en"})
        ports, _ = top_cell()
        ties = {"vcc": "vcc", "vdd": "vdd", "vss": "0", "mod0": "vdd", "mod1": "vdd", "gate_en": "vdd", "en": "vdd"}
        nets = [ties.get(port.lower(), port) for port in ports]
        return "\n".join([
            "xp " + " ".join(nets) + " pemtick",
            "cclk_p clk_p 0 100f",
            "cclk_n clk_n 0 100f",
            self.sources(bits("band", band, BAND_BITS) | straps),
            self.driven("ref", ref_points),
            self.driven("hold", hold_points),
            self.driven("rst", rst_points),
            f"vrst_n rst_n 0 pwl({' '.join(f'{t:.6e} {{vdd*{v}}}' for t, v in RESET_POINTS)})",

            "* LOGIC",
            "a_in [" + " ".join(logic_in) + "] [" + " ".join(f"d_{net}" for net in logic_in) + "] logic_in",
            "a_ctrl [" + " ".join(f"d_{net}" for net in logic_in) + "] [" + " ".join(f"d_{net}" for net in logic_out) + "] ctrl",
            "a_out [" + " ".join(f"d_{net}" for net in logic_out) + "] [" + " ".join(f"{net}_l" for net in logic_out)
            + "] logic_out",
            *[f"x{net}_drv {net} {output}_l vbench 0 sg13g2_buf_1" for net, output in sorted(driven.items())],
            ".model logic_in adc_bridge(in_low={vdd*0.4} in_high={vdd*0.6} rise_delay=1e-12 fall_delay=1e-12)",
            ".model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd*0.5} t_rise=20e-12 t_fall=20e-12 input_load=1e-15)",
            # d_cosim holds outputs for its delay after an input event, 1 ns by default, which left the DAC
            # without a code for the first nanosecond; 10 ps stands for the logic's clock-to-output delay
            '.model ctrl d_cosim(simulation="./ctrl.so" delay=10e-12)',
        ])

    def section_trim(self, band, fine):
        """Fine code that puts the section's own free-running ring on 3.2 GHz, with the section's own fine
        gain. The tuning decks carry lighter loads and time their edges while the ring still runs slow after
        hold falls, so at tt their code put the section about 1% fast. Two free-running runs of the section
        at codes TRIM_SPAN apart, timed once the period has settled, give the code and the gain."""
        codes = (fine, fine - TRIM_SPAN if fine >= TRIM_SPAN else fine + TRIM_SPAN)
        jobs = []
        for number, code in enumerate(codes):
            decks, edges = self.restart_decks(band, code, ALIGN_MID, f"trim{number}", 0, TRIM_STOP, ("op2", "on2"))
            jobs.append((self.start(f"trim{number}", decks[0]), decks))
        periods = []
        for number, (job, decks) in enumerate(jobs):
            try:
                waves = self.finish(job)
            except BenchError:
                if "Transient op failed" not in job.log.read_text(errors="replace"):
                    raise
                waves = self.run_either(f"trim{number}", decks[1:])
            ring = measure.crossings(waves["time"], waves["v(op2)"] - waves["v(on2)"], 0.0, "rising")
            periods.append(free_period(ring, edges[-1] + TRIM_START, edges[-1] + TRIM_STOP))
        trimmed, gain = secant_trim(codes, periods, T_RING)
        if not 0 <= trimmed < 1 << FINE_BITS:
            raise BenchError("the section's free-running frequency lies outside the fine range")
        return trimmed, periods, gain

    def restart(self, band, fine, align, name="restart", cycles=SETTLE_CYCLES, stop_after=SNAPSHOT_AFTER_EDGE,
                saved=None):
        """The common restart of the oscillator and divider section, injected for a few cycles, ending in a
        snapshot of every node. The section is the IP less the converter, whose inputs get a kit inverter each."""
        decks, edges = self.restart_decks(band, fine, align, name, cycles, stop_after, saved)
        ports, body = top_cell()
        waves = self.run_either(name, decks)
        return waves, edges[-1], edges[-1] + stop_after, ports, body

    def restart_decks(self, band, fine, align, name, cycles, stop_after, saved):
        """Decks of the restart, from a held ring and from a balanced one, and their reference edges."""
        _, body = top_cell()
        edges = [FIRST_EDGE + k * T_REF for k in range(cycles + 1)]
        snapshot = edges[-1] + stop_after
        window = max(edges[-1] - 2.5e-9, 0.0)
        fall = [(0, 1), (FIRST_EDGE - 0.5e-9, 1), (FIRST_EDGE - 0.47e-9, 0)]
        ref_points = [(0.0, 0)]
        for edge in edges:
            ref_points += [(edge, 0), (edge + 30e-12, 1), (edge + T_REF / 2, 1), (edge + T_REF / 2 + 30e-12, 0)]
        codes = bits("band", band, BAND_BITS) | bits("fine", fine, FINE_BITS) | bits("align", align, ALIGN_BITS)
        starts = ([(0, 1), (FIRST_EDGE, 1), (FIRST_EDGE + 30e-12, 0)],
                  [(0, 0), (0.05e-9, 0), (0.08e-9, 1), (FIRST_EDGE, 1), (FIRST_EDGE + 30e-12, 0)])
        decks = [self.head("pemtick restart of the oscillator and divider section") + "\n".join([
            "vvss vss 0 0",
            *[line for line in body if not line.lower().startswith("xp2d ")],
            "xdiv_load div_load div vdd 0 sg13g2_inv_1",
            "xrefd_load refd_load refd vdd 0 sg13g2_inv_1",
            "cclk_p clk_p 0 100f",
            "cclk_n clk_n 0 100f",
            self.sources(codes | {"skip": 0, "inj_en": 1, "mod0": 1, "mod1": 1, "gate_en": 1, "en": 1}),
            self.driven("ref", ref_points),
            self.driven("hold", start),
            self.driven("rst", fall),
            self.bias_clamp(),
            *([".save " + " ".join(f"v({net})" for net in saved)] if saved else []),
            f".tran {self.step:.4e} {snapshot:.6e} {window:.6e} {self.step:.4e}",
            ".control",
            "set filetype=binary",
            "run",
            f"write {name}.raw",
            ".endc",
            ".end",
        ]) for start in starts]
        return decks, edges

    def converter_reset(self, waves, snapshot):
        """Every node of the converter alone after two conversions like the restart's last one, ending at
        the snapshot's point in the reference cycle. Started from an operating point the latches of the
        PFD sit balanced, so the first conversion is discarded and the state after the second one, in which
        the PFD has reset, is handed to the transistor run."""
        _, body = top_cell()
        line = next(line for line in body if line.split()[0].lower() == "xp2d")
        vdd = float(os.environ["SIGNOFF_VDD"])
        time = waves["time"]
        lead = 0.5e-9
        span = snapshot - time[0]
        controls = []
        for net in ("refd", "div"):
            value = waves[f"v({net})"]
            level = int(value[0] > vdd / 2)
            changes = sorted([(moment, 1) for moment in measure.crossings(time, value, vdd / 2, "rising")]
                             + [(moment, 0) for moment in measure.crossings(time, value, vdd / 2, "falling")])
            changes = [(moment - time[0], new) for moment, new in changes if time[0] + 50e-12 < moment < snapshot - 100e-12]
            if not any(new for _, new in changes):
                raise BenchError(f"{net} has no rising edge in the restart's last reference cycle")
            points = [(0.0, level)]
            for repeat in range(2):
                base = lead + repeat * span
                if points[-1][1] != level:
                    points += [(base - 30e-12, 1 - level), (base, level)]
                for offset, new in changes:
                    points += [(base + offset, 1 - new), (base + offset + 30e-12, new)]
            controls.append(self.driven(net, points))
        stop = lead + 2 * span
        deck = self.head("pemtick converter from its reset state") + "\n".join([
            "vvss vss 0 0",
            line,
            *controls,
            f".tran {CONVERTER_STEP:.4e} {stop:.6e} 0 {CONVERTER_STEP:.4e}",
            ".control",
            "set filetype=binary",
            "run",
            "write converter.raw",
            ".endc",
            ".end",
        ])
        converter = self.run("converter", deck)
        state = {}
        for name, values in converter.items():
            match = re.fullmatch(r"(?:v\()?([^()#]+?)\)?", name)
            if not match or name.startswith("i(") or name == "time":
                continue
            node = match[1].lower()
            if node.startswith("xp2d."):
                state["xp." + node] = float(values[-1])
            elif node in ("sign", "update") or re.fullmatch(r"mag\d", node):
                state[node] = float(values[-1])
        if len(state) < 20:
            raise BenchError(f"the converter's reset state holds only {len(state)} nodes")

        # Latency of the second conversion, from the later input edge to the rise of update
        moment = converter["time"]
        later = max(measure.crossings(moment, converter[f"v({net})"], vdd / 2, "rising")[-1] for net in ("refd", "div"))
        update = measure.crossings(moment, converter["v(update)"], vdd / 2, "rising")
        update = update[update > later]
        if len(update) == 0:
            raise BenchError("the converter gave no update after its second conversion")
        return state, float(update[0] - later)

    def loop_deck(self, band, fine, align, state, snapshot_phase):
        # The logic's outputs are undefined at the operating point and reach the straps a few tens of ps
        # into the run, so the code nets start at the straps
        vdd = float(os.environ["SIGNOFF_VDD"])
        codes = bits("fine", fine, FINE_BITS) | bits("align", align, ALIGN_BITS) | {"skip": 0, "inj_en": 1}
        state = state | {net: vdd * level for net, level in codes.items()}
        first = T_REF - snapshot_phase
        edges = [first + k * T_REF + (PHASE_STEP if k >= STEP_CYCLE else 0) for k in range(LOOP_CYCLES + 1)]
        stop = edges[-1] + 1e-9
        saved = ["v(ref)", "v(refd)", "v(div)", "v(op2)", "v(on2)", "v(inj_p)", "v(inj_n)", "v(clk_p)", "v(clk_n)",
                 "v(sign)", "v(update)", "v(skip)", "v(locked_l)", "i(vvcc)", "i(vvdd)",
                 *[f"v(mag{k})" for k in range(6)], *[f"v(fine{k})" for k in range(FINE_BITS)],
                 *[f"v(align{k})" for k in range(ALIGN_BITS)]]
        deck = self.head("pemtick closed loop at N = 32") + "\n".join([
            self.top(band, fine, align, edges, stop, [(0, 0)], [(0, 0)]),
            *(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in list(state.items())[start:start + 8])
              for start in range(0, len(state), 8)),
            ".save " + " ".join(saved),
            # Forty Newton iterations a time point instead of ten, tolerances unchanged. At ss the run once
            # stopped at 33 ns with a vanishing time step at the replica's HBT, and ran through with this.
            ".options itl4=40",
            f".tran {self.step:.4e} {stop:.6e} 0 {self.step:.4e}",
            ".control",
            "set filetype=binary",
            "run",
            "write loop.raw",
            ".endc",
            ".end",
        ])
        return deck, edges


def node_state(waves, ports, body):
    """Last value of every node of the section, named as in the whole IP, for .ic. Controls stay driven."""
    instances = {line.split()[0].lower() for line in body}
    inner = {net.lower() for line in body for net in line.split()[1:-1] if "=" not in net}
    outer = {port.lower() for port in ports}
    state = {}
    for name, values in waves.items():
        match = re.fullmatch(r"(?:v\()?([^()#]+?)\)?", name)
        if not match or name.startswith("i(") or name == "time":
            continue
        node = match[1].lower()
        if node in CONTROLS or re.fullmatch(r"(band|fine|align)\d+", node):
            continue
        if node in outer:
            state[node] = float(values[-1])
        elif node in inner or node.split(".")[0] in instances:
            state["xp." + node] = float(values[-1])
    if len(state) < 50:
        raise BenchError(f"the snapshot holds only {len(state)} nodes")
    return state


def code_at(waves, name, count, times, vdd):
    time = waves["time"]
    return [sum(int(np.interp(moment, time, waves[f"v({name}{k})"]) > vdd / 2) << k for k in range(count))
            for moment in times]


def model_parameters(corner, bands, band, gain, fit, latency, insertion, slope, swing):
    """The model's parameters from this bench's own runs at the corner. The converter's offset and
    thresholds are its design values, because this bench does not sweep the converter. The tuning decks'
    band frequencies are scaled to the section's own, as the injection run saw it at the run's band."""
    pairs = sorted(zip((value - fit["null"] for value in fit["offsets"]), fit["corrections"]))
    section_mid = fit["frequency"] / (1 + gain * T_RING * (fit["fine"] - FINE_MID))
    scale = section_mid / bands[band]
    return {
        "corner": corner,
        "source": f"loop bench at {corner}, schematic, converter offset and thresholds nominal",
        "f_ref_hz": 1 / T_REF,
        "tuning": {
            "band": list(bands),
            "f_hz": [bands[code] * scale for code in bands],
            "fine_rel_per_code": gain * T_RING,
            "temp_rel_per_k": 0.0,
        },
        "injection": {
            "error_s": [error for error, _ in pairs],
            "correction_s": [correction for _, correction in pairs],
            "delay_s": fit["pulse_delay"] + fit["null"],
        },
        "converter": {
            "offset_s": 0.0,
            "stage_s": [3e-12 * (k + 1) for k in range(6)],
            "latency_s": latency,
        },
        "chain_latency_s": fit["latency"],
        "align": {"step_s": slope, "codes": 1 << ALIGN_BITS, "insertion_s": insertion},
        "wake_s": {"bias": 0.0, "replica": 0.0, "tails": 0.0},
        "ring_swing_v": swing,
    }


def transistor_figures(waves, edges, vcc, vdd):
    """Figures of the ten-cycle run, printed as it goes."""
    result = loop_figures(waves, vcc, vdd, 1 / T_REF, RATIO, LOOP_CYCLES, window=WINDOW, hold=HOLD)
    time = waves["time"]
    ring = measure.crossings(time, waves["v(op2)"] - waves["v(on2)"], 0.0, "rising")
    ref = measure.crossings(time, waves["v(ref)"], vdd / 2, "rising")[:LOOP_CYCLES + 1]
    centres = injection_centres(time, waves["v(inj_p)"], waves["v(inj_n)"])
    centres = centres[centres < ref[-1]]
    corrections = measure.corrections(ring, centres)
    cycle_of = np.searchsorted(ref, centres + T_RING, side="right") - 1
    fine = code_at(waves, "fine", FINE_BITS, ref, vdd)
    align = code_at(waves, "align", ALIGN_BITS, ref, vdd)
    try:
        readings = conversions(time, vdd, waves["v(refd)"], waves["v(div)"], waves["v(update)"], waves["v(sign)"],
                               [waves[f"v(mag{k})"] for k in range(6)], time[0], LOOP_CYCLES - 1)
    except ValueError as error:
        print(f"note: the converter's readings could not be read: {error}", file=sys.stderr)
        readings = []

    for cycle in range(LOOP_CYCLES):
        print(f"cycle {cycle}: {result['counts'][cycle]} ring edges, fine {fine[cycle]}, align {align[cycle]}")
    for number, reading in enumerate(readings):
        print(f"conversion {number}: sign {reading['sign']}, magnitude {reading['magnitude']}, "
              f"refd to div {reading['refd_to_div'] * 1e12:+.2f} ps")
    for cycle, moment, value in zip(cycle_of, centres, corrections):
        print(f"injection {cycle} at {moment * 1e9:.3f} ns corrects {value * 1e12:+.2f} ps")

    # A run that slips a ring edge is not locked, and its step and TIE have no meaning, but its power
    # and corrections still stand, so they are printed and the missing figures named.
    figures = {}
    try:
        step = step_response(corrections, cycle_of, STEP_CYCLE, PHASE_STEP)
        figures |= {"transistor_step_correction_ps": round(step["correction"] * 1e12, 3),
                    "transistor_step_baseline_ps": round(step["baseline"] * 1e12, 3),
                    "transistor_step_share": round(step["share"], 3)}
    except ValueError as error:
        print(f"note: no step response in the transistor run: {error}")
        step = {"right_sign": False}
    output = measure.crossings(time, waves["v(clk_p)"] - waves["v(clk_n)"], 0.0, "rising")
    try:
        figures["transistor_tie_pp_ps"] = round(tie_pp(output, ref[-WINDOW - 1:], RATIO) * 1e12, 3)
    except ValueError as error:
        print(f"note: no output TIE in the transistor run: {error}")
    counted = bool(np.all(result["counts"] == RATIO))
    # The logic's own lock flag needs four zero readings after its reset synchroniser frees it, which a
    # run this short cannot give after its step, so it is printed and the settling run's flag is judged.
    locked = int(result["held"] and counted and step["right_sign"])
    return {
        "transistor_locked": locked,
        "transistor_logic_locked": result["logic_locked"],
        "transistor_counts_right": int(counted),
        "transistor_edge_error_ps": round(result["edge_error"] * 1e12, 3),
        "transistor_spur_dbc": round(result["spur_dbc"], 2),
        **figures,
        "correction_sign": int(step["right_sign"]),
        "transistor_end_fine": fine[-1],
        "transistor_end_align": align[-1],
        "power_mw": round(result["power"] * 1e3, 3),
    }, {int(cycle): float(value) for cycle, value in zip(cycle_of, corrections) if cycle >= STEP_CYCLE}


def main():
    started = clock.monotonic()
    # PEMTICK_STEP_FACTOR divides the time step, for the step-halving check
    bench = Bench(float(os.environ.get("PEMTICK_STEP_FACTOR", "1")))
    vcc = float(os.environ["SIGNOFF_VCC"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # PRESETS
    bench.bias_point()
    band, fine, frequency, gain = bench.preset_band_fine()
    insertion, slope = bench.align_ends()
    print(f"preset_band = {band}")
    print(f"preset_fine = {fine}")
    print(f"preset_ring_ghz = {frequency / 1e9:.5f}")
    print(f"fine_gain_khz = {gain / 1e3:.3f}")
    print(f"align_step_ps = {slope * 1e12:.4f}")

    # RESTART, at the fine code trimmed on the section's own free-running period, which every later run keeps
    trimmed, trim_periods, section_gain = bench.section_trim(band, fine)
    print(f"trim_periods_ps = {trim_periods[0] * 1e12:.3f}, {trim_periods[1] * 1e12:.3f}")
    print(f"section_fine_gain_khz = {section_gain / 1e3:.3f}")
    print(f"preset_fine_trimmed = {trimmed}")
    if not 0 <= trimmed + FINE_OFFSET < 1 << FINE_BITS or not 0 <= trimmed + settling.FINE_OFFSET < 1 << FINE_BITS:
        raise BenchError("the section's free-running frequency lies outside the fine range")
    waves, last_edge, snapshot, ports, body = bench.restart(band, trimmed, ALIGN_MID)
    offset = refd_to_div(waves["time"], waves["v(refd)"], waves["v(div)"], last_edge - 1e-9, vdd)
    # A reading beyond the line's range starts both runs at the nearer end of it: the injection still
    # locks the ring, and the runs show what the converter and the logic make of it, but locked stays 0.
    wanted = int(round(ALIGN_MID + offset / slope))
    align = min(max(wanted, 0), (1 << ALIGN_BITS) - 1)
    print(f"restart_reading_ps = {offset * 1e12:.2f}")
    print(f"preset_align_wanted = {wanted}")
    print(f"preset_align = {align}")
    print(f"align_in_range = {int(align == wanted)}")

    # The free-running stretch before the last injection checks the trim: its own code should come out
    # within a few codes of the trimmed one
    time = waves["time"]
    edges = measure.crossings(time, waves["v(op2)"] - waves["v(on2)"], 0.0, "rising")
    centres = injection_centres(time, waves["v(inj_p)"], waves["v(inj_n)"])
    check, period = fine_trim(edges, time[0], centres[-1] - T_RING, trimmed, T_RING, section_gain, minimum=5)
    swing = float(np.max(waves["v(op2)"] - waves["v(on2)"]))
    print(f"restart_period_ps = {period * 1e12:.3f}")
    print(f"restart_fine_check = {check}")
    state = node_state(waves, ports, body)
    converter, latency = bench.converter_reset(waves, snapshot)
    print(f"snapshot_nodes = {len(state)}")
    print(f"converter_nodes = {len(converter)}")
    print(f"converter_latency_ps = {latency * 1e12:.1f}")

    # BOTH RUNS SIDE BY SIDE
    # The transistor run goes first; the injection fit and then the settling run take the second process.
    deck, loop_edges = bench.loop_deck(band, trimmed + FINE_OFFSET, align, state | converter, snapshot - last_edge)
    # A failure on the settling side leaves the transistor run going, because its own figures, power
    # among them, stand without it. Figures that need both runs are then not printed.
    transistor = bench.start("loop", deck)
    fit, settled = None, None
    try:
        kick_deck, kick_edges = settling.injection_deck(bench, band, trimmed, ALIGN_MID, body, state, snapshot - last_edge)
        kick = bench.run("kick", kick_deck)
        fit = settling.fit_models(trimmed, section_gain, kick, kick_edges)
        for number, (value, correction) in enumerate(zip(fit["offsets"], fit["corrections"])):
            print(f"fit pulse {number}: edge {value * 1e12:+.2f} ps from the centre, correction {correction * 1e12:+.2f} ps")
        start = trimmed + settling.FINE_OFFSET
        settle_deck, _ = settling.settling_deck(bench, band, start, align, fit, settling.CYCLES)
        point = bench.run("settling_op", settling.operating_point_deck(settle_deck, start, align))
        settle_deck, _ = settling.settling_deck(bench, band, start, align, fit, settling.CYCLES,
                                                state=settling.operating_point_state(point))
        # At ss the settling run stopped at 537 ns in the oscillator model's input HBT on this tree
        settled = bench.run_stiff("settling", settle_deck, SETTLING_STIFF)
    except (BenchError, ValueError) as error:
        print(f"note: the injection fit or the settling run failed, so no figure that needs it is printed: {error}")
    except BaseException:
        transistor.process.kill()
        transistor.process.wait()
        raise
    loop_waves = bench.finish(transistor)

    # SETTLING RUN
    slow = None
    if settled is not None:
        try:
            slow = settling.settling_results(settled, vdd, trimmed, fit, settling.CYCLES)
        except ValueError as error:
            print(f"note: the settling run gave no figures: {error}")
    for name, value in (slow or {}).items():
        print(f"{name.replace('_', ' ')}: {value}" if isinstance(value, str) else f"{name} = {value}")

    # TRANSISTOR RUN
    fast, after_step = transistor_figures(loop_waves, loop_edges, vcc, vdd)
    for name, value in fast.items():
        print(f"{name} = {value}")

    # MODEL
    if fit is None:
        print("note: model_error_pct and locked not printed: the injection fit failed")
        finish(bench, started)
        return
    parameters = model_parameters(os.environ.get("SIGNOFF_CORNER", "tt"), bench.bands, band, section_gain, fit, latency,
                                  insertion, slope, swing)
    (bench.folder / "model_parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")
    try:
        from pemtick import model
        # The model skips the pulses that the logic skipped in the transistor run
        skipped = tuple(cycle for cycle in range(STEP_CYCLE, LOOP_CYCLES) if cycle not in after_step)
        # The model runs at the transistor run's own fine code, wherever its best code falls
        params = model.Parameters.from_dict(parameters)
        model_band, model_fine = params.best_codes(RATIO)
        print(f"model_best_codes = {model_band}, {model_fine}")
        if model_band != band:
            raise ValueError(f"the model takes band {model_band} for 3.2 GHz, the transistor run band {band}")
        response = model.phase_step_response(params, PHASE_STEP, LOOP_CYCLES - 1,
                                             fine_offset_codes=trimmed + FINE_OFFSET - model_fine, skips=skipped,
                                             step_cycle=STEP_CYCLE)
        cycles = sorted(after_step)
        error = model_error([response[cycle] for cycle in cycles], [after_step[cycle] for cycle in cycles], PHASE_STEP)
        for cycle in cycles:
            print(f"model at edge {cycle} corrects {response[cycle] * 1e12:+.2f} ps, transistors {after_step[cycle] * 1e12:+.2f} ps")
        print(f"model_error_pct = {error:.2f}")
    except (ImportError, AttributeError, TypeError, ValueError) as error:
        print(f"note: the model's step response could not be compared: {error}", file=sys.stderr)

    # BOTH
    if slow is None:
        print("note: locked not printed: the settling run gave no figures")
    else:
        print(f"locked = {int(fast['transistor_locked'] and slow['settling_locked'] and align == wanted)}")
    # The worse of the two runs, printed only where both runs gave the figure
    for name, unit in (("edge_error", "ps"), ("spur", "dbc"), ("tie_pp", "ps")):
        pair = [run.get(f"{side}_{name}_{unit}") for run, side in ((fast, "transistor"), (slow or {}, "settling"))]
        if None in pair:
            print(f"note: {name}_{unit} not printed: a run gave no figure")
        else:
            print(f"{name}_{unit} = {max(pair):.3f}")
    finish(bench, started)


def finish(bench, started):
    for name, seconds in bench.cpu.items():
        print(f"{'transistor' if name == 'loop' else name}_cpu_minutes = {seconds / 60:.2f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wall_minutes = {(clock.monotonic() - started) / 60:.2f}")
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")
        sys.exit(1)

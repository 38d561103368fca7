#!/usr/bin/env python3
"""Closed transistor loop at N = 32: preset codes from short block runs, a restart of the oscillator and divider
section, then ten reference cycles of the whole IP started in lock from that restart's node voltages."""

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

from pemtick import measure  # noqa: E402
from pemtick.loop_figures import injection_centres, loop_figures, refd_to_div  # noqa: E402
from pemtick.netlist import bits, top_cell  # noqa: E402
from pemtick.raw import read_operating_point, read_raw  # noqa: E402

RATIO = 32
T_REF = 10e-9
T_RING = T_REF / RATIO
FIRST_EDGE = 2e-9                # first reference edge of the restart run
SETTLE_CYCLES = 5                # injected cycles before the snapshot
SNAPSHOT_AFTER_EDGE = 3e-9       # ref is high, the conversion is over
LOOP_CYCLES = 10
STEP_CYCLE = 1                   # reference edge that carries the phase error
PHASE_STEP = 10e-12              # kept under the loss-of-lock reading so the step shows one clean correction
CONTROLS = {"ref", "skip", "hold", "rst", "mod0", "mod1", "gate_en", "en", "vcc", "vdd", "vss"}
BAND_BITS, FINE_BITS, ALIGN_BITS = 6, 11, 9
FINE_MID = 1 << (FINE_BITS - 1)
ALIGN_MID = 1 << (ALIGN_BITS - 1)
COSIM = ROOT / "rtl" / "build" / "pemtick_track_cosim.vvp"


class BenchError(RuntimeError):
    pass


class Bench:
    def __init__(self, step_factor):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set: run this bench through signoff") from None
        for path in (self.header, self.netlist, COSIM):
            if not path.is_file():
                raise BenchError(f"missing input: {path}")
        self.step = T_RING / 200 / step_factor
        self.bias = {}

    def bias_point(self):
        """Operating point of the bias block alone, each output into a receiving NMOS diode. The larger decks
        clamp the bandgap's nodes to it while they find their own operating point, because Newton loses the
        bandgap there at some bands and corners."""
        outputs = ["iref_dac", "iref_rep", "iref_inj", "iref_pg", "iref_div1", "iref_div2", "iref_c2c", "iref_gate", "iref_buf"]
        deck = self.head("pemtick bias operating point") + "\n".join([
            "xbias vswing " + " ".join(outputs) + " vdd vcc vdd 0 bias",
            *[f"xload_{net} {net} {net} 0 0 sg13_lv_nmos w=1.25u l=0.5u ng=1 ad=4.25e-13 as=4.25e-13 pd=3.18e-06 ps=3.18e-06 m=1"
              for net in outputs],
            ".control",
            "set filetype=binary",
            "op",
            "write bias_op.raw all",
            ".endc",
            ".end",
        ])
        path = self.folder / "bias_op.sp"
        path.write_text(deck)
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
            except BenchError as error:
                if "Transient op failed" not in (self.folder / f"{name}.log").read_text(errors="replace") or attempt == len(decks) - 1:
                    raise
                print(f"note: {name} found no operating point from start {attempt + 1}; trying the next", file=sys.stderr)

    def run(self, name, deck):
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        log = self.folder / f"{name}.log"
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=out, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        trouble = re.findall(r"(?im)^.*\b(error|could not find|no such|singular|timestep too small)\b.*$", text)
        if done.returncode or trouble:
            raise BenchError(f"ngspice failed in {name}: {trouble[:3] or done.returncode}; see {log}")
        raw = self.folder / f"{name}.raw"
        if not raw.is_file():
            raise BenchError(f"{name} wrote no waveforms; see {log}")
        return read_raw(raw)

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
        codes = bits("band", band, BAND_BITS) | bits("fine", fine, FINE_BITS)
        starts = ([(0, 1), (0.7e-9, 1), (0.73e-9, 0)], [(0, 0), (0.05e-9, 0), (0.08e-9, 1), (0.7e-9, 1), (0.73e-9, 0)])
        decks = [self.head("pemtick ring tuning point") + "\n".join([
            "xbias vswing iref_dac iref_rep iref_inj iref_pg iref_div1 iref_div2 iref_c2c iref_gate iref_buf vdd vcc vdd 0 bias",
            "xreplica vload itail_copy vswing iref_rep vdd vcc vdd 0 replica",
            "xdac itail0 itail1 itail2 itail_copy " + " ".join(codes) + " iref_dac vdd vdd 0 tail_dac",
            "xring op1 on1 op2 on2 op3 on3 itail0 itail1 itail2 vload inj_p inj_n iref_inj hold vcc vdd 0 ring_core",
            "xpulse inj_p inj_n 0 vdd iref_pg vdd vcc vdd 0 pulse_gen",
            "xdiv1 d1_p d1_n op2 on2 0 iref_div1 vdd vcc vdd 0 cml_div2",
            "xgate gate_p gate_n op1 on1 vdd iref_gate vcc vdd 0 out_gate",
            "xbuf clk_p clk_n gate_p gate_n iref_buf vcc 0 cml_buf",
            "cclk_p clk_p 0 100f",
            "cclk_n clk_n 0 100f",
            self.sources(codes),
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
        edges = edges[edges > 2.5e-9]
        if len(edges) < 6:
            raise BenchError(f"ring did not oscillate at band {band}, fine {fine}")
        return 1.0 / np.mean(np.diff(edges))

    def preset_band_fine(self):
        target = RATIO / T_REF
        seen = {}

        # Lowest band that reaches the target at mid fine, then the nearer of it and the one below
        low, high = 0, (1 << BAND_BITS) - 1
        while low < high:
            band = (low + high) // 2
            seen[band] = self.ring_frequency(band, FINE_MID)
            if seen[band] < target:
                low = band + 1
            else:
                high = band
        for candidate in (low - 1, low):
            if candidate >= 0 and candidate not in seen:
                seen[candidate] = self.ring_frequency(candidate, FINE_MID)
        band = min(seen, key=lambda code: abs(seen[code] - target))

        # Two secant steps on the fine code
        points = [(FINE_MID, seen[band]), (FINE_MID + 256, self.ring_frequency(band, FINE_MID + 256))]
        gain = (points[1][1] - points[0][1]) / 256
        if gain <= 0:
            raise BenchError(f"fine code does not raise the frequency at band {band}")
        fine = FINE_MID
        for _ in range(2):
            code, frequency = points[-1]
            fine = int(round(code + (target - frequency) / gain))
            if not 0 <= fine < 1 << FINE_BITS:
                raise BenchError(f"3.2 GHz lies outside the fine range of band {band}")
            points.append((fine, self.ring_frequency(band, fine)))
            gain = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0]) if points[-1][0] != points[-2][0] else gain
        return band, fine, points[-1][1], gain

    def align_slope(self):
        """Delay per align code, from align_delay alone at both ends of its range."""
        delays = []
        for code in (0, (1 << ALIGN_BITS) - 1):
            codes = bits("align", code, ALIGN_BITS)
            deck = self.head("pemtick align end point") + "\n".join([
                self.driven("ref", [(0, 0), (1e-9, 0), (1.03e-9, 1), (6e-9, 1), (6.03e-9, 0)]),
                "xalign refd ref " + " ".join(codes) + " vdd 0 align_delay",
                "xload load refd vdd 0 sg13g2_inv_1",
                self.sources(codes),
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
        return (delays[1] - delays[0]) / ((1 << ALIGN_BITS) - 1)

    # WHOLE LOOP

    def top(self, band, fine, align, arm_points, ref_edges, stop, hold_points, rst_points):
        """The IP with the tracking logic in d_cosim and the controls that the sequencer will drive."""
        cosim = self.folder / "track.vvp"
        cosim.unlink(missing_ok=True)
        cosim.symlink_to(COSIM)

        # Reference with 30 ps edges; a run that starts inside a high phase starts high
        if ref_edges[0] < 0:
            raise BenchError("a reference edge before the run starts")
        fall = ref_edges[0] - T_REF / 2
        ref_points = [(0.0, 1), (fall, 1), (fall + 30e-12, 0)] if fall > 0 else [(0.0, 0)]
        for edge in ref_edges:
            ref_points += [(edge, 0), (edge + 30e-12, 1), (edge + T_REF / 2, 1), (edge + T_REF / 2 + 30e-12, 0)]

        codes = bits("init_fine", fine, FINE_BITS) | bits("init_align", align, ALIGN_BITS)
        # d_cosim takes the first node of a bus as its most significant bit
        logic_in = ["ref", "sign", *[f"mag{k}" for k in range(6)], "arm_l",
                    *[f"init_fine{k}" for k in range(FINE_BITS)], *[f"init_align{k}" for k in range(ALIGN_BITS)], "spare_l"][::-1]
        logic_out = [*[f"fine{k}" for k in range(FINE_BITS)], *[f"align{k}" for k in range(ALIGN_BITS)], "skip", "locked"][::-1]
        return "\n".join([
            "xp clk_p clk_n sign mag0 mag1 mag2 mag3 mag4 mag5 update div refd inj_p inj_n op2 on2 ref",
            "+ " + " ".join(f"band{k}" for k in range(BAND_BITS)),
            "+ " + " ".join(f"fine{k}" for k in range(FINE_BITS)),
            "+ " + " ".join(f"align{k}" for k in range(ALIGN_BITS)),
            "+ skip hold rst vdd vdd vdd vdd vcc vdd 0 pemtick",
            "cclk_p clk_p 0 100f",
            "cclk_n clk_n 0 100f",
            self.sources(bits("band", band, BAND_BITS) | codes | {"spare_l": 0}),
            self.driven("ref", ref_points),
            self.driven("hold", hold_points),
            self.driven("rst", rst_points),
            f"varm arm_l 0 pwl({' '.join(f'{t:.6e} {{vdd*{v}}}' for t, v in arm_points)})",

            "* LOGIC",
            "a_in [" + " ".join(logic_in) + "] [" + " ".join(f"d_{net}" for net in logic_in) + "] logic_in",
            "a_track [" + " ".join(f"d_{net}" for net in logic_in) + "] [" + " ".join(f"d_{net}" for net in logic_out) + "] track",
            "a_out [" + " ".join(f"d_{net}" for net in logic_out) + "] [" + " ".join(f"{net}_l" for net in logic_out) + "] logic_out",
            *[f"x{net}_drv {net} {net}_l vbench 0 sg13g2_buf_1" for net in logic_out if net != "locked"],
            ".model logic_in adc_bridge(in_low={vdd*0.4} in_high={vdd*0.6} rise_delay=1e-12 fall_delay=1e-12)",
            ".model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd*0.5} t_rise=20e-12 t_fall=20e-12 input_load=1e-15)",
            '.model track d_cosim(simulation="ivlng" sim_args=["./track.vvp"])',
        ])

    def restart(self, band, fine, align):
        """The common restart of the oscillator and divider section, injected for a few cycles, ending in a
        snapshot of every node. The section is the IP less the converter, whose inputs get a kit inverter each."""
        ports, body = top_cell()
        edges = [FIRST_EDGE + k * T_REF for k in range(SETTLE_CYCLES + 1)]
        snapshot = edges[-1] + SNAPSHOT_AFTER_EDGE
        window = edges[-1] - 2.5e-9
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
            self.sources(codes | {"skip": 0, "mod0": 1, "mod1": 1, "gate_en": 1, "en": 1}),
            self.driven("ref", ref_points),
            self.driven("hold", start),
            self.driven("rst", fall),
            self.bias_clamp(),
            f".tran {self.step:.4e} {snapshot:.6e} {window:.6e} {self.step:.4e}",
            ".control",
            "set filetype=binary",
            "run",
            "write restart.raw",
            ".endc",
            ".end",
        ]) for start in starts]
        waves = self.run_either("restart", decks)
        return waves, edges[-1], snapshot, ports, body

    def loop(self, band, fine, align, state, snapshot_phase):
        first = T_REF - snapshot_phase
        edges = [first + k * T_REF + (PHASE_STEP if k >= STEP_CYCLE else 0) for k in range(LOOP_CYCLES + 1)]
        stop = edges[-1] + 1e-9
        # arm rises after the first falling edge, so the logic has loaded its init codes by then
        arm = first - T_REF / 2 + 0.5e-9
        saved = ["v(ref)", "v(refd)", "v(div)", "v(op2)", "v(on2)", "v(inj_p)", "v(inj_n)", "v(clk_p)", "v(clk_n)",
                 "v(sign)", "v(skip)", "v(locked_l)", "i(vvcc)", "i(vvdd)"]
        deck = self.head("pemtick closed loop at N = 32") + "\n".join([
            self.top(band, fine, align, [(0, 0), (arm, 0), (arm + 30e-12, 1)], edges, stop, [(0, 0)], [(0, 0)]),
            *(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in list(state.items())[start:start + 8])
              for start in range(0, len(state), 8)),
            ".save " + " ".join(saved),
            # Forty Newton iterations a time point instead of ten, tolerances unchanged. At ss the run once
            # stopped at 33 ns with a vanishing time step at the replica's HBT. With this option it ran through,
            # in a run that also carried the delayed injection, so which change cured it is not known.
            ".options itl4=40",
            f".tran {self.step:.4e} {stop:.6e} 0 {self.step:.4e}",
            ".control",
            "set filetype=binary",
            "run",
            "write loop.raw",
            ".endc",
            ".end",
        ])
        return self.run("loop", deck), edges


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


def main():
    # PEMTICK_STEP_FACTOR divides the time step, for the step-halving check
    bench = Bench(float(os.environ.get("PEMTICK_STEP_FACTOR", "1")))

    bench.bias_point()
    band, fine, frequency, gain = bench.preset_band_fine()
    slope = bench.align_slope()
    print(f"preset_band = {band}")
    print(f"preset_fine = {fine}")
    print(f"preset_ring_ghz = {frequency / 1e9:.5f}")
    print(f"fine_gain_khz = {gain / 1e3:.3f}")
    print(f"align_step_ps = {slope * 1e12:.4f}")

    # Restart, then take align from the measured refd-to-div time
    waves, last_edge, snapshot, ports, body = bench.restart(band, fine, ALIGN_MID)
    offset = refd_to_div(waves["time"], waves["v(refd)"], waves["v(div)"], last_edge - 1e-9, float(os.environ["SIGNOFF_VDD"]))
    align = int(round(ALIGN_MID + offset / slope))
    if not 0 <= align < 1 << ALIGN_BITS:
        raise BenchError(f"refd-to-div time of {offset * 1e12:.1f} ps lies outside the align range")
    print(f"restart_reading_ps = {offset * 1e12:.2f}")
    print(f"preset_align = {align}")

    # Free-running period in the section, from the edges before the last injection; the fine code takes
    # the difference from the tuning runs, where the ring saw lighter loads
    time = waves["time"]
    edges = measure.crossings(time, waves["v(op2)"] - waves["v(on2)"], 0.0, "rising")
    centres = injection_centres(time, waves["v(inj_p)"], waves["v(inj_n)"])
    before = edges[edges < centres[-1] - T_RING]
    if len(before) < 5:
        raise BenchError("too few ring edges before the last injection of the restart run")
    period = np.mean(np.diff(before))
    fine_step = int(round((period - T_RING) / T_RING * (RATIO / T_REF) / gain))
    fine = fine + fine_step
    if not 0 <= fine < 1 << FINE_BITS:
        raise BenchError("the section's free-running frequency lies outside the fine range")
    print(f"restart_period_ps = {period * 1e12:.3f}")
    print(f"preset_fine_section = {fine}")
    state = node_state(waves, ports, body)
    print(f"snapshot_nodes = {len(state)}")

    waves, edges = bench.loop(band, fine, align, state, snapshot - last_edge)
    vcc = float(os.environ["SIGNOFF_VCC"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    result = loop_figures(waves, vcc, vdd, 1 / T_REF, RATIO, LOOP_CYCLES)

    # Correction at the stepped edge: a later reference must pull the ring later (negative)
    time = waves["time"]
    ring_edges = measure.crossings(time, waves["v(op2)"] - waves["v(on2)"], 0.0, "rising")
    ref_edges = measure.crossings(time, waves["v(ref)"], vdd / 2, "rising")
    centres = injection_centres(time, waves["v(inj_p)"], waves["v(inj_n)"])
    stepped = centres[(centres > ref_edges[STEP_CYCLE]) & (centres < ref_edges[STEP_CYCLE] + T_REF / 2)]
    if len(stepped) != 1:
        raise BenchError(f"{len(stepped)} injections after the stepped reference edge")
    step_correction = measure.corrections(ring_edges, stepped)[0]

    for index, value in enumerate(result["counts"]):
        print(f"cycle {index}: {value} ring edges")
    for time_point, value in zip(result["injections"], result["corrections"]):
        print(f"injection at {time_point * 1e9:.3f} ns corrects {value * 1e12:+.2f} ps")
    print(f"locked = {result['locked']}")
    print(f"logic_locked = {result['logic_locked']}")
    print(f"edge_error_ps = {result['edge_error'] * 1e12:.3f}")
    print(f"spur_dbc = {result['spur_dbc']:.2f}")
    print(f"power_mw = {result['power'] * 1e3:.3f}")
    print(f"step_correction_ps = {step_correction * 1e12:.3f}")
    print(f"correction_sign = {int(step_correction < 0)}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)

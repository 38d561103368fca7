import heapq
import json
import math
import os
from collections import namedtuple
from pathlib import Path

from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from pemtick.model import Loop, Parameters, ratio_of

FEMTO = 1e-15
OUTPUTS = ("band", "fine", "align", "mod", "arm", "skip", "inj_en", "gate_en", "analog_en", "locked")
DETECTOR_OUTPUTS = ("inj_en", "gate_en")

# Register map of pemtick_ctrl
CONTROL, STATUS, DRIFT, LIVE = 0x0, 0x1, 0x2, 0x3
OVERRIDE_BAND, OVERRIDE_FINE, OVERRIDE_ALIGN = 0x4, 0x5, 0x6
STORE_BASE = 0x8

# Window of a kit flip-flop (sg13g2_dfrbp_1) around its clock edge. The Liberty setup and hold at the typical,
# slow and fast corners, for data and clock slews up to 0.5 ns, lie inside it.
SETUP_S = 200e-12
HOLD_S = 100e-12
RESOLVE_S = 10e-12               # an undecided first flip-flop settles this long after its edge


def control_word(enable=1, standby=0, ratio=32):
    return (enable & 1) | (standby & 1) << 1 | ((ratio // 4 - 5) & 3) << 2


def load_parameters():
    path = os.environ.get("PEMTICK_PARAMETERS")
    if not path:
        raise RuntimeError("PEMTICK_PARAMETERS is not set")
    return Parameters.from_json(path)


def record_results(entries):
    """Merge entries into the results file that the runner reads."""
    path = Path(os.environ["PEMTICK_RESULTS"])
    table = json.loads(path.read_text()) if path.is_file() else {}
    table.update(entries)
    path.write_text(json.dumps(table, indent=1, sort_keys=True))


class Cycle:
    """What the bench saw at one rising reference edge, outputs as they stood just before it."""

    __slots__ = ("number", "time", "correction", "error", "injected", "outputs")

    def __init__(self, number, time, outputs):
        self.number = number
        self.time = time
        self.outputs = outputs
        self.correction = None
        self.error = None
        self.injected = False


class Bench:
    """Reference and divided clock, converter and ring model closed around pemtick_ctrl."""

    def __init__(self, dut, params, seed=1, ratio=32):
        self.dut = dut
        self.params = params
        self.loop = Loop(params, ratio, seed)
        self.start = get_sim_time("fs") * FEMTO
        self.loop.time = self.start
        self.period = 1 / params.f_ref_hz
        self.next_rise = self.start + self.period
        self.next_fall = math.inf
        self.cycle = 0
        self.cycles = []
        self.readings = []
        self.outputs = {name: 0 for name in OUTPUTS}
        self.handles = {name: getattr(dut, name) for name in OUTPUTS}
        self.unknown = set()
        self.writes = []
        self.writing = False
        self.reads = []
        self.reading_address = None
        self.read_values = {}
        self.now_fs = get_sim_time("fs")
        self.read_only_fs = None
        self.pins = []
        self.release_reset = False
        self.fall_offset_s = 0.0       # falling reference edge against half a period, a duty-cycle error
        self.deposits = []
        self.deposit_count = 0
        self.watchers = []
        self.straps(0)
        dut.rst_n.value = 0
        dut.reg_write.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.sign.value = 0
        dut.mag.value = 0
        dut.ref_clk.value = 0
        dut.div_clk.value = 0

    def straps(self, preset, ratio=32, band=32, fine=1024, align=256):
        self.set_pins(test_preset=preset, test_ratio=ratio // 4 - 5, test_band=band, test_fine=fine,
                      test_align=align)

    def set_pins(self, **values):
        """Pin values, applied at the next step of the run so that a step callback may ask for them."""
        self.pins.append(values)

    def _apply_pins(self):
        for values in self.pins:
            for name, value in values.items():
                getattr(self.dut, name).value = value
        self.pins = []

    # Bus

    def write(self, address, data):
        self.writes.append((address, data))

    def read(self, address):
        self.reads.append(address)

    # Reference

    def stop_reference(self, missing, shift_s=0.0):
        """Drop the next missing rising edges; the edges after the gap move by shift_s."""
        self.next_rise += missing * self.period + shift_s

    def step_reference(self, shift_s):
        """The next reference edge and every one after it move by shift_s (positive, later)."""
        self.next_rise += shift_s

    def stop_reference_high(self, missing):
        """The reference stays high over the next missing rising edges and falls again at its own phase, half a
        period before it returns."""
        if math.isinf(self.next_fall):
            raise RuntimeError("the reference is low, so it cannot stop high")
        self.next_rise += missing * self.period
        self.next_fall = self.next_rise - self.period / 2 + self.fall_offset_s

    # Internal nodes

    def deposit(self, time, handle, bit, value):
        """Force one bit of an internal register at time; the logic's next assignment overrides it."""
        self.deposit_count += 1
        heapq.heappush(self.deposits, (time, self.deposit_count, handle, bit, value))

    def _apply_deposits(self, time):
        while self.deposits and self.deposits[0][0] <= time:
            _, _, handle, bit, value = heapq.heappop(self.deposits)
            word = int(handle.value)
            handle.value = (word & ~(1 << bit)) | (value << bit)

    # Main loop

    async def _go(self, time):
        target = max(int(round(time / FEMTO)), self.now_fs)
        if target == self.read_only_fs:
            target += 1
        if target > self.now_fs:
            await Timer(target - self.now_fs, "fs")
            self.now_fs = target
        self._apply_pins()

    def _drive(self, outputs):
        for event in outputs:
            if event[0] == "div":
                self.dut.div_clk.value = event[2]
            else:
                _, time, sign, magnitude, late = event
                self.dut.sign.value = sign
                self.dut.mag.value = (1 << magnitude) - 1
                self.readings.append((self.cycle, time, sign, magnitude, late))

    def _sample(self, names=OUTPUTS):
        for name in names:
            try:
                self.outputs[name] = int(self.handles[name].value)
            except ValueError:
                self.unknown.add(name)
        self.loop.set_outputs(self.loop.time, band=self.outputs["band"], fine=self.outputs["fine"],
                              align=self.outputs["align"], mod=self.outputs["mod"], arm=self.outputs["arm"],
                              gate_en=self.outputs["gate_en"], analog_en=self.outputs["analog_en"])

    def _rise(self, time):
        dut = self.dut
        self.cycle += 1
        record = Cycle(self.cycle, time, dict(self.outputs))
        inject = bool(self.outputs["inj_en"]) and not self.outputs["skip"]
        dut.ref_clk.value = 1
        result = self.loop.ref_rise(time, inject)
        if result is not None:
            record.error, record.correction = result
            record.injected = True
        self.cycles.append(record)
        self.next_fall = time + self.period / 2 + self.fall_offset_s
        self.next_rise = time + self.period

    def _fall(self):
        dut = self.dut
        dut.ref_clk.value = 0
        self.next_fall = math.inf
        if self.reading_address is not None:
            self.read_values[self.reading_address] = int(dut.reg_rdata.value)
            self.reading_address = None
        if self.release_reset:
            dut.rst_n.value = 1
            self.release_reset = False
        if self.writing:
            dut.reg_write.value = 0
            self.writing = False
        elif self.writes:
            address, data = self.writes.pop(0)
            dut.reg_addr.value = address
            dut.reg_wdata.value = data
            dut.reg_write.value = 1
            self.writing = True
            return
        if self.reads:
            self.reading_address = self.reads.pop(0)
            dut.reg_addr.value = self.reading_address

    async def reset(self, cycles=4):
        """Assert rst_n now and release it on a falling reference edge after cycles."""
        self.set_pins(rst_n=0)
        await self.run(cycles)
        self.release_reset = True
        await self.run(1)

    async def run(self, cycles, step=None):
        """Run the given number of reference cycles; step(bench) is called after every rising edge and
        ends the run early by returning True."""
        stop = self.cycle + cycles
        while self.cycle < stop:
            reference = min(self.next_rise, self.next_fall)
            forced = self.deposits[0][0] if self.deposits else math.inf
            time = min(reference, self.loop.next_time(), forced)
            outputs = self.loop.advance(time)
            if time != reference and time != forced and not outputs:
                continue
            await self._go(time)
            self._drive(outputs)
            self._apply_deposits(time)
            rose = fell = False
            if time == self.next_rise:
                self._rise(time)
                rose = True
            elif time == self.next_fall:
                self._fall()
                fell = True

            # The logic moves its outputs on the falling reference edge, and the divided clock's falling edge
            # can close the gate and stop injection through the detector. A change on the rising edge (a
            # register write) is taken half a cycle later, at the falling edge.
            divided = [event[2] for event in outputs if event[0] == "div"]
            if fell:
                names = OUTPUTS
            elif 0 in divided:
                names = DETECTOR_OUTPUTS
            else:
                names = ()
            if names or (divided and self.watchers):
                await ReadOnly()
                self.read_only_fs = self.now_fs
                if names:
                    self._sample(names)
                for watcher in self.watchers:
                    for level in divided:
                        watcher.divided_edge(self, time, level)
                    if fell:
                        watcher.reference_fall(self, time)
            if rose and step is not None and step(self):
                return True
        return False

    # Figures

    def corrections_since(self, cycle):
        return [(record.number, record.correction) for record in self.cycles
                if record.number >= cycle and record.correction is not None]

    def first_cycle(self, condition, since=0):
        for record in self.cycles:
            if record.number >= since and condition(record.outputs):
                return record.number
        return None

    def ratio_now(self):
        return ratio_of(self.outputs["mod"])


# DETECTOR CROSSINGS

class Synchroniser:
    """First flip-flop of a two-flop synchroniser on the falling reference edge, fed from the divided domain.

    A flag change at a divided edge inside the window around a falling reference edge leaves the flop undecided,
    so it resolves to the old or the new value by a seeded draw. The change made by the clear is left alone,
    because the falling edge itself launches it through a whole flip-flop delay.
    """

    def __init__(self, data, first, random, setup_s=SETUP_S, hold_s=HOLD_S):
        self.data = data
        self.first = first              # vector whose bit 0 takes the flag
        self.random = random
        self.setup_s = setup_s
        self.hold_s = hold_s
        self.level = None
        self.change = None              # (time, old, new) at the last divided edge that moved the flag
        self.edge = -math.inf
        self.draws = []                 # (time, resolved to the new value)

    def _draw(self):
        return int(self.random.random() < 0.5)

    def reference_fall(self, bench, time):
        if self.change is not None and 0 <= time - self.change[0] <= self.setup_s:
            changed, old, _ = self.change
            resolved = self._draw()
            self.draws.append((changed, bool(resolved)))
            if not resolved:
                bench.deposit(time + RESOLVE_S, self.first, 0, old)
        self.change = None
        self.edge = time
        self.level = int(self.data.value)

    def divided_edge(self, bench, time, _):
        level = int(self.data.value)
        if self.level is not None and level != self.level:
            self.change = (time, self.level, level)
            if time - self.edge <= self.hold_s:
                resolved = self._draw()
                self.draws.append((time, bool(resolved)))
                if resolved:
                    bench.deposit(time + RESOLVE_S, self.first, 0, level)
                self.change = None
        self.level = level


DividedEdge = namedtuple("DividedEdge", "time miss lost gate_en inj_en")
ReferenceEdge = namedtuple("ReferenceEdge", "time miss_sync lost_sync")


class DetectorLog:
    """The lost-reference detector's flags at every divided falling edge, its synchronised flags at every falling
    reference edge, the divided edge's place against the nearest falling reference edge, and the distance from
    every divided edge at which the detector took a new toggle value to the nearest rising reference edge."""

    def __init__(self, dut):
        detector = dut.lost_reference
        self.flags = (detector.miss, detector.lost)
        self.synchronised = (detector.miss_sync, detector.lost_sync)
        self.sampled = detector.previous
        self.divided = []               # DividedEdge at every falling divided edge
        self.reference = []             # ReferenceEdge at every falling reference edge
        self.positions = []             # divided edge minus the nearest falling reference edge
        self.toggle_samples = []        # (time, distance to the nearest toggle change)
        self.edge = -math.inf
        self.previous = None

    def reference_fall(self, bench, time):
        self.edge = time
        self.reference.append(ReferenceEdge(time, *(int(handle.value) for handle in self.synchronised)))

    def divided_edge(self, bench, time, level):
        previous = int(self.sampled.value)
        if self.previous is not None and previous != self.previous and bench.cycles:
            self.toggle_samples.append((time, min(time - bench.cycles[-1].time, bench.next_rise - time)))
        self.previous = previous
        if level:
            return
        self.divided.append(DividedEdge(time, *(int(handle.value) for handle in self.flags),
                                        bench.outputs["gate_en"], bench.outputs["inj_en"]))
        upcoming = bench.next_fall
        if math.isinf(upcoming):
            upcoming = bench.next_rise + bench.period / 2 + bench.fall_offset_s
        after, before = time - self.edge, upcoming - time
        self.positions.append(after if after <= before else -before)

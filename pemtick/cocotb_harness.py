import json
import math
import os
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
        self.next_fall = time + self.period / 2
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
            time = min(reference, self.loop.next_time())
            outputs = self.loop.advance(time)
            if time != reference and not outputs:
                continue
            await self._go(time)
            self._drive(outputs)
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
            if fell:
                names = OUTPUTS
            elif any(event[0] == "div" and not event[2] for event in outputs):
                names = DETECTOR_OUTPUTS
            else:
                names = ()
            if names:
                await ReadOnly()
                self.read_only_fs = self.now_fs
                self._sample(names)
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

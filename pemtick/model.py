import dataclasses
import heapq
import json
import math
import os
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
VENV_PYTHON = ROOT / "build" / "venv" / "bin" / "python"
RATIOS = (20, 24, 28, 32)
FINE_MID = 1024
FINE_CODES = 2048
BAND_CODES = 64
STAGES = 6
EDGE_LIMIT = 5e-12               # the specification's residual edge error


class ParameterError(ValueError):
    pass


def ratio_of(mod):
    return 4 * (5 + int(mod))


def mod_of(ratio):
    if ratio not in RATIOS:
        raise ValueError(f"ratio must be one of {RATIOS}, got {ratio}")
    return ratio // 4 - 5


# PARAMETER FILE

def _take(table, key, where):
    if not isinstance(table, dict):
        raise ParameterError(f"{where} is not a table")
    if key not in table:
        raise ParameterError(f"{where} has no key {key!r}")
    return table[key]


def _number(value, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{where} is not finite")
    if positive and value <= 0:
        raise ParameterError(f"{where} must be positive, got {value}")
    return value


def _numbers(value, where, length=None, minimum=1, positive=False):
    if not isinstance(value, list):
        raise ParameterError(f"{where} must be a list, got {type(value).__name__}")
    if length is not None and len(value) != length:
        raise ParameterError(f"{where} must hold {length} values, got {len(value)}")
    if len(value) < minimum:
        raise ParameterError(f"{where} needs at least {minimum} values, got {len(value)}")
    return tuple(_number(item, f"{where}[{index}]", positive) for index, item in enumerate(value))


def _ascending(values, where, strict=True):
    if any(later < earlier or (strict and later == earlier) for earlier, later in zip(values, values[1:])):
        raise ParameterError(f"{where} must be {'strictly ' if strict else ''}ascending")
    return values


@dataclass(frozen=True)
class Tuning:
    band: tuple
    f_hz: tuple
    fine_rel_per_code: float
    temp_rel_per_k: float

    def frequency(self, band, fine, temperature_shift_k=0.0):
        """Ring frequency, interpolated in log frequency between measured bands."""
        fine_factor = 1 + self.fine_rel_per_code * (fine - FINE_MID)
        temperature_factor = 1 + self.temp_rel_per_k * temperature_shift_k
        if len(self.band) == 1:
            if band != self.band[0]:
                raise ValueError(f"band {band} was not measured, only band {self.band[0]}")
            return self.f_hz[0] * fine_factor * temperature_factor
        logs = [math.log(value) for value in self.f_hz]
        lower = 0
        while lower < len(self.band) - 2 and band >= self.band[lower + 1]:
            lower += 1
        span = self.band[lower + 1] - self.band[lower]
        log_f = logs[lower] + (band - self.band[lower]) * (logs[lower + 1] - logs[lower]) / span
        return math.exp(log_f) * fine_factor * temperature_factor


@dataclass(frozen=True)
class Injection:
    error_s: tuple
    correction_s: tuple
    delay_s: float
    width_s: float = 100e-12     # the current pulse's length, over which a correction acts

    def correction(self, error):
        """Phase moved by one pulse; it holds the end values outside the fit and never opposes the error."""
        value = float(np.interp(error, self.error_s, self.correction_s))
        return 0.0 if value * error <= 0 else value


@dataclass(frozen=True)
class Converter:
    offset_s: float
    stage_s: tuple
    latency_s: float

    def read(self, div_late_s):
        """Sign and thermometer magnitude of a refd-to-div time, positive when div is late."""
        excess = div_late_s - self.offset_s
        return int(excess > 0), sum(abs(excess) >= stage for stage in self.stage_s)


@dataclass(frozen=True)
class Align:
    step_s: float
    codes: int
    insertion_s: float
    coarse_s: dict = field(default_factory=dict)

    def delay(self, code, ratio):
        return self.insertion_s + code * self.step_s + self.coarse_s.get(ratio, 0.0)


@dataclass(frozen=True)
class Parameters:
    corner: str
    source: str
    f_ref_hz: float
    tuning: Tuning
    injection: Injection
    converter: Converter
    chain_latency_s: float
    align: Align
    wake_s: dict
    ring_swing_v: float
    divider_fmax_hz: float = math.inf       # counter input, ring over 4; pulses above it are dropped
    output_phase: float = 1 / 6             # stage 3 taps one stage delay after the divider's stage 2
    release_offset_s: float = 0.0           # first ring edge after release, against the injection null
    window_edges: float = 1.0               # injection window half-width in ring periods
    counted_lead: float = 0.0               # counted ring edge ahead of the injection null, in ring periods

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ParameterError("the parameter file does not hold a table")
        corner = _take(data, "corner", "parameters")
        source = _take(data, "source", "parameters")
        for name, value in (("corner", corner), ("source", source)):
            if not isinstance(value, str) or not value:
                raise ParameterError(f"{name} must be a non-empty string")

        tuning_table = _take(data, "tuning", "parameters")
        bands = _numbers(_take(tuning_table, "band", "tuning"), "tuning.band")
        if any(band != int(band) or not 0 <= band < BAND_CODES for band in bands):
            raise ParameterError(f"tuning.band must hold band codes 0 to {BAND_CODES - 1}")
        bands = _ascending(tuple(int(band) for band in bands), "tuning.band")
        frequencies = _numbers(_take(tuning_table, "f_hz", "tuning"), "tuning.f_hz", len(bands), positive=True)
        _ascending(frequencies, "tuning.f_hz")
        tuning = Tuning(bands, frequencies,
                        _number(_take(tuning_table, "fine_rel_per_code", "tuning"), "tuning.fine_rel_per_code", True),
                        _number(_take(tuning_table, "temp_rel_per_k", "tuning"), "tuning.temp_rel_per_k"))

        injection_table = _take(data, "injection", "parameters")
        errors = _ascending(_numbers(_take(injection_table, "error_s", "injection"), "injection.error_s", minimum=2),
                            "injection.error_s")
        corrections = _numbers(_take(injection_table, "correction_s", "injection"), "injection.correction_s",
                               len(errors))
        if any(error * correction < 0 for error, correction in zip(errors, corrections)):
            raise ParameterError("injection.correction_s opposes the error somewhere: the fit pushes the wrong way")
        if errors[0] >= 0 or errors[-1] <= 0:
            raise ParameterError("injection.error_s must span both sides of the null")
        if 0.0 not in errors:
            place = int(np.searchsorted(errors, 0.0))
            errors = errors[:place] + (0.0,) + errors[place:]
            corrections = corrections[:place] + (0.0,) + corrections[place:]
        width = injection_table.get("width_s", Injection.width_s)
        injection = Injection(errors, corrections,
                              _number(_take(injection_table, "delay_s", "injection"), "injection.delay_s"),
                              _number(width, "injection.width_s", True))

        converter_table = _take(data, "converter", "parameters")
        stages = _numbers(_take(converter_table, "stage_s", "converter"), "converter.stage_s", STAGES, positive=True)
        converter = Converter(_number(_take(converter_table, "offset_s", "converter"), "converter.offset_s"),
                              _ascending(stages, "converter.stage_s", strict=False),
                              _number(_take(converter_table, "latency_s", "converter"), "converter.latency_s", True))

        align_table = _take(data, "align", "parameters")
        codes = _number(_take(align_table, "codes", "align"), "align.codes", True)
        if codes != int(codes):
            raise ParameterError("align.codes must be a whole number")
        coarse = align_table.get("coarse_s", {})
        if not isinstance(coarse, dict):
            raise ParameterError("align.coarse_s must be a table keyed by ratio")
        coarse_by_ratio = {}
        for key, value in coarse.items():
            if key not in {str(ratio) for ratio in RATIOS}:
                raise ParameterError(f"align.coarse_s has an unknown ratio {key!r}")
            coarse_by_ratio[int(key)] = _number(value, f"align.coarse_s.{key}")
        align = Align(_number(_take(align_table, "step_s", "align"), "align.step_s", True), int(codes),
                      _number(_take(align_table, "insertion_s", "align"), "align.insertion_s"), coarse_by_ratio)

        wake_table = _take(data, "wake_s", "parameters")
        wake = {name: _number(_take(wake_table, name, "wake_s"), f"wake_s.{name}") for name in ("bias", "replica", "tails")}
        if any(value < 0 for value in wake.values()):
            raise ParameterError("wake_s holds a negative time")

        f_ref = _number(_take(data, "f_ref_hz", "parameters"), "f_ref_hz", True)
        extras = {}
        for name in ("divider_fmax_hz", "output_phase", "release_offset_s", "window_edges", "counted_lead"):
            if name in data:
                extras[name] = _number(data[name], name, positive=name in ("divider_fmax_hz", "window_edges"))

        # The coarse offsets of align_delay follow the counted edge's lead on the null from ratio to ratio, so
        # without a measured lead the model takes the one that they imply
        others = [ratio for ratio in coarse_by_ratio if ratio != 32]
        if "counted_lead" not in extras and others:
            leads = [-coarse_by_ratio[ratio] / (1 / (ratio * f_ref) - 1 / (32 * f_ref)) for ratio in others]
            extras["counted_lead"] = float(np.mean(leads))
        return cls(corner, source, f_ref,
                   tuning, injection, converter,
                   _number(_take(data, "chain_latency_s", "parameters"), "chain_latency_s", True),
                   align, wake, _number(_take(data, "ring_swing_v", "parameters"), "ring_swing_v", True), **extras)

    @classmethod
    def from_json(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except OSError as error:
            raise ParameterError(f"cannot read {path}: {error}") from error
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path} is not valid JSON: {error}") from error
        return cls.from_dict(data)

    @property
    def wake_time_s(self):
        return max(self.wake_s.values())

    def best_codes(self, ratio, temperature_shift_k=0.0):
        """Band whose fine code for N f_ref lies nearest mid-range, and that fine code."""
        target = ratio * self.f_ref_hz
        best = None
        for band in (self.tuning.band if len(self.tuning.band) == 1 else range(BAND_CODES)):
            base = self.tuning.frequency(band, FINE_MID, temperature_shift_k)
            fine = FINE_MID + (target / base - 1) / self.tuning.fine_rel_per_code
            if 0 <= fine <= FINE_CODES - 1 and (best is None or abs(fine - FINE_MID) < abs(best[1] - FINE_MID)):
                best = (band, fine)
        if best is None:
            raise ValueError(f"no band reaches {target / 1e9:.2f} GHz")
        return best[0], int(round(best[1]))

    def align_code(self, ratio):
        """Align code that puts refd on the divided edge of a ring edge at the null."""
        wanted = self.injection.delay_s + self.chain_latency_s - self.converter.offset_s
        wanted -= self.counted_lead / (ratio * self.f_ref_hz)
        wanted -= self.align.insertion_s + self.align.coarse_s.get(ratio, 0.0)
        return int(round(wanted / self.align.step_s))


# EDGE-BY-EDGE LOOP

class Loop:
    """Ring, dividers, converter and output gate between the logic's pins.

    The ring phase counts cycles of the divider's tap, whose rising edges fall at whole numbers, and runs
    piecewise linearly, so every edge time is exact. A harness advances it to each of its own events and
    hands it the logic's outputs.
    """

    def __init__(self, params, ratio=32, seed=1):
        self.params = params
        self.random = np.random.default_rng(seed)
        self.time = 0.0
        self.phase = 0.0
        self.count = 0.0
        self.band, self.fine, self.align, self.mod = 0, FINE_MID, 0, mod_of(ratio)
        self.modulus = ratio
        self.next_terminal = float(ratio)
        self.temperature_shift_k = 0.0
        self.null_shift_s = 0.0       # refd moved against the null, as a drifted align would leave it
        self.held = True
        self.powered = True
        self.tails_on_at = -math.inf
        self.kick_rate = 0.0
        self.kick_end = None
        self.arm = 0
        self.gate_en = 0
        self.gate_first = 0
        self.gate_open = 0
        self.output_high = False
        self.pulse_start = None
        self.pulse_period = None
        self.pulse_passed = False
        self.div_level = 0
        self.events = []
        self.sequence = 0
        self.pfd_refd = None
        self.pfd_div = None
        self.corrections = []         # (ref edge, error before the pulse, correction)
        self.pulses = []              # (start, width, judged period, passed), passed pulses only
        self.rising_edges = []        # output rising edges that the gate passed
        self.record_edges = False
        self.div_edges = 0
        self.frequency_key = None
        self.frequency = self.gain = None

    # Frequency and state

    def ring_frequency(self):
        key = (self.band, self.fine, self.temperature_shift_k)
        if key != self.frequency_key:
            self.frequency_key = key
            self.frequency = self.params.tuning.frequency(*key)
            # Above its maximum the counter drops a growing share of pulses, so its count falls as the band rises
            excess = self.frequency / 4 / self.params.divider_fmax_hz
            self.gain = 1.0 if excess <= 1 else excess ** -2
        return self.frequency

    def running(self):
        return self.powered and not self.held and self.time >= self.tails_on_at

    def rate(self):
        if not self.running():
            return 0.0
        return self.ring_frequency() + self.kick_rate

    def count_gain(self):
        """Share of ring edges that the counter takes: it drops pulses above its maximum frequency."""
        self.ring_frequency()
        return self.gain

    def _schedule(self, time, kind, *values):
        self.sequence += 1
        heapq.heappush(self.events, (time, self.sequence, kind, values))

    def next_time(self):
        times = [self.events[0][0]] if self.events else []
        rate = self.rate()
        if rate > 0:
            times.append(max(self.time, self.time + (self.next_terminal - self.count) / (rate * self.count_gain())))
        if self.powered and self.time < self.tails_on_at:
            times.append(self.tails_on_at)
        return min(times) if times else math.inf

    # Time

    def advance(self, until):
        """Run to the time until, returning the divided edges and readings met on the way."""
        if until < self.time - 1e-18:
            raise ValueError(f"time runs backwards: {until:.6e} s after {self.time:.6e} s")
        outputs = []
        while True:
            stop = min(until, self.events[0][0]) if self.events else until
            self._run_linear(stop, outputs)
            if not self.events or self.events[0][0] > until:
                break
            time, _, kind, values = heapq.heappop(self.events)
            self._handle(time, kind, values, outputs)
        return outputs

    def _run_linear(self, stop, outputs):
        while self.time < stop:
            rate = self.rate()
            end = stop
            if self.powered and self.time < self.tails_on_at < stop and not self.held:
                end = self.tails_on_at
            if rate > 0:
                gain = self.count_gain()
                self._output_crossings(self.time, end, rate)
                # Crossings are found in time, not in count, so that a step that ends on the predicted
                # terminal count takes it despite rounding
                crossing = self.time + (self.next_terminal - self.count) / (rate * gain)
                while crossing <= end + 1e-21:
                    self._terminal_count(crossing, rate)
                    crossing = self.time + (self.next_terminal - self.count) / (rate * gain)
                self.count += (end - self.time) * rate * gain
                self.phase += (end - self.time) * rate
            self.time = end

    def _terminal_count(self, crossing, rate):
        # The divider counts a ring edge that runs ahead of the injected one by a share of the period
        latency = self.params.chain_latency_s - self.params.counted_lead / rate
        high_time = self.modulus / 2 / rate
        self._schedule(crossing + latency, "div", 1)
        self._schedule(crossing + latency + high_time, "div", 0)
        self.modulus = ratio_of(self.mod)
        self.next_terminal += self.modulus

    def _output_crossings(self, start, end, rate):
        offset = self.params.output_phase
        first = math.floor(2 * (self.phase - offset)) + 1
        last = math.floor(2 * (self.phase + (end - start) * rate - offset))
        if not (self.gate_en or self.gate_first or self.gate_open or self.record_edges) and last - first > 2:
            # A gate closed at every latch passes nothing, so the run skips to the last two crossings
            first = last - 1 if (last - first) % 2 else last - 2
        for half in range(first, last + 1):
            time = start + (half / 2 + offset - self.phase) / rate
            if half % 2 == 0:
                self._output_rise(time)
            else:
                self._output_fall(time)

    def _output_rise(self, time):
        self.output_high = True
        self.pulse_start = time
        self.pulse_passed = bool(self.gate_open)
        self.pulse_period = 1 / (ratio_of(self.mod) * self.params.f_ref_hz)
        if self.pulse_passed and self.record_edges:
            self.rising_edges.append(time)

    def _output_fall(self, time):
        if self.output_high and self.pulse_start is not None and self.pulse_passed:
            self.pulses.append((self.pulse_start, time - self.pulse_start, self.pulse_period, True))
        self.output_high = False
        self.pulse_start = None
        # Two ring-clocked latches take the enable, so it changes the gate only while the clock is low
        self.gate_open = self.gate_first
        self.gate_first = self.gate_en

    def _stop_output(self):
        """A held or unpowered ring stops low, cutting a high phase short."""
        if self.output_high:
            self._output_fall(self.time)

    def _handle(self, time, kind, values, outputs):
        self.time = max(self.time, time)
        if kind == "kick":
            self.kick_rate = values[0]
        elif kind == "kick_end":
            self.kick_rate = 0.0
            self.kick_end = None
        elif kind == "refd":
            # The converter is reset with the dividers, so it ignores refd while the ring is held
            if self.pfd_refd is None and not self.held and self.powered:
                self.pfd_refd = time
                self._convert()
        elif kind == "div":
            outputs.append(("div", time, values[0]))
            self.div_level = values[0]
            if values[0]:
                self.div_edges += 1
                if self.pfd_div is None:
                    self.pfd_div = time
                self._convert()
        elif kind == "reading":
            outputs.append(("reading", time) + values)

    def _convert(self):
        if self.pfd_refd is None or self.pfd_div is None:
            return
        late = self.pfd_div - self.pfd_refd
        sign, magnitude = self.params.converter.read(late)
        ready = max(self.pfd_div, self.pfd_refd) + self.params.converter.latency_s
        self._schedule(ready, "reading", sign, magnitude, late)
        self.pfd_refd = self.pfd_div = None

    # Inputs from the harness

    def ref_rise(self, time, inject):
        """A rising reference edge: release, refd and, if asked, one injection pulse."""
        self.advance(time)
        # The converter leaves reset with the ring, after the release edge's refd has passed it
        released = self.held and self.arm and self.powered
        if released:
            self._release(time)
        if self.powered and not self.held and not released:
            self._schedule(time + self.params.align.delay(self.align, ratio_of(self.mod)) + self.null_shift_s, "refd")
        if inject and self.running() and self.kick_end is None:
            return self._inject(time)
        return None

    def _release(self, time):
        frequency = self.ring_frequency()
        start = time + self.params.injection.delay_s + self.params.release_offset_s
        self.held = False
        self.phase = -frequency * (start - time)
        self.count = self.phase
        self.modulus = ratio_of(self.mod)
        self.next_terminal = float(self.modulus)

    def _inject(self, time):
        injection = self.params.injection
        null = time + injection.delay_s
        frequency = self.ring_frequency()
        rate = self.rate()
        phase_at_null = self.phase + rate * (null - self.time)
        count_at_null = self.count + rate * self.count_gain() * (null - self.time)
        last_terminal = self.next_terminal - self.modulus
        distance = min(abs(count_at_null - last_terminal), abs(self.next_terminal - count_at_null))
        if distance > self.params.window_edges:
            return None
        error = (round(phase_at_null) - phase_at_null) / frequency
        correction = injection.correction(error)
        # The pulse moves the phase over its width from the null on, so an edge at the null is not moved
        # and a late edge only by the part of the pulse before it
        span = max(injection.width_s, 2 * abs(correction))
        start = max(null, self.time)
        end = null + span
        self._schedule(start, "kick", correction * frequency / (end - start))
        self._schedule(end, "kick_end")
        self.kick_end = end
        self.corrections.append((time, error, correction))
        return error, correction

    def set_outputs(self, time, band=None, fine=None, align=None, mod=None, arm=None, gate_en=None,
                    analog_en=None):
        """The logic's outputs as they stand from time on."""
        self.advance(time)
        if band is not None:
            self.band = int(band)
        if fine is not None:
            self.fine = int(fine)
        if align is not None:
            self.align = int(align)
        if mod is not None:
            self.mod = int(mod)
        if gate_en is not None:
            self.gate_en = int(gate_en)
        if analog_en is not None and bool(analog_en) != self.powered:
            self._power(bool(analog_en))
        if arm is not None:
            if not arm and not self.held:
                self._stop_output()
                self.held = True
                self.kick_rate = 0.0
            if not arm:
                self.pfd_refd = self.pfd_div = None
                self.events = [event for event in self.events if event[2] not in ("kick", "kick_end", "refd", "div")]
                heapq.heapify(self.events)
                self.kick_end = None
                if self.div_level:
                    self._schedule(self.time, "div", 0)
            self.arm = int(arm)

    def _power(self, on):
        if not on:
            self._stop_output()
            self.powered = False
            self.kick_rate = 0.0
            self.pfd_refd = self.pfd_div = None
            return
        # Tails off leave the dividers and the ring's phase in any state until the next restart
        self.powered = True
        self.tails_on_at = self.time + self.params.wake_time_s
        self.count += float(self.random.integers(0, self.modulus))
        self.phase += float(self.random.random())

    def set_temperature_shift(self, kelvin):
        self.temperature_shift_k = float(kelvin)

    def release_in_lock(self, time):
        """Free the ring at time so that its edges meet every injection null at its current codes."""
        self.arm = 1
        self.set_outputs(time)
        self._release(time)


# RUNS WITH THE CODES HELD

def _held_codes_run(params, ratio, reference_edges, inject, band, fine, align=None):
    loop = Loop(params, ratio)
    loop.set_outputs(0.0, band=band, fine=fine, align=params.align_code(ratio) if align is None else align,
                     mod=mod_of(ratio), gate_en=1, analog_en=1)
    loop.release_in_lock(reference_edges[0])
    corrections = []
    for number, time in enumerate(reference_edges):
        result = loop.ref_rise(time, inject[number] and number > 0)
        corrections.append(None if result is None else result[1])
    loop.advance(reference_edges[-1] + 1 / params.f_ref_hz)
    return loop, corrections


def phase_step_response(params, step_s, cycles, fine_offset_codes=0, ratio=32, skips=(), step_cycle=1):
    """Correction at each reference edge after the reference steps late by step_s, codes held.

    The ring starts in lock at the best codes plus fine_offset_codes. Entry 0 is the release edge and
    has no pulse, and a skipped edge gives None.
    """
    period = 1 / params.f_ref_hz
    edges = [number * period + (step_s if number >= step_cycle else 0.0) for number in range(cycles + 1)]
    band, fine = params.best_codes(ratio)
    inject = [number not in set(skips) for number in range(cycles + 1)]
    _, corrections = _held_codes_run(params, ratio, edges, inject, band, fine + fine_offset_codes)
    return corrections


def deterministic_jitter(params, ratio, cycles, skip_every=8, fine_period=48, settle_cycles=64):
    """Rms time-interval error of the output edges in lock from the skip pattern and the fine limit cycle.

    The fine code dithers between the two codes that bracket N f_ref, each held for its share of
    fine_period cycles, so the mean frequency is the target. Random jitter is not in it.
    """
    if cycles <= settle_cycles + fine_period:
        raise ValueError(f"cycles must exceed {settle_cycles + fine_period}")
    band, _ = params.best_codes(ratio)
    base = params.tuning.frequency(band, FINE_MID)
    exact = FINE_MID + (ratio * params.f_ref_hz / base - 1) / params.tuning.fine_rel_per_code
    lower = math.floor(exact)
    upper_cycles = int(round((exact - lower) * fine_period))
    period = 1 / params.f_ref_hz

    loop = Loop(params, ratio)
    loop.set_outputs(0.0, band=band, fine=lower, align=params.align_code(ratio), mod=mod_of(ratio),
                     gate_en=1, analog_en=1)
    loop.release_in_lock(0.0)
    for number in range(1, cycles + 1):
        time = number * period
        loop.set_outputs(time, fine=lower + (1 if number % fine_period < upper_cycles else 0))
        if number == settle_cycles:
            loop.record_edges = True
        loop.ref_rise(time, number % skip_every != 0 if skip_every else True)
    loop.advance((cycles + 1) * period)

    edges = np.asarray(loop.rising_edges)
    if edges.size < 2 * ratio:
        raise RuntimeError("the gate passed too few output edges to judge")
    index = np.arange(edges.size)
    ideal = edges[0] + index / (ratio * params.f_ref_hz)
    error = edges - ideal
    error -= np.polyval(np.polyfit(index, error, 1), index)
    return float(np.sqrt(np.mean(error ** 2)))


# FIGURES OF A CLOSED-LOOP RUN

def settle_cycles(corrections, request_edge, gate_edge, limit=EDGE_LIMIT):
    """Reference cycles from a request to the later of the gate opening and the last correction above limit.

    corrections pairs reference-cycle numbers with corrections. A gate that never opened gives None.
    """
    if gate_edge is None:
        return None
    late = [cycle for cycle, correction in corrections if cycle >= request_edge and abs(correction) > limit]
    last = max(late) + 1 if late else request_edge
    return max(last, gate_edge) - request_edge


def narrowest_pulse_pct(pulses, since=-math.inf):
    """Narrowest high phase that the gate passed, as a share of the period it is judged against."""
    shares = [100 * width / period for start, width, period, passed in pulses if passed and start >= since]
    if not shares:
        raise ValueError("the gate passed no pulse")
    return min(shares)


# SCENARIOS WITH THE LOGIC

def to_dict(params):
    """The parameter table that from_dict reads back, for a run in another process."""
    data = dataclasses.asdict(params)
    data["tuning"] = {key: list(value) if isinstance(value, tuple) else value for key, value in data["tuning"].items()}
    data["injection"] = {key: list(value) if isinstance(value, tuple) else value
                         for key, value in data["injection"].items()}
    data["converter"]["stage_s"] = list(data["converter"]["stage_s"])
    data["align"]["coarse_s"] = {str(ratio): value for ratio, value in data["align"]["coarse_s"].items()}
    if math.isinf(data["divider_fmax_hz"]):
        del data["divider_fmax_hz"]
    return data


def run_logic(test_module, testcases, params_path, results_path, build_dir):
    """Run cocotb tests of pemtick_ctrl in Icarus with the model; returns the results file's table."""
    python = VENV_PYTHON if VENV_PYTHON.is_file() else Path(sys.executable)
    command = [str(python), "-m", "pemtick.cocotb_run", test_module, str(params_path), str(results_path),
               str(build_dir)] + list(testcases)
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), environment.get("PYTHONPATH")]))
    with open(Path(build_dir).parent / f"{Path(results_path).stem}.log", "w") as log:
        finished = subprocess.run(command, cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if finished.returncode != 0:
        raise RuntimeError(f"the cocotb run of {test_module} failed with status {finished.returncode}")
    results = json.loads(Path(results_path).read_text())
    if not isinstance(results, dict):
        raise RuntimeError("the cocotb run wrote no results table")
    return results


_scenario_cache = {}


def _scenarios(params, work_dir=None):
    """Start-up, every ordered ratio change and the standby trials, in one run of the logic."""
    key = json.dumps(to_dict(params), sort_keys=True)
    if key not in _scenario_cache:
        work = Path(work_dir or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="pemtick-model-"))
        work = work / "scenarios"
        work.mkdir(parents=True, exist_ok=True)
        path = work / "parameters.json"
        path.write_text(json.dumps(to_dict(params), indent=1))
        _scenario_cache[key] = run_logic("pemtick.cocotb_scenarios", ["ratio_changes_and_relock"], path,
                                         work / "results.json", work / "sim")
    return _scenario_cache[key]


def _figures(results, names):
    figures = {}
    for name in names:
        if results.get(name) is None:
            raise RuntimeError(f"the logic run gave no {name}: {results.get('note', 'no reason given')}")
        figures[name] = results[name]
    return figures


def relock(params, work_dir=None):
    """Worst relock from standby in reference cycles, on the logic with the model closing its loops."""
    return _figures(_scenarios(params, work_dir), ("relock_cycles",))


def ratio_changes(params, work_dir=None):
    """Worst settling over the 12 ordered ratio changes, and the narrowest pulse through the gate."""
    return _figures(_scenarios(params, work_dir), ("ratio_settle_cycles", "min_pulse_pct"))

import dataclasses
import functools
import math
import traceback

import cocotb

from pemtick.cocotb_harness import CONTROL, Bench, control_word, load_parameters, record_results
from pemtick.model import EDGE_LIMIT, mod_of, ratio_of

# Status register fields
STATUS_LOCKED = 0
STATUS_LOST = 1
STATUS_MISS = 2
STATUS_FAULT = 3
STATUS_FAILED = 4                 # four bits, one a ratio
STATUS_VALID = 8                  # four bits, one a ratio
PULSE_LIMIT = 45.0
FINE_TOLERANCE = 2e-3            # searched and stored codes within 0.2% of N f_ref, the counted search's reach


class CaseFailure(AssertionError):
    pass


def check(condition, reason):
    if not condition:
        raise CaseFailure(reason)


async def run_case(name, body):
    """Await one case's body and record 'pass' or the reason it failed under its name."""
    try:
        details = await body
        record_results({f"case:{name}": "pass", f"details:{name}": details or {}})
    except CaseFailure as failure:
        record_results({f"case:{name}": f"FAIL {failure}"})
    except Exception as error:
        last = traceback.extract_tb(error.__traceback__)[-1]
        record_results({f"case:{name}": f"FAIL crashed: {type(error).__name__} {error} "
                                        f"({last.filename.rsplit('/', 1)[-1]}:{last.lineno})"})


def case(function):
    """A cocotb test of its own, with a fresh reset."""

    @functools.wraps(function)
    async def wrapper(dut):
        await run_case(function.__name__, function(dut, load_parameters()))

    return cocotb.test()(wrapper)


SHARED = []


def shared_case(function):
    """A case that runs in turn on one calibrated start-up, to save the start-up's 40000 cycles."""
    SHARED.append(function)
    return function


# PARAMETER VARIANTS

def with_tuning(params, scale=1.0, **changes):
    """The same parameters with every band's frequency scaled, and other top-level fields replaced."""
    tuning = dataclasses.replace(params.tuning, f_hz=tuple(f * scale for f in params.tuning.f_hz))
    return dataclasses.replace(params, tuning=tuning, **changes)


def midway_scale(params, ratio):
    """Scale that puts N f_ref midway, in log frequency, between the two bands around it."""
    target = math.log(ratio * params.f_ref_hz)
    logs = [math.log(params.tuning.frequency(band, 1024)) for band in range(64)]
    below = max(band for band in range(63) if logs[band] <= target)
    return math.exp(target - (logs[below] + logs[below + 1]) / 2)


# STARTS

async def preset_start(dut, params, ratio=32, fine_offset=0, align_offset=0, seed=1, band=None, fine=None):
    """The strap start: the controller comes out of reset tracking at the given codes, ring in lock."""
    bench = Bench(dut, params, seed=seed, ratio=ratio)
    best_band, best_fine = params.best_codes(ratio)
    band = best_band if band is None else band
    fine = best_fine if fine is None else fine
    bench.straps(1, ratio, band, fine + fine_offset, params.align_code(ratio) + align_offset)
    bench.loop.set_outputs(bench.loop.time, band=band, fine=fine + fine_offset, mod=mod_of(ratio), analog_en=1)
    await bench.reset()
    return bench


async def product_start(dut, params, ratio=32, seed=1, limit=100000):
    """Reset with the straps low: calibration of every ratio, then the requested one up to an open gate."""
    bench = Bench(dut, params, seed=seed, ratio=ratio)
    bench.loop.set_outputs(bench.loop.time, analog_en=0)
    if ratio != 32:
        bench.write(CONTROL, control_word(ratio=ratio))
    await bench.reset()
    bench.searches = []
    previous = {"arm": 0, "inj_en": 0}

    # A search ends where the ring is held for its restart with injection on, after running without it
    def watch(bench):
        outputs = bench.outputs
        if previous["arm"] and not previous["inj_en"] and not outputs["arm"] and outputs["inj_en"]:
            bench.searches.append((ratio_of(outputs["mod"]), outputs["band"], outputs["fine"]))
        previous.update(arm=outputs["arm"], inj_en=outputs["inj_en"])
        return outputs["gate_en"] == 1

    await bench.run(limit, step=watch)
    return bench


def check_searches(bench, params, name):
    """Every band and fine search that finished landed within reach of N f_ref."""
    check(bench.searches, f"{name}: no band search finished")
    for ratio, band, fine in bench.searches:
        best_band, _ = params.best_codes(ratio)
        error = frequency_error(params, band, fine, ratio)
        check(abs(band - best_band) <= 2, f"{name}: N = {ratio} searched band {band}, best {best_band}")
        check(abs(error) < FINE_TOLERANCE, f"{name}: N = {ratio} searched band {band} fine {fine} is "
                                           f"{error * 100:+.2f}% off")
    return [list(search) for search in bench.searches]


async def read_register(bench, address):
    bench.read(address)
    await bench.run(3)
    check(address in bench.read_values, f"register {address:#x} was not read")
    return bench.read_values.pop(address)


async def until(bench, condition, limit):
    """Run until condition(bench) holds after a rising edge; the cycle it held at, or None."""
    if await bench.run(limit, step=condition):
        return bench.cycle
    return None


# RULES THAT HOLD IN EVERY CASE

def gate_cycles(bench, since=0):
    return [record for record in bench.cycles if record.number >= since and record.outputs["gate_en"]]


def check_gate_rules(bench, since=0, name="the run"):
    """No pulse under 45% through the gate, no correction above 5 ps with the gate open, unknown outputs none."""
    check(not bench.unknown, f"unknown outputs {sorted(bench.unknown)} in {name}")
    since_time = next((record.time for record in bench.cycles if record.number >= since), bench.start)
    passed = [100 * width / period for start, width, period, through in bench.loop.pulses
              if through and start >= since_time]
    if passed:
        check(min(passed) >= PULSE_LIMIT, f"a pulse of {min(passed):.1f}% passed the gate in {name}")
    for record in gate_cycles(bench, since):
        if record.correction is not None and abs(record.correction) > EDGE_LIMIT:
            raise CaseFailure(f"a {record.correction * 1e12:.1f} ps correction at cycle {record.number} "
                              f"with the gate open in {name}")
        if not record.outputs["locked"]:
            raise CaseFailure(f"gate open without lock at cycle {record.number} in {name}")
    return min(passed) if passed else None


def status_bits(word, first, count=1):
    return (word >> first) & ((1 << count) - 1)


def frequency_error(params, band, fine, ratio, temperature_shift_k=0.0):
    return params.tuning.frequency(band, fine, temperature_shift_k) / (ratio * params.f_ref_hz) - 1


def last_large_correction(bench, since):
    large = [record.number for record in bench.cycles
             if record.number >= since and record.correction is not None and abs(record.correction) > EDGE_LIMIT]
    return max(large) if large else None


async def ready(bench, limit=2000):
    """Every shared case starts from an open gate. A case before it that failed may have left the ring off its
    calibration temperature or null, so those return to calibration before a second wait."""
    opened = await until(bench, lambda b: b.outputs["gate_en"] == 1, limit)
    if opened is None:
        bench.loop.set_temperature_shift(0.0)
        bench.loop.null_shift_s = 0.0
        opened = await until(bench, lambda b: b.outputs["gate_en"] == 1, limit)
    check(opened is not None, "the loop was not locked at the start of the case")


def write_request(bench, address, data):
    """Queue a register write; the cycle whose rising edge takes it."""
    check(not bench.writes and not bench.writing, "a register write was still pending")
    bench.write(address, data)
    return bench.cycle + 1


async def settle(bench, request_cycle, limit=400, watch=64, close_limit=16):
    """Cycles from a request to the later of the gate reopening and the last correction above 5 ps.

    The gate must first close, because a request that leaves it open has changed nothing yet. A gate that
    stays open for close_limit cycles, or does not reopen within limit, gives None.
    """
    closed = await until(bench, lambda b: b.outputs["gate_en"] == 0 and b.cycle > request_cycle, close_limit)
    if closed is None:
        return None, None
    opened = await until(bench, lambda b: b.outputs["gate_en"] == 1, limit)
    if opened is None:
        return None, None
    await bench.run(watch)
    late = last_large_correction(bench, request_cycle)
    settled = max(opened, (late + 1) if late is not None else request_cycle) - request_cycle
    return settled, opened

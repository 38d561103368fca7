import dataclasses
import math
import statistics
from random import Random

import cocotb

from pemtick.cocotb_checks import (
    FINE_TOLERANCE, SHARED, STATUS_FAILED, STATUS_LOCKED, STATUS_LOST, STATUS_VALID, case, check, check_gate_rules,
    check_searches,
    frequency_error, load_parameters, midway_scale, preset_start, product_start, read_register, ready, run_case,
    settle, shared_case, status_bits, until, with_tuning, write_request)
from pemtick.cocotb_harness import (CONTROL, HOLD_S, OVERRIDE_ALIGN, OVERRIDE_BAND, OVERRIDE_FINE, SETUP_S, STATUS,
                                    STORE_BASE, DetectorLog, Synchroniser, control_word)
from pemtick.model import EDGE_LIMIT, RATIOS, mod_of

CYCLES_PER_CODE = 20             # tracking moves fine at most one code in 16 cycles
RELOCK_LIMIT = 16                # the specification's relock from standby
CHANGE_LIMIT = 32                # and its ratio change
WINDOW_CYCLES = 10000            # design review, R7
WINDOW_PLACE_S = -50e-12         # flag change against the synchronisers' edge, mid-window
WINDOW_STOPS = 8                 # reference stops of each length
WINDOW_SEED = 7
TOGGLE_MARGIN_S = 1e-9           # the toggle's sample from its change, design review, R7


async def stored_codes(bench, ratio):
    index = mod_of(ratio)
    first = await read_register(bench, STORE_BASE + 2 * index)
    second = await read_register(bench, STORE_BASE + 2 * index + 1)
    return first & 0x3f, second & 0x7ff, (first >> 6) & 0x1ff


async def calibrated_ratios(bench, params, name):
    """Every ratio valid, none failed, and each stored band and fine within reach of N f_ref."""
    status = await read_register(bench, STATUS)
    valid, failed = status_bits(status, STATUS_VALID, 4), status_bits(status, STATUS_FAILED, 4)
    check(valid == 0xf and failed == 0, f"{name}: valid ratios {valid:04b}, failed {failed:04b}")
    codes = {}
    for ratio in RATIOS:
        band, fine, align = await stored_codes(bench, ratio)
        error = frequency_error(params, band, fine, ratio)
        check(abs(error) < FINE_TOLERANCE, f"{name}: N = {ratio} stored band {band} fine {fine} is "
                                           f"{error * 100:+.2f}% off")
        codes[ratio] = (band, fine, align)
    return codes


async def change_ratio(bench, ratio, limit=400):
    request = write_request(bench, CONTROL, control_word(ratio=ratio))
    settled, _ = await settle(bench, request, limit)
    check(settled is not None, f"no open gate within {limit} cycles of the change to N = {ratio}")
    check(bench.ratio_now() == ratio, f"modulus for N = {bench.ratio_now()} after the change to {ratio}")
    return settled


async def standby_round(bench, shift_k=0.0, null_shift_s=0.0, sleep=20, limit=400):
    """Standby and wake-up; the cycles from the wake-up write to a settled loop with the gate open."""
    ratio = bench.ratio_now()
    write_request(bench, CONTROL, control_word(standby=1, ratio=ratio))
    asleep = await until(bench, lambda b: b.outputs["analog_en"] == 0, 50)
    check(asleep is not None, "analog_en never fell in standby")
    open_then = [record.number for record in bench.cycles if record.outputs["gate_en"]]
    check(open_then and open_then[-1] < asleep, "the gate was still open when the tails went off")
    await bench.run(sleep)
    bench.loop.set_temperature_shift(bench.loop.temperature_shift_k + shift_k)
    bench.loop.null_shift_s = null_shift_s
    request = write_request(bench, CONTROL, control_word(ratio=ratio))
    settled, _ = await settle(bench, request, limit)
    check(settled is not None, f"no open gate within {limit} cycles of the wake-up "
                               f"({shift_k:+.0f} K, null {null_shift_s * 1e12:+.0f} ps)")
    return settled


# ONE CALIBRATED START-UP

@cocotb.test()
async def calibrated_cases(dut):
    """Product start with the straps low, then every shared case in turn on the same loop."""
    params = load_parameters()
    bench = await product_start(dut, params)
    for body in SHARED:
        await run_case(body.__name__, body(bench, params))


@shared_case
async def startup_all_ratios(bench, params):
    check(bench.outputs["gate_en"] == 1, f"the gate never opened in {bench.cycle} cycles")
    check(bench.ratio_now() == 32, f"the gate opened at N = {bench.ratio_now()}, not the requested 32")
    codes = await calibrated_ratios(bench, params, "start-up")
    await bench.run(64)
    check_gate_rules(bench, name="start-up")
    return {"gate_cycle": bench.first_cycle(lambda outputs: outputs["gate_en"]), "codes": codes}


@shared_case
async def band_search(bench, params):
    """Each search's band and counted fine code as the ring is held for the restart that follows it."""
    searches = check_searches(bench, params, "start-up")
    searched = {ratio for ratio, _, _ in bench.searches}
    check(searched == set(RATIOS), f"searches finished for N = {sorted(searched)} only")
    return {"searches": searches}


@shared_case
async def standby_keeps_codes(bench, params):
    await ready(bench)
    before = [await stored_codes(bench, ratio) for ratio in RATIOS]
    settled = await standby_round(bench)
    after = [await stored_codes(bench, ratio) for ratio in RATIOS]
    check(before == after, f"stored codes moved over standby from {before} to {after}")
    check_gate_rules(bench, name="standby")
    check(settled <= RELOCK_LIMIT, f"relock took {settled} cycles")
    return {"relock_cycles": settled}


@shared_case
async def wake_after_temperature_change(bench, params):
    """S6: the ring moves by the standby temperature change, so acquisition must fix frequency within 16 cycles."""
    await ready(bench)
    worst = 0
    for shift in (10.0, -20.0, 10.0):
        worst = max(worst, await standby_round(bench, shift_k=shift))
        await bench.run(100)
    check_gate_rules(bench, name="the warm wake-up")
    check(worst <= RELOCK_LIMIT, f"relock took {worst} cycles")
    return {"relock_cycles": worst}


@shared_case
async def align_off_after_wake(bench, params):
    """M2: wake-ups with the null moved by 10, 20 and 100 ps against the stored align."""
    await ready(bench)
    start = bench.cycle
    _, fine_before, _ = await stored_codes(bench, bench.ratio_now())
    results, misses = {}, []
    for shift in (10e-12, 20e-12, 100e-12):
        settled = await standby_round(bench, null_shift_s=shift, limit=1000)
        drift = bench.outputs["fine"] - fine_before
        if abs(drift) > 4:
            misses.append(f"align {shift * 1e12:.0f} ps off left fine {drift:+d} codes from its stored value")
        if settled > RELOCK_LIMIT:
            misses.append(f"align {shift * 1e12:.0f} ps off relocked in {settled} cycles")
        results[f"{shift * 1e12:.0f}ps"] = settled
        await bench.run(100)
    check_gate_rules(bench, since=start, name="the align cases")

    # the null returns over one more standby, so the cases after this one start aligned
    await standby_round(bench, limit=1000)
    check(not misses, "; ".join(misses))
    return results


@shared_case
async def ratio_change_after_warming(bench, params):
    """S4: 40 K of warming while tracking, then a change to every other ratio."""
    await ready(bench)
    base = bench.loop.temperature_shift_k
    for step in range(1, 41):
        bench.loop.set_temperature_shift(base + step)
        await bench.run(kelvin_cycles(params))
    worst = 0
    for ratio in (28, 24, 20, 32):
        worst = max(worst, await change_ratio(bench, ratio))
    check_gate_rules(bench, name="the warm ratio changes")
    check(worst <= CHANGE_LIMIT, f"a ratio change on a warm die took {worst} cycles")
    return {"settle_cycles": worst}


def kelvin_cycles(params):
    """Reference cycles for one kelvin of a ramp that tracking can follow."""
    return math.ceil(CYCLES_PER_CODE * abs(params.tuning.temp_rel_per_k) / params.tuning.fine_rel_per_code)


@shared_case
async def temperature_ramp(bench, params):
    """R3: tracking at N = 32 while the tuning curve moves from 27 C to -40 C and on to 125 C."""
    await ready(bench)
    start = bench.cycle
    for low, high, extreme in ((round(bench.loop.temperature_shift_k), -67, "-40 C"), (-67, 98, "125 C")):
        direction = 1 if high > low else -1
        for shift in range(low + direction, high + direction, direction):
            bench.loop.set_temperature_shift(float(shift))
            await bench.run(kelvin_cycles(params))
        await bench.run(100)
        check(bench.outputs["gate_en"] == 1 and bench.outputs["locked"] == 1, f"not locked at {extreme}")
    check_gate_rules(bench, since=start, name="the temperature ramp")


# START-UPS OF THEIR OWN

@case
async def midway_start_then_first_change(dut, params):
    """R2: N f_ref midway between two bands at start-up, then a first change to N = 20."""
    midway = with_tuning(params, midway_scale(params, 32))
    bench = await product_start(dut, midway)
    check(bench.outputs["gate_en"] == 1, "the gate never opened at start-up")
    settled = await change_ratio(bench, 20)
    check_gate_rules(bench, name="the midway case")
    check(settled <= CHANGE_LIMIT, f"the first change to N = 20 settled in {settled} cycles")
    return {"settle_cycles": settled}


@case
async def unreachable_ratio(dut, params):
    """Bands that top out below 2.4 GHz: only N = 20 can be calibrated, and N = 32 is requested."""
    slow = with_tuning(params, 2.3e9 / params.tuning.frequency(63, 2047))
    bench = await product_start(dut, slow)
    status = await read_register(bench, STATUS)
    failed = status_bits(status, STATUS_FAILED, 4)
    check(failed == 0b1110, f"failed ratios {failed:04b}, expected 1110 (24, 28 and 32)")
    check(bench.outputs["gate_en"] == 0, "the gate opened on a ratio that no band reaches")
    check(not bench.outputs["inj_en"], "injection left on for a failed ratio")
    await change_ratio(bench, 20, limit=2000)
    check_gate_rules(bench, name="the unreachable case")


@case
async def divider_drops_fast_bands(dut, params):
    """R8: cml2cmos and the counter rated to 5% above 800 MHz drop pulses while band search probes faster bands."""
    dropping = dataclasses.replace(params, divider_fmax_hz=1.05 * 32 * params.f_ref_hz / 4)
    bench = await product_start(dut, dropping)
    searches = check_searches(bench, dropping, "with a dropping divider")
    status = await read_register(bench, STATUS)
    failed = status_bits(status, STATUS_FAILED, 4)
    searched = {ratio for ratio, _, _ in bench.searches}
    check(searched == set(RATIOS), f"searches finished for N = {sorted(searched)} only, failed ratios {failed:04b}")
    check(failed == 0, f"failed ratios {failed:04b} with a dropping divider")
    check_gate_rules(bench, name="the dropping divider case")
    return {"searches": searches}


# PRESET STARTS

@case
async def registers(dut, params):
    bench = await preset_start(dut, params)
    await bench.run(60)
    control = await read_register(bench, CONTROL)
    check(control == control_word(ratio=32), f"control reads {control:#06x} after a preset start at N = 32")
    status = await read_register(bench, STATUS)
    check(status_bits(status, STATUS_LOCKED) == bench.outputs["locked"], "status lock bit differs from locked")
    band, fine, align = await stored_codes(bench, 32)
    best_band, best_fine = params.best_codes(32)
    check((band, fine, align) == (best_band, best_fine, params.align_code(32)),
          f"stored codes {band}, {fine}, {align} are not the preset ones")

    # stored codes are read-only
    bench.write(STORE_BASE + 2 * mod_of(32), 0x1234)
    bench.write(STORE_BASE + 2 * mod_of(32) + 1, 0x0123)
    await bench.run(6)
    check(await stored_codes(bench, 32) == (band, fine, align), "a write changed the stored codes")

    # the override drives the codes and freezes the integrator
    bench.write(OVERRIDE_FINE, 1500)
    bench.write(OVERRIDE_ALIGN, 100)
    bench.write(OVERRIDE_BAND, 0x8000 | 40)
    await bench.run(8)
    outputs = bench.outputs
    check((outputs["band"], outputs["fine"], outputs["align"]) == (40, 1500, 100),
          f"override gave {outputs['band']}, {outputs['fine']}, {outputs['align']}")
    check(await read_register(bench, OVERRIDE_FINE) == 1500, "override fine does not read back")
    bench.write(OVERRIDE_BAND, 40)
    await bench.run(8)
    check(bench.outputs["band"] == best_band, "the codes did not return when the override was cleared")


@case
async def tracking_integrator(dut, params):
    """From a preset start 6 fine codes fast and 12 ps of align off, both codes must walk to the null."""
    bench = await preset_start(dut, params, fine_offset=6, align_offset=24)
    _, best_fine = params.best_codes(32)
    await bench.run(400)
    fine = bench.outputs["fine"]
    align = bench.outputs["align"]
    check(abs(fine - best_fine) <= 2, f"fine ended at {fine}, best {best_fine}")
    check(abs(align - params.align_code(32)) <= 6, f"align ended at {align}, null at {params.align_code(32)}")
    skips = [record.number for record in bench.cycles[-64:] if record.outputs["skip"]]
    check(len(skips) == 8, f"{len(skips)} skips in the last 64 cycles of tracking, expected 8")
    late = [abs(record.correction) for record in bench.cycles[-100:] if record.correction is not None]
    check(max(late) < EDGE_LIMIT, f"corrections up to {max(late) * 1e12:.1f} ps after 300 cycles")
    check_gate_rules(bench, since=bench.cycle - 100, name="tracking")
    return {"fine": fine, "align": align}


@case
async def lock_and_loss(dut, params):
    """Lock after four zero readings; a reference step of a third of a ring period loses it and the gate closes."""
    bench = await preset_start(dut, params)
    locked = await until(bench, lambda b: b.outputs["locked"] == 1, 100)
    check(locked is not None, "never locked from a preset start in lock")
    await ready(bench, 100)
    await bench.run(40)
    check_gate_rules(bench, name="lock")
    bench.step_reference(1 / (3 * 32 * params.f_ref_hz))
    step_cycle = bench.cycle + 1
    lost = await until(bench, lambda b: b.outputs["locked"] == 0, 20)
    check(lost is not None, "a 104 ps reference step did not lose lock")
    await bench.run(4)
    closed = bench.first_cycle(lambda outputs: not outputs["gate_en"], since=step_cycle)
    check(closed is not None and closed <= lost + 2, f"the gate closed at cycle {closed}, lock lost at {lost}")
    back = await until(bench, lambda b: b.outputs["gate_en"] == 1, 400)
    check(back is not None, "the gate never reopened after loss of lock")
    await bench.run(40)
    check_gate_rules(bench, since=back, name="the relock after the step")


@case
async def lost_reference(dut, params):
    bench = await preset_start(dut, params)
    await ready(bench, 100)
    await bench.run(20)
    bench.stop_reference(100)
    await bench.run(1)
    check(bench.cycles[-1].outputs["gate_en"] == 0, "the gate was still open when the reference returned")
    check(not bench.cycles[-1].injected, "the first returning edge injected")
    returned = bench.cycle

    # The flag itself reaches the status register only for the cycles before the restart clears it
    back = await until(bench, lambda b: b.outputs["gate_en"] == 1, 400)
    check(back is not None, "the gate never reopened after the reference returned")
    restart = bench.first_cycle(lambda outputs: not outputs["arm"], since=returned)
    check(restart is not None and restart < back, "no restart between the return and the reopened gate")
    status = await read_register(bench, STATUS)
    check(not status_bits(status, STATUS_LOST), "the lost-reference flag stayed set after the restart")
    check_gate_rules(bench, name="the lost reference case")


@case
async def fine_beyond_band_reach(dut, params):
    """R3: a preset band that even the top fine code cannot bring to N f_ref, fine already near its rail."""
    best_band, _ = params.best_codes(32)
    low_band = best_band - 1
    while frequency_error(params, low_band, 2047, 32) > -0.01:
        low_band -= 1
    bench = await preset_start(dut, params, band=low_band, fine=2030)
    locked = await until(bench, lambda b: b.outputs["gate_en"] == 1, 3000)
    check(locked is not None, f"band {low_band} cannot reach N f_ref and no band step led to lock")
    check(bench.outputs["band"] > low_band, f"locked at band {bench.outputs['band']}")
    await bench.run(100)
    check_gate_rules(bench, name="the band step")
    return {"band": bench.outputs["band"], "fine": bench.outputs["fine"]}


@case
async def reference_stop_at_eight_phases(dut, params):
    """R7: the reference stops for 1 us and returns at eight ring phases; the gate stays closed until lock."""
    bench = await preset_start(dut, params)
    ring_period = 1 / (32 * params.f_ref_hz)
    for phase in range(8):
        await ready(bench, 600)
        await bench.run(20)
        stop = bench.cycle
        bench.stop_reference(100, phase * ring_period / 8)
        back = await until(bench, lambda b: b.outputs["gate_en"] == 1, 600)
        check(back is not None, f"no relock after the return at phase {phase}/8")
        check_gate_rules(bench, since=stop, name=f"the return at phase {phase}/8")


@case
async def lost_reference_restart_after_drift(dut, params):
    """S2: the die cools by 30 K while the reference is away, so the restart must release the frozen codes."""
    bench = await preset_start(dut, params)
    await ready(bench, 100)
    await bench.run(20)
    bench.stop_reference(100)
    bench.loop.set_temperature_shift(-30.0)
    await bench.run(1)
    back = await until(bench, lambda b: b.outputs["gate_en"] == 1, 1500)
    check(back is not None, "no relock after the reference returned to a cooler die")
    check_gate_rules(bench, name="the drift across a lost reference")


@case
async def short_gaps_block_injection(dut, params):
    """S3: two missing edges, returning half a ring period off, must not inject outside the window."""
    bench = await preset_start(dut, params)
    ring_period = 1 / (32 * params.f_ref_hz)
    await ready(bench, 100)
    await bench.run(20)
    gap = bench.cycle
    bench.stop_reference(2, ring_period / 2)
    await bench.run(3)
    returning = next(record for record in bench.cycles if record.number == gap + 1)
    check(not returning.outputs["gate_en"], "the gate was open when the reference returned")
    large = [record for record in bench.cycles if record.number > gap and record.correction is not None
             and abs(record.correction) > 0.3 * ring_period]
    check(not large, f"an injection pulled the ring by {large[0].correction * 1e12 if large else 0:.0f} ps "
                     f"after the gap")
    back = await until(bench, lambda b: b.outputs["gate_en"] == 1, 600)
    check(back is not None, "no relock after the gap")
    check_gate_rules(bench, name="the short gap")


@case
async def divider_slip_restarts(dut, params):
    """S5: a reference step of 0.6 ring period slips the divider; the loop must restart with its last good codes."""
    bench = await preset_start(dut, params)
    await ready(bench, 100)
    await bench.run(40)
    bench.step_reference(0.6 / (32 * params.f_ref_hz))
    step = bench.cycle + 1
    back = await until(bench, lambda b: b.outputs["gate_en"] == 1 and b.cycle > step + 2, 600)
    check(back is not None, "lock never returned after the divider slipped")
    arm_low = bench.first_cycle(lambda outputs: not outputs["arm"], since=step)
    check(arm_low is not None, "no restart after the slip")
    check_gate_rules(bench, since=step + 3, name="the slip")


@case
async def reference_gaps_at_eight_phases(dut, params):
    """M1: gaps of 1, 3 and 100 edges returning at eight ring phases; no pulse under 45% at any time."""
    bench = await preset_start(dut, params)
    ring_period = 1 / (32 * params.f_ref_hz)
    narrowest = 100.0
    for missing in (1, 3, 100):
        for phase in range(8):
            await ready(bench, 600)
            await bench.run(12)
            stop = bench.cycle
            bench.stop_reference(missing, phase * ring_period / 8)
            back = await until(bench, lambda b: b.outputs["gate_en"] == 1, 600)
            check(back is not None, f"no relock after a gap of {missing} returning at phase {phase}/8")
            narrowest = min(narrowest, check_gate_rules(bench, since=stop, name=f"a gap of {missing} at "
                                                                                 f"phase {phase}/8") or 100.0)
    return {"narrowest_pulse_pct": narrowest}


@case
async def divided_edge_in_synchroniser_window(dut, params):
    """R7: for 10^4 cycles in lock the divided falling edge sits inside the window of the detector's
    synchronisers, whose first flip-flops resolve at random; then stops of the reference, held high over one and
    over four edges, must still be caught at the first missed edge."""
    bench = await preset_start(dut, params)
    await ready(bench, 100)
    stored = await stored_codes(bench, 32)
    detector = dut.lost_reference
    draws = Random(WINDOW_SEED)
    log = DetectorLog(dut)
    synchronisers = {"miss": Synchroniser(detector.miss, detector.miss_meta, draws),
                     "lost": Synchroniser(detector.lost, detector.lost_meta, draws)}
    bench.watchers = [log, *synchronisers.values()]

    # The divided edge trails the falling reference edge in lock, so a reference that stays high a little
    # longer than half a period puts the detector's flags inside the synchronisers' window
    await bench.run(64)
    natural = statistics.mean(log.positions[-48:])
    bench.fall_offset_s = natural - WINDOW_PLACE_S
    await bench.run(1)

    # LOCK WITH THE EDGE IN THE WINDOW
    start = bench.cycle + 1
    first_divided, first_reference = len(log.divided), len(log.reference)
    band, fine, align = (bench.outputs[name] for name in ("band", "fine", "align"))
    await bench.run(WINDOW_CYCLES)
    divided = log.divided[first_divided:]
    positions = log.positions[first_divided:]
    inside = sum(-SETUP_S <= position <= HOLD_S for position in positions)
    check(inside == len(positions) >= WINDOW_CYCLES,
          f"{inside} of {len(positions)} divided edges inside the synchronisers' window in {WINDOW_CYCLES} cycles")
    flagged = [edge for edge in divided if edge.miss or edge.lost]
    check(not flagged, f"{len(flagged)} divided edges saw a miss or lost flag in lock, first at "
                       f"{flagged[0].time * 1e9 if flagged else 0:.2f} ns")
    synchronised = [edge for edge in log.reference[first_reference:] if edge.miss_sync or edge.lost_sync]
    check(not synchronised, f"{len(synchronised)} falling reference edges saw a synchronised flag in lock")
    dropped = [edge for edge in divided if not (edge.gate_en and edge.inj_en)]
    check(not dropped, f"gate or injection low after {len(dropped)} divided edges in lock")
    records = [record for record in bench.cycles if record.number >= start]
    for name in ("gate_en", "inj_en", "locked", "arm"):
        low = [record.number for record in records if not record.outputs[name]]
        check(not low, f"{name} low in {len(low)} of {len(records)} cycles in lock, first at cycle "
                       f"{low[0] if low else 0}")
    uninjected = [record.number for record in records if not record.outputs["skip"] and not record.injected]
    check(not uninjected, f"{len(uninjected)} cycles without a skip did not inject")
    skips = sum(record.outputs["skip"] for record in records)
    check(abs(skips - len(records) / 8) <= 1, f"{skips} skips in {len(records)} cycles, one in eight expected")
    bands = {record.outputs["band"] for record in records}
    fines = [record.outputs["fine"] for record in records]
    aligns = [record.outputs["align"] for record in records]
    check(bands == {band}, f"band moved from {band} to {sorted(bands)} in lock")
    check(max(abs(code - fine) for code in fines) <= 2, f"fine moved from {fine} over {min(fines)} to "
                                                       f"{max(fines)} in lock")
    check(max(abs(code - align) for code in aligns) <= 6, f"align moved from {align} over {min(aligns)} to "
                                                         f"{max(aligns)} in lock")
    check_gate_rules(bench, since=start, name="lock with the divided edge in the window")
    check(await stored_codes(bench, 32) == stored, "the stored codes moved in lock")

    # The toggle changes on the rising reference edge and must stay clear of the divided edge that samples it
    opened = divided[0].time if divided else math.inf
    margins = [margin for time, margin in log.toggle_samples if time >= opened]
    check(len(margins) >= WINDOW_CYCLES - 1, f"the toggle was sampled {len(margins)} times in {WINDOW_CYCLES} "
                                             f"cycles")
    check(min(margins) >= TOGGLE_MARGIN_S, f"the toggle's sample came {min(margins) * 1e9:.2f} ns from its change")
    lock_draws = sum(len(synchroniser.draws) for synchroniser in synchronisers.values())

    # STOPS IN THE SAME CONDITIONS
    # The reference stays high and falls again at its own phase, so that fall meets the divided edge that sets
    # miss after one missing edge, or lost after four
    arrivals = {"miss": [], "lost": []}
    for missing, name in ((1, "miss"), (4, "lost")):
        for trial in range(WINDOW_STOPS):
            await ready(bench, 600)
            await bench.run(20)
            where = f"a stop of {missing} at trial {trial}"
            gone = bench.next_rise
            stop = bench.cycle
            first_divided, first_reference = len(log.divided), len(log.reference)
            first_draw = {key: len(value.draws) for key, value in synchronisers.items()}
            bench.stop_reference_high(missing)
            back = await until(bench, lambda b: b.outputs["gate_en"] == 1, 600)
            check(back is not None, f"no relock after {where}")
            check_gate_rules(bench, since=stop, name=where)
            returning = next(record for record in bench.cycles if record.number == stop + 1)
            check(not returning.injected, f"the returning edge injected after {where}")

            # first missed divided edge
            before = [edge for edge in log.divided[first_divided:] if edge.time <= gone]
            edges = [edge for edge in log.divided[first_divided:] if edge.time > gone]
            check(before and not before[-1].miss, f"miss already set before {where}")
            check(len(edges) >= missing, f"only {len(edges)} divided edges after {where}")
            check(edges[0].miss and not edges[0].gate_en and not edges[0].inj_en,
                  f"the first missed divided edge left miss {edges[0].miss}, gate {edges[0].gate_en}, "
                  f"injection {edges[0].inj_en} in {where}")
            if missing == 4:
                check(not edges[2].lost and edges[3].lost,
                      f"lost at the first four missed divided edges {[edge.lost for edge in edges[:4]]} in {where}")
            else:
                check(not any(edge.lost for edge in edges), f"lost set after {where}")
            changed = edges[missing - 1].time

            # The first flip-flop takes the flag at the falling edge in whose window it changed or at the next
            # one, so the synchronised flag rises two or three falling edges after the change
            new_draws = synchronisers[name].draws[first_draw[name]:]
            check(len(new_draws) == 1 and new_draws[0][0] == changed,
                  f"{len(new_draws)} draws of the {name} synchroniser in {where}")
            other = "lost" if name == "miss" else "miss"
            check(len(synchronisers[other].draws) == first_draw[other], f"the {other} synchroniser drew in {where}")
            falls = [edge for edge in log.reference[first_reference:] if edge.time > changed]
            arrival = next((number for number, edge in enumerate(falls, 1) if getattr(edge, f"{name}_sync")), None)
            expected = 2 if new_draws[0][1] else 3
            check(arrival == expected, f"{name}_sync rose at falling edge {arrival} after the change, expected "
                                       f"{expected}, in {where}")
            arrivals[name].append(arrival)
            if missing == 1:
                check(not any(edge.lost_sync for edge in falls), f"lost_sync rose after {where}")

    for name, found in arrivals.items():
        check(set(found) == {2, 3}, f"the {name} synchroniser resolved only to {sorted(set(found))} edges "
                                    f"in {WINDOW_STOPS} stops")
    return {"natural_place_ps": natural * 1e12, "fall_offset_ps": bench.fall_offset_s * 1e12,
            "inside": inside, "toggle_margin_ns": min(margins) * 1e9, "lock_draws": lock_draws,
            "codes": [band, fine, align], "fine_span": [min(fines), max(fines)],
            "align_span": [min(aligns), max(aligns)], "arrivals": arrivals}

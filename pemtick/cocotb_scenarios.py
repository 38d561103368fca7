import cocotb

from pemtick.cocotb_checks import product_start, settle, write_request
from pemtick.cocotb_harness import CONTROL, control_word, load_parameters, record_results
from pemtick.model import narrowest_pulse_pct

# Every ordered pair of ratios once, starting from the start-up ratio, so each ratio is first visited by a change
RATIO_TOUR = (32, 20, 24, 28, 32, 24, 20, 28, 24, 32, 28, 20, 32)

# Standby trials: ratio, sign of the temperature change over standby, and the null's move against the stored align
STANDBY_TEMPERATURE_K = 10.0
STANDBY_TRIALS = ((32, 1.0, 20e-12), (32, -1.0, -20e-12), (20, 1.0, -20e-12), (20, -1.0, 20e-12),
                  (24, 1.0, 10e-12), (28, -1.0, -10e-12))
SETTLE_LIMIT = 400
STANDBY_CYCLES = 40


async def change_ratio(bench, ratio):
    request = write_request(bench, CONTROL, control_word(ratio=ratio))
    settled, _ = await settle(bench, request, SETTLE_LIMIT)
    return settled


async def ratio_tour(bench):
    worst = 0
    changes = []
    for old, new in zip(RATIO_TOUR, RATIO_TOUR[1:]):
        settled = await change_ratio(bench, new)
        changes.append({"from": old, "to": new, "cycles": settled, "modulus": bench.ratio_now()})
        if settled is None or bench.ratio_now() != new:
            return None, changes
        worst = max(worst, settled)
    return worst, changes


async def standby_trials(bench):
    """Wake-ups with the divider state drawn at random by the model, the ring moved by the standby temperature
    change and the null moved by up to 20 ps against the stored align."""
    worst = 0
    trials = []
    for ratio, direction, null_shift in STANDBY_TRIALS:
        if bench.ratio_now() != ratio and await change_ratio(bench, ratio) is None:
            return None, trials
        write_request(bench, CONTROL, control_word(standby=1, ratio=ratio))
        await bench.run(STANDBY_CYCLES)
        bench.loop.set_temperature_shift(bench.loop.temperature_shift_k + direction * STANDBY_TEMPERATURE_K)
        bench.loop.null_shift_s = null_shift
        request = write_request(bench, CONTROL, control_word(ratio=ratio))
        settled, _ = await settle(bench, request, SETTLE_LIMIT)
        trials.append({"ratio": ratio, "kelvin": direction * STANDBY_TEMPERATURE_K,
                       "null_shift_ps": null_shift * 1e12, "cycles": settled})
        if settled is None:
            return None, trials
        worst = max(worst, settled)
    return worst, trials


@cocotb.test()
async def ratio_changes_and_relock(dut):
    params = load_parameters()
    bench = await product_start(dut, params, seed=11)
    if not bench.outputs["gate_en"]:
        record_results({"note": f"the gate never opened in {bench.cycle} cycles of start-up"})
        return
    settle_worst, changes = await ratio_tour(bench)
    try:
        narrowest = narrowest_pulse_pct(bench.loop.pulses)
    except ValueError:
        narrowest = None
    relock_worst, trials = await standby_trials(bench)
    notes = []
    if settle_worst is None:
        last = changes[-1]
        notes.append(f"the change from N = {last['from']} to {last['to']} left N = {last['modulus']} "
                     f"after {last['cycles']} cycles")
    if relock_worst is None:
        notes.append(f"a standby trial did not relock: {trials[-1] if trials else 'no trial ran'}")
    record_results({"note": "; ".join(notes), "ratio_settle_cycles": settle_worst, "ratio_changes": changes,
                    "min_pulse_pct": narrowest,
                    "relock_cycles": relock_worst, "relock_trials": trials, "unknown_outputs": sorted(bench.unknown),
                    "startup_cycles": bench.first_cycle(lambda outputs: outputs["gate_en"])})

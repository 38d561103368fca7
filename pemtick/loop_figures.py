"""Figures of the closed loop from its waveforms."""

import numpy as np

from pemtick import measure

LOCK_LIMIT = 15e-12        # loss-of-lock threshold at 3.2 GHz


def injection_centres(time, inj_p, inj_n):
    """Centre of every injection pulse (inj_p above inj_n)."""
    pulse = np.asarray(inj_p) - np.asarray(inj_n)
    starts = measure.crossings(time, pulse, 0.0, "rising")
    ends = measure.crossings(time, pulse, 0.0, "falling")
    if len(starts) == 0:
        raise ValueError("no injection pulse")
    ends = ends[ends > starts[0]]
    count = min(len(starts), len(ends))
    return (starts[:count] + ends[:count]) / 2


def refd_to_div(time, refd, div, after, vdd):
    """Time from the first refd edge to the first div edge after `after` (positive: div late)."""
    refd_edges = measure.crossings(time, refd, vdd / 2, "rising")
    div_edges = measure.crossings(time, div, vdd / 2, "rising")
    refd_edges = refd_edges[refd_edges > after]
    div_edges = div_edges[div_edges > after]
    if len(refd_edges) == 0 or len(div_edges) == 0:
        raise ValueError("no refd or div edge in the window")
    return div_edges[0] - refd_edges[0]


def free_period(ring_edges, start, stop, minimum=10):
    """Mean period of a free-running ring from its rising edges between start and stop."""
    edges = np.asarray(ring_edges, dtype=float)
    edges = edges[(edges > start) & (edges < stop)]
    if edges.size < minimum:
        raise ValueError(f"{edges.size} free-running ring edges where {minimum} are needed")
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def fine_trim(ring_edges, start, stop, fine, target_period, gain_hz_per_code, minimum=10):
    """Fine code that brings a free-running ring to target_period, from its rising edges between start
    and stop, and the period it ran at. The fine code raises the frequency."""
    period = free_period(ring_edges, start, stop, minimum)
    if gain_hz_per_code <= 0 or target_period <= 0:
        raise ValueError("the fine gain and the target period must be positive")
    code = fine + int(round((1 / target_period - 1 / period) / gain_hz_per_code))
    return code, period


def secant_trim(codes, periods, target_period):
    """Fine code that brings a free-running ring to target_period, from its periods at two codes, and the
    gain in Hz a code that those two give. The fine code raises the frequency."""
    if len(codes) != 2 or len(periods) != 2 or codes[0] == codes[1]:
        raise ValueError("the secant trim needs periods at two different codes")
    if min(periods) <= 0 or target_period <= 0:
        raise ValueError("the periods and the target period must be positive")
    gain = (1 / periods[0] - 1 / periods[1]) / (codes[0] - codes[1])
    if gain <= 0:
        raise ValueError("the ring's frequency does not rise with the fine code")
    return codes[0] + int(round((1 / target_period - 1 / periods[0]) / gain)), gain


NEEDED = ("time", "v(ref)", "v(op2)", "v(on2)", "v(inj_p)", "v(inj_n)", "v(clk_p)", "v(clk_n)", "v(locked_l)", "i(vvcc)", "i(vvdd)")


def loop_figures(waves, vcc, vdd, f_ref, ratio, cycles, window=8, hold=4):
    """Lock, edge error, spur and power over the last `window` reference cycles of a run of `cycles`."""
    missing = [name for name in NEEDED if name not in waves]
    if missing:
        raise ValueError(f"the loop run saved no {', '.join(missing)}")
    time = waves["time"]
    ref_edges = measure.crossings(time, waves["v(ref)"], vdd / 2, "rising")
    if len(ref_edges) < cycles + 1:
        raise ValueError(f"{len(ref_edges)} reference edges where {cycles + 1} were expected")
    ref_edges = ref_edges[:cycles + 1]
    ring_edges = measure.crossings(time, waves["v(op2)"] - waves["v(on2)"], 0.0, "rising")
    injections = injection_centres(time, waves["v(inj_p)"], waves["v(inj_n)"])
    ring_period = (ref_edges[-1] - ref_edges[0]) / cycles / ratio

    counts = measure.counts_per_cycle(ring_edges, ref_edges)
    settled = injections[(injections >= ref_edges[cycles - window] - ring_period) & (injections < ref_edges[cycles])]
    correction = measure.corrections(ring_edges, settled)
    tail = correction[settled >= ref_edges[cycles - hold] - ring_period]

    logic_locked = bool(waves["v(locked_l)"][-1] > vdd / 2)
    counted = bool(np.all(counts[-window:] == ratio))
    small = len(tail) > 0 and bool(np.all(np.abs(tail) < LOCK_LIMIT))

    start, stop = ref_edges[cycles - window], ref_edges[cycles]
    power = (measure.average_power(time, np.full_like(time, vcc), waves["i(vvcc)"], start, stop)
             + measure.average_power(time, np.full_like(time, vdd), waves["i(vvdd)"], start, stop))
    return {
        "counts": counts,
        "injections": settled,
        "corrections": correction,
        "locked": int(counted and logic_locked and small),
        "held": int(counted and small),
        "logic_locked": int(logic_locked),
        "edge_error": measure.edge_error(correction, last=len(correction)),
        "spur_dbc": measure.spur_dbc(time, waves["v(clk_p)"] - waves["v(clk_n)"], f_ref, start, window),
        "power": power,
    }


def tie_pp(edges, ref_edges, ratio):
    """Largest peak-to-peak time-interval error of the edges over one reference cycle.

    In each cycle the ideal edges lie on the reference's own grid, period over ratio, so a constant
    offset drops out and only the spread of the edges within the cycle counts.
    """
    edges = measure._increasing(edges, "edges", ratio)
    ref = measure._increasing(ref_edges, "ref_edges", 2)
    ratio = measure._count(ratio, "ratio", 1)
    worst = 0.0
    for start, stop in zip(ref[:-1], ref[1:]):
        inside = edges[(edges >= start) & (edges < stop)]
        if inside.size != ratio:
            raise ValueError(f"{inside.size} edges in the reference cycle from {start:.6e} s where {ratio} were expected")
        error = inside - np.arange(ratio) * (stop - start) / ratio
        worst = max(worst, float(np.ptp(error)))
    return worst


def step_response(corrections, cycle_of, step_cycle, step):
    """Correction at the edge that brought a reference delayed by step, against the edge before it.

    A late reference must pull the ring later, so both the correction and its change from the edge
    before must be negative. share is the part of the step that the one pulse removed.
    """
    corrections = measure._vector(corrections, "corrections", 2)
    cycle_of = np.asarray(cycle_of)
    step = measure._positive(step, "step")
    if cycle_of.shape != corrections.shape:
        raise ValueError(f"{cycle_of.size} cycle numbers for {corrections.size} corrections")
    at = corrections[cycle_of == step_cycle]
    before = corrections[cycle_of == step_cycle - 1]
    if at.size != 1 or before.size != 1:
        raise ValueError(f"{at.size} injections at the stepped edge and {before.size} at the one before, one each expected")
    change = float(at[0] - before[0])
    return {
        "correction": float(at[0]),
        "baseline": float(before[0]),
        "share": -change / step,
        "right_sign": bool(at[0] < 0 and change < 0),
    }


def model_error(model, transistor, step):
    """Largest difference between the model's and the transistors' corrections after a step, in percent of it."""
    model = measure._vector(model, "model corrections", 1)
    transistor = measure._vector(transistor, "transistor corrections", 1)
    step = measure._positive(step, "step")
    if model.size < transistor.size:
        raise ValueError(f"the model gave {model.size} corrections for {transistor.size} transistor ones")
    return float(np.max(np.abs(model[:transistor.size] - transistor))) / step * 100

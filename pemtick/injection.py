"""Edge-timing figures of the injected ring: phase against each pulse, injection strength and time-interval error."""

import numpy as np

from pemtick import measure


def ring_phase(ring_edges, centre, period, fit_edges=4, guard=None):
    """Time from a pulse centre to the ring edge nearest it on the line fitted to the last fit_edges edges
    before the pulse, wrapped into (-period/2, period/2]. Positive: the ring edge comes after the centre."""
    edges = measure._increasing(ring_edges, "ring_edges", 2)
    period = measure._positive(period, "period")
    fit_edges = measure._count(fit_edges, "fit_edges", 2)
    guard = 0.5 * period if guard is None else measure._positive(guard, "guard")
    stop = int(np.searchsorted(edges, centre - guard, side="left"))
    if stop < fit_edges:
        raise ValueError(f"fewer than {fit_edges} ring edges before the pulse at {centre:.6e} s")
    index = np.arange(stop - fit_edges, stop)
    slope, intercept = np.polyfit((index - stop).astype(float), edges[index] - centre, 1)
    offset = intercept % slope
    return offset - slope if offset > slope / 2 else offset


def phase_errors(phases, null, period):
    """Error of the ring before each pulse against the null, wrapped into (-period/2, period/2].
    Positive: the ring is late, so a pulse must advance it."""
    phases = measure._vector(phases, "phases")
    period = measure._positive(period, "period")
    return period / 2 - (period / 2 - (phases - float(null))) % period


def settled_phase(phases, period, tolerance=1e-12):
    """Ring phase once the pulses have pulled it in: the mean of the last two phases, which must agree
    within `tolerance`. A free-running frequency trimmed to within a fine code keeps this within a
    fraction of a picosecond of the null."""
    phases = measure._vector(phases, "phases", 2)
    step = phase_errors(phases[-1:], phases[-2], period)[0]
    if abs(step) > tolerance:
        raise ValueError(f"the ring phase still moves by {step * 1e12:.2f} ps a pulse")
    return float(phases[-2] + step / 2)


def strengths(errors, drift=0.0):
    """Share of the phase error that each pulse removes: (error before it - error before the next +
    drift) over the error before it, where `drift` is what the free-running ring adds to the error over
    one reference cycle. One value fewer than the errors."""
    errors = measure._vector(errors, "errors", 2)
    before = errors[:-1]
    if np.any(before == 0):
        raise ValueError("a pulse with no error has no strength")
    return (before - errors[1:] + float(drift)) / before


def pulses_to_settle(errors, limit=5e-12):
    """Number of pulses after the first one before the error stays under `limit`, or None if it never does."""
    errors = np.abs(measure._vector(errors, "errors"))
    for count in range(errors.size):
        if np.all(errors[count:] < limit):
            return count
    return None


def tie_peak_to_peak(edges, ref_edges, ratio):
    """Largest peak-to-peak time-interval error of the output edges within one reference cycle, over every
    whole cycle between ref_edges. Each edge is taken against the ideal grid of period (cycle / ratio), so
    the error includes any drift of the ring as well as the kick of each pulse."""
    edges = measure._increasing(edges, "edges", 2)
    ref = measure._increasing(ref_edges, "ref_edges", 2)
    ratio = measure._count(ratio, "ratio", 2)
    worst = 0.0
    for start, stop in zip(ref[:-1], ref[1:]):
        inside = edges[(edges >= start) & (edges < stop)]
        if inside.size != ratio:
            raise ValueError(f"{inside.size} output edges in the reference cycle from {start:.6e} s, not {ratio}")
        error = inside - (stop - start) / ratio * np.arange(ratio)
        worst = max(worst, float(np.ptp(error)))
    return worst

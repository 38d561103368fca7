import math

import numpy as np

from pemtick import measure
from pemtick.settling import edge_offsets, fit_injection


# TUNING

def ring_frequency(time, differential, after, minimum_edges=3):
    """Mean frequency of the rising zero crossings of a differential tap after `after`."""
    edges = measure.crossings(time, differential, 0.0, "rising")
    edges = edges[edges > after]
    if edges.size < minimum_edges:
        raise ValueError(f"{edges.size} ring edges after {after:.3e} s, at least {minimum_edges} needed")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def tap_swing(time, taps, after):
    """Mean single-ended peak-to-peak swing of the taps after `after`, and the swing of each tap."""
    if not taps:
        raise ValueError("no taps")
    time = measure._increasing(time, "time", 2)
    inside = time > after
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two samples after {after:.3e} s")
    swings = {}
    for name, value in taps.items():
        value = measure._vector(value, name, time.size)
        if value.size != time.size:
            raise ValueError(f"{name} does not have the length of time")
        swings[name] = float(np.ptp(value[inside]))
    return float(np.mean(list(swings.values()))), swings


def relative_slope(x_low, f_low, x_high, f_high, f_centre):
    """Relative frequency change per unit of x between two points, against f_centre."""
    for name, value in (("f_low", f_low), ("f_high", f_high), ("f_centre", f_centre)):
        measure._positive(value, name)
    if x_high == x_low:
        raise ValueError("the two points share one abscissa")
    return float((f_high - f_low) / (x_high - x_low) / f_centre)


def band_for(bands, frequencies, target):
    """Band code whose frequency, interpolated in log frequency between measured bands, is nearest target."""
    bands = measure._increasing(bands, "bands", 2)
    frequencies = measure._vector(frequencies, "frequencies", bands.size)
    if frequencies.size != bands.size:
        raise ValueError(f"{bands.size} bands but {frequencies.size} frequencies")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("the tuning curve does not rise with the band code")
    target = measure._positive(target, "target")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise ValueError(f"{target / 1e9:.3f} GHz lies outside the measured bands")
    codes = np.arange(int(bands[0]), int(bands[-1]) + 1)
    curve = np.exp(np.interp(codes, bands, np.log(frequencies)))
    return int(codes[np.argmin(np.abs(np.log(curve / target)))])


# INJECTION

def injection_response(ring_edges, centres, ref_edges, frequency, fit_edges=6):
    """Errors met and corrections made by each injection, the fitted strength k and null, and the delay
    from each reference edge to its null.

    The error is the free-running ring edge nearest the pulse, extrapolated from the edges before it,
    less the null (positive: ring late). The correction is positive when the pulse pulls the ring earlier.
    """
    centres = measure._increasing(np.atleast_1d(centres), "centres", 2)
    ref_edges = measure._increasing(np.atleast_1d(ref_edges), "ref_edges", 1)
    offsets = edge_offsets(ring_edges, centres, fit_edges)
    corrections = measure.corrections(ring_edges, centres, fit_edges=fit_edges)
    fit = fit_injection(offsets, corrections, frequency)

    # Near the null a straight line holds, and it sets k and the null where it has the points to
    k, null = fit["k"], fit["null"]
    near = np.abs(offsets - null) <= 25e-12
    if np.count_nonzero(near) >= 3 and np.ptp(offsets[near]) > 5e-12:
        slope, intercept = np.polyfit(offsets[near] - null, corrections[near], 1)
        if slope <= 0:
            raise ValueError("the corrections near the null grow the errors")
        k, null = float(slope), float(null - intercept / slope)
    errors = offsets - null

    delays = []
    for centre in centres:
        before = ref_edges[ref_edges < centre]
        if before.size == 0:
            raise ValueError(f"no reference edge before the pulse at {centre:.6e} s")
        delays.append(centre + null - before[-1])
    order = np.argsort(errors)
    return {
        "error": errors[order],
        "correction": corrections[order],
        "k": k,
        "k_sine": fit["k"],
        "null": null,
        "residual": fit["residual"],
        "delay": float(np.median(delays)),
    }


# CONVERTER

def converter_curve(readings):
    """Sign offset and stage thresholds from readings of (refd-to-div time, sign, magnitude).

    A positive time is div late, which must read sign 1. Each threshold is the midpoint between the
    largest |time| that reads fewer than k stages and the smallest that reads k or more, taken on each
    side whose readings reach all six stages and averaged over those sides. A reading out of order (a
    bubble) fails, and so do readings in which no side reaches all six stages.
    """
    if len(readings) < 4:
        raise ValueError(f"{len(readings)} converter readings, at least 4 needed")
    rows = []
    for reading in readings:
        try:
            time, sign, magnitude = reading
            time = float(time)
        except (TypeError, ValueError) as error:
            raise ValueError(f"garbled converter reading {reading!r}") from error
        if sign not in (0, 1) or int(magnitude) != magnitude or not 0 <= magnitude <= 6 or not math.isfinite(time):
            raise ValueError(f"garbled converter reading {reading!r}")
        rows.append((time, int(sign), int(magnitude)))
    rows.sort()
    times = np.array([row[0] for row in rows])
    signs = np.array([row[1] for row in rows])
    magnitudes = np.array([row[2] for row in rows])
    if np.any(np.diff(times) == 0):
        raise ValueError("two readings at one time")

    flips = np.flatnonzero(np.diff(signs) != 0)
    if flips.size != 1 or signs[0] != 0 or signs[-1] != 1:
        raise ValueError("sign does not change once from 0 (div early) to 1 (div late)")
    offset = float((times[flips[0]] + times[flips[0] + 1]) / 2)

    sides = []
    for side in (times > offset, times < offset):
        distance = np.abs(times[side] - offset)
        order = np.argsort(distance)
        distance, counts = distance[order], magnitudes[side][order]
        if np.any(np.diff(counts) < 0):
            raise ValueError("the magnitude falls as the time difference grows")
        if counts.size == 0 or counts[-1] < 6:
            continue
        edges = []
        for stage in range(1, 7):
            first = np.flatnonzero(counts >= stage)[0]
            lower = distance[first - 1] if first > 0 else 0.0
            edges.append((lower + distance[first]) / 2)
        sides.append(edges)
    if not sides:
        raise ValueError("no side of the readings reaches all six stages")
    return {"offset": offset, "stages": [float(value) for value in np.mean(sides, axis=0)], "sides": len(sides)}


# SETTLING

def settle_time(time, value, start, tolerance):
    """Time from `start` until value stays within tolerance of its final value."""
    time, value = measure._waveform(time, value)
    tolerance = measure._positive(tolerance, "tolerance")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start:.3e} s lies outside the data")
    final = value[-1]
    tail = time >= start
    outside = np.flatnonzero(np.abs(value[tail] - final) > tolerance)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    moments = time[tail]
    if last == moments.size - 1 or moments[-1] - moments[last + 1] < 0.2 * (moments[-1] - start):
        raise ValueError("the value has not settled well before the end of the run")
    return float(moments[last + 1] - start)

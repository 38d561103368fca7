import math
from pathlib import Path

import numpy as np


# INPUT CHECKS

def _vector(values, name, min_length=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < min_length:
        raise ValueError(f"{name} needs at least {min_length} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _increasing(values, name, min_length=1):
    array = _vector(values, name, min_length)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must be strictly increasing")
    return array


def _waveform(time, value, min_length=2):
    time = _increasing(time, "time", min_length)
    value = _vector(value, "value", min_length)
    if value.size != time.size:
        raise ValueError(f"time has {time.size} points but value has {value.size}")
    return time, value


def _positive(number, name):
    try:
        number = float(number)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number") from error
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be positive, got {number}")
    return number


def _count(number, name, minimum):
    try:
        whole = int(number)
    except (TypeError, ValueError, OverflowError) as error:
        raise ValueError(f"{name} is not an integer") from error
    if isinstance(number, bool) or whole != number or whole < minimum:
        raise ValueError(f"{name} must be an integer of at least {minimum}, got {number}")
    return whole


# NGSPICE WAVEFORMS

def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name to a numpy array, with 'time' first.
    Raises ValueError on a missing or empty file, a header whose first name is
    not 'time', a row with the wrong number of columns, a value that is not a
    finite number, or time that does not strictly increase.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")

    header_line, names = lines[0]
    if names[0] != "time":
        raise ValueError(f"{path}:{header_line} header does not start with 'time'")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}:{header_line} header repeats a vector name")
    rows = lines[1:]
    if not rows:
        raise ValueError(f"{path} has a header but no data")

    for number, fields in rows:
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number} has {len(fields)} columns, header has {len(names)}")
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            try:
                [float(field) for field in fields]
            except ValueError as error:
                raise ValueError(f"{path}:{number} holds a value that is not a number") from error
        raise
    if not np.all(np.isfinite(data)):
        number = rows[int(np.argwhere(~np.isfinite(data))[0, 0])][0]
        raise ValueError(f"{path}:{number} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        number = rows[int(np.argmax(np.diff(data[:, 0]) <= 0)) + 1][0]
        raise ValueError(f"{path}:{number} time does not increase")

    return {name: data[:, column].copy() for column, name in enumerate(names)}


# EDGES

def crossings(time, value, level=0.0, edge="rising"):
    """Times at which value crosses level on the given edge ('rising' or 'falling').

    Each crossing is interpolated linearly between the two samples around it.
    A sample exactly at level counts as above it.
    """
    time, value = _waveform(time, value)
    level = float(level)
    above = value >= level
    if edge == "rising":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "falling":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"edge must be 'rising' or 'falling', got {edge!r}")

    v0 = value[index]
    v1 = value[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def counts_per_cycle(ring_edges, ref_edges):
    """Number of ring edges in each reference interval [ref_edges[i], ref_edges[i+1])."""
    ring = _increasing(ring_edges, "ring_edges", 0)
    ref = _increasing(ref_edges, "ref_edges", 2)
    return np.diff(np.searchsorted(ring, ref, side="left"))


def _line(index, times, index_origin, time_origin):
    # Fit about the injection to keep picosecond offsets well above rounding.
    slope, intercept = np.polyfit((index - index_origin).astype(float), times - time_origin, 1)
    return slope, intercept


def corrections(ring_edges, inj_times, fit_edges=6, skip_after=2, guard=None):
    """Phase correction applied to the ring by each injection, in seconds.

    A line (edge index to time) is fitted to the last fit_edges ring edges
    earlier than t_inj - guard, and another to fit_edges edges starting
    skip_after edges after the first edge later than t_inj + guard. Neither
    fit may reach past a neighbouring injection. The correction is the
    before-line minus the after-line at the edge index nearest t_inj.

    Sign: positive when the injection moved the ring's edges earlier
    (advanced the ring), negative when it retarded them.

    guard defaults to half the median ring period. Raises ValueError when
    either side of an injection has too few edges.
    """
    edges = _increasing(ring_edges, "ring_edges", 2)
    injections = _increasing(np.atleast_1d(inj_times), "inj_times", 1)
    fit_edges = _count(fit_edges, "fit_edges", 2)
    skip_after = _count(skip_after, "skip_after", 0)
    if guard is None:
        guard = 0.5 * float(np.median(np.diff(edges)))
    else:
        guard = _positive(guard, "guard")

    result = np.empty(injections.size)
    for number, t_inj in enumerate(injections):
        lower = injections[number - 1] + guard if number > 0 else -np.inf
        upper = injections[number + 1] - guard if number + 1 < injections.size else np.inf

        # Edges before the pulse
        stop = int(np.searchsorted(edges, t_inj - guard, side="left"))
        start = stop - fit_edges
        if start < 0 or edges[start] <= lower:
            raise ValueError(f"fewer than {fit_edges} ring edges before the injection at {t_inj:.6e} s")

        # Edges after the pulse
        begin = int(np.searchsorted(edges, t_inj + guard, side="right")) + skip_after
        end = begin + fit_edges
        if end > edges.size or edges[end - 1] >= upper:
            raise ValueError(f"fewer than {fit_edges} ring edges after the injection at {t_inj:.6e} s")

        before = np.arange(start, stop)
        after = np.arange(begin, end)
        slope_before, intercept_before = _line(before, edges[before], stop, t_inj)
        slope_after, intercept_after = _line(after, edges[after], stop, t_inj)

        nearest = round(-intercept_before / slope_before)
        result[number] = (intercept_before + slope_before * nearest) - (intercept_after + slope_after * nearest)

    return result


def edge_error(corrections, last=8):
    """Largest |correction| over the last `last` injections, in seconds."""
    last = _count(last, "last", 1)
    values = _vector(corrections, "corrections", last)
    return float(np.max(np.abs(values[-last:])))


# SPECTRUM

def spur_dbc(time, value, f_ref, t_start, cycles, harmonics=8, points=None):
    """Largest reference spur relative to the carrier, in dBc.

    The value is resampled uniformly (linear interpolation) over exactly
    `cycles` reference periods from t_start, so carrier and reference both
    fall on FFT bins without a window. The carrier is the largest bin above
    DC and the spurs are the bins at carrier +/- k * f_ref for k = 1 to
    `harmonics` that lie above DC and within the spectrum. `points` sets the
    number of resampled points and defaults to the window length over the
    median time step inside it.
    """
    time, value = _waveform(time, value)
    f_ref = _positive(f_ref, "f_ref")
    cycles = _count(cycles, "cycles", 1)
    harmonics = _count(harmonics, "harmonics", 1)
    t_start = float(t_start)
    span = cycles / f_ref
    t_stop = t_start + span
    tolerance = 1e-9 * span
    if not math.isfinite(t_start) or t_start < time[0] - tolerance or t_stop > time[-1] + tolerance:
        raise ValueError(
            f"window {t_start:.6e} to {t_stop:.6e} s lies outside the data ({time[0]:.6e} to {time[-1]:.6e} s)"
        )

    if points is None:
        inside = time[(time >= t_start) & (time <= t_stop)]
        if inside.size < 2:
            raise ValueError("too few samples inside the window")
        points = int(math.ceil(span / float(np.median(np.diff(inside)))))
    points = _count(points, "points", 4 * harmonics * cycles)

    grid = t_start + span * np.arange(points) / points
    samples = np.interp(grid, time, value)
    magnitude = np.abs(np.fft.rfft(samples - samples.mean()))

    carrier = int(np.argmax(magnitude[1:])) + 1
    if magnitude[carrier] == 0:
        raise ValueError("no carrier in the window")
    offsets = cycles * np.arange(1, harmonics + 1)
    bins = np.concatenate((carrier - offsets, carrier + offsets))
    bins = bins[(bins > 0) & (bins < magnitude.size)]
    if bins.size == 0:
        raise ValueError("no spur bin lies within the spectrum")
    largest = float(np.max(magnitude[bins]))
    if largest == 0:
        return -math.inf
    return 20 * math.log10(largest / magnitude[carrier])


# POWER

def average_power(time, voltage, current, t_start, t_stop):
    """Average power delivered by a source over [t_start, t_stop], in watts.

    ngspice reports the current of a voltage source as flowing into its
    positive terminal, so a supply that delivers power has negative current.
    The result is -mean(voltage * current), positive for a delivering supply.
    The product is integrated with the trapezoidal rule on the simulator's
    own time points, with the window ends interpolated linearly.
    """
    time, voltage = _waveform(time, voltage)
    current = _vector(current, "current", 2)
    if current.size != time.size:
        raise ValueError(f"time has {time.size} points but current has {current.size}")
    t_start = float(t_start)
    t_stop = float(t_stop)
    if not (math.isfinite(t_start) and math.isfinite(t_stop)) or t_stop <= t_start:
        raise ValueError(f"empty window {t_start:.6e} to {t_stop:.6e} s")
    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError(
            f"window {t_start:.6e} to {t_stop:.6e} s lies outside the data ({time[0]:.6e} to {time[-1]:.6e} s)"
        )

    power = voltage * current
    inside = (time > t_start) & (time < t_stop)
    grid = np.concatenate(([t_start], time[inside], [t_stop]))
    samples = np.interp(grid, time, power)
    energy = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))
    return float(-energy / (t_stop - t_start))

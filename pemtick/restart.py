import numpy as np

from pemtick import measure


def steady_state(time, positive, negative, start, stop, margin):
    """1 when positive stays above negative by more than margin over [start, stop], 0 when it stays below."""
    time, positive = measure._waveform(time, positive)
    negative = measure._vector(negative, "negative", 2)
    if negative.size != time.size:
        raise ValueError(f"time has {time.size} points but negative has {negative.size}")
    margin = measure._positive(margin, "margin")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two samples between {start:.4e} and {stop:.4e} s")
    difference = positive[inside] - negative[inside]
    if np.all(difference > margin):
        return 1
    if np.all(difference < -margin):
        return 0
    raise ValueError(f"the pair is not steady between {start:.4e} and {stop:.4e} s "
                     f"(difference from {difference.min():.3f} to {difference.max():.3f} V)")


def first_divided_edge(release, ring_edges, stage_edges, div_edges):
    """Ring edge that launched the first divided edge after release, counted from release (1 is the first).

    stage_edges holds the clocking edges of each stage between the ring and div, ring side first. The walk
    goes back from the divided edge, taking at each stage the last edge before the one it has reached, so it
    holds while every stage's delay is shorter than its input period. The chain's latency may exceed a ring
    period, so a plain count of ring edges before div would read one high. Returns the count, the launching
    ring edge and the divided edge.
    """
    ring = measure._increasing(ring_edges, "ring_edges", 0)
    ring = ring[ring > release]
    divided = measure._increasing(div_edges, "div_edges", 0)
    divided = divided[divided > release]
    if divided.size == 0:
        raise ValueError("no divided edge after release")

    reached = divided[0]
    for number, edges in reversed(list(enumerate(stage_edges))):
        edges = measure._increasing(edges, f"stage {number} edges", 0)
        edges = edges[(edges > release) & (edges < reached)]
        if edges.size == 0:
            raise ValueError(f"stage {number} has no edge between release and {reached:.4e} s")
        reached = edges[-1]

    before = ring[ring < reached]
    if before.size == 0:
        raise ValueError("no ring edge between release and the first stage edge")
    return int(before.size), float(before[-1]), float(divided[0])


def conversions(time, vdd, refd, div, update, sign, magnitude, release, count, settle=0.2e-9):
    """Converter readings of the first `count` divided edges after release.

    Each reading is taken `settle` after the first update pulse that ends after its divided edge and before
    the next one, from sign and the thermometer bits magnitude[0] (first stage) to magnitude[-1]. The
    refd-to-div time is the divided edge less the nearest refd edge (positive: div late, as a high sign).
    A reading is paired when its update pulse rose after the earlier of those two edges. One that rose
    before both was started by an older edge, such as a refd edge while the reset counter held div high.
    """
    time, refd = measure._waveform(time, refd)
    vdd = measure._positive(vdd, "vdd")
    count = measure._count(count, "count", 1)
    traces = {"div": div, "update": update, "sign": sign, **{f"mag{k}": bit for k, bit in enumerate(magnitude)}}
    if len(magnitude) == 0:
        raise ValueError("no magnitude bits")
    for name, trace in traces.items():
        if measure._vector(trace, name, 2).size != time.size:
            raise ValueError(f"{name} does not have the length of time")
    level = vdd / 2

    divided = measure.crossings(time, div, level, "rising")
    divided = divided[divided > release]
    if divided.size < count:
        raise ValueError(f"{divided.size} divided edges after release where {count} were needed")
    refd_edges = measure.crossings(time, refd, level, "rising")
    if refd_edges.size == 0:
        raise ValueError("no refd edge")
    rises = measure.crossings(time, update, level, "rising")
    falls = measure.crossings(time, update, level, "falling")

    readings = []
    for number in range(count):
        edge = divided[number]
        following = divided[number + 1] if number + 1 < divided.size else np.inf
        ended = falls[falls > edge]
        inside = rises[(rises > edge) & (rises < following)]
        if (ended.size == 0 or ended[0] >= following) and inside.size == 0:
            raise ValueError(f"no update pulse after the divided edge at {edge:.4e} s")
        if ended.size == 0 or ended[0] + settle > min(following, time[-1]):
            raise ValueError(f"the update pulse after the divided edge at {edge:.4e} s does not end in time")
        started = rises[rises < ended[0]]
        begun = started[-1] if started.size else time[0]
        instant = ended[0] + settle
        bits = [int(np.interp(instant, time, bit) > level) for bit in magnitude]
        nearest = refd_edges[np.argmin(np.abs(refd_edges - edge))]
        readings.append({
            "paired": bool(begun > min(edge, nearest)),
            "divided_edge": float(edge),
            "sign": int(np.interp(instant, time, sign) > level),
            "magnitude": sum(bits),
            "thermometer": all(bits[k] >= bits[k + 1] for k in range(len(bits) - 1)),
            "refd_to_div": float(edge - nearest),
        })
    return readings


def null_in_line(low, high, delay, offset, codes=512):
    """Where the converter's null lies in the align line.

    low and high are the line's ref-to-refd delays at its first and last code, delay the one at the code
    the restart ran with, and offset the settled refd-to-div time there (positive: div late). The null is
    the delay at which refd would meet div. Margins are negative outside the line.
    """
    values = {"low": low, "high": high, "delay": delay, "offset": offset}
    for name, value in values.items():
        if not isinstance(value, (int, float, np.floating)) or not np.isfinite(value):
            raise ValueError(f"{name} is not a finite number: {value!r}")
    codes = measure._count(codes, "codes", 2)
    if high <= low:
        raise ValueError(f"the line's last code ({high:.4e} s) is not later than its first ({low:.4e} s)")
    null = delay + offset
    step = (high - low) / (codes - 1)
    return {"delay": float(null), "code": float((null - low) / step), "step": float(step),
            "margin_low": float(null - low), "margin_high": float(high - null)}

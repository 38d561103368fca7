import cmath
import math
import os
import re
from pathlib import Path

import numpy as np

from pemtick import measure
from pemtick.loop_figures import LOCK_LIMIT, injection_centres, tie_pp
from pemtick.netlist import bits, top_cell

ROOT = Path(__file__).resolve().parents[1]
RATIO = 32
T_REF = 10e-9
F_NOMINAL = RATIO / T_REF
T_RING = 1 / F_NOMINAL
BAND_BITS, FINE_BITS, ALIGN_BITS = 6, 11, 9
ALIGN_MID = 1 << (ALIGN_BITS - 1)
BOLTZMANN_OVER_CHARGE = 8.617333262e-5

CYCLES = 64
STEP_CYCLE = 1                   # reference edge from which ref is late by PHASE_STEP
PHASE_STEP = 40e-12
FINE_OFFSET = 4                  # start above the best fine code, so the tracking loop has to act
FIRST_EDGE = 7e-9                # ref starts high and falls at 2 ns, as in the ten-cycle run
MAX_STEP = 500e-12               # the transistor blocks set the step near their edges
RELEASE = 1.5e-9                 # the phase model counts the fine code from here on
WINDOW, HOLD = 8, 4

# Reference delay at each edge of the injection run. The step at the second edge leaves the ring
# early and the return at the third leaves it late, so the corrections span both sides of the null.
KICK_DELAYS = (0.0, 40e-12, 0.0)
KICK_TAIL = 3.5e-9               # room for six clean ring edges after the last pulse

# Sections of circuits/pemtick.sp that stay transistors in the settling run
KEPT = ("xbias", "xpulse", "xalign", "xp2d")
KEPT_WIRES = {"ref", "div", "refd", "inj_p", "inj_n"}


class SettlingError(ValueError):
    pass


def reference_points(edges):
    """ref with 30 ps edges; a run whose first edge lies more than half a period in starts high."""
    fall = edges[0] - T_REF / 2
    points = [(0.0, 1), (fall, 1), (fall + 30e-12, 0)] if fall > 0 else [(0.0, 0)]
    for edge in edges:
        points += [(edge, 0), (edge + 30e-12, 1), (edge + T_REF / 2, 1), (edge + T_REF / 2 + 30e-12, 0)]
    return points


# RING EDGES AND INJECTIONS

def phase_edges(time, phase):
    """Times at which the ring phase first reaches each whole cycle."""
    time = measure._increasing(time, "time", 2)
    phase = measure._vector(phase, "phase", 2)
    if phase.size != time.size:
        raise ValueError(f"time has {time.size} points but phase has {phase.size}")
    reach = np.maximum.accumulate(phase)
    levels = np.arange(math.floor(reach[0]) + 1, math.floor(reach[-1]) + 1)
    after = np.searchsorted(reach, levels, side="left")
    before = after - 1
    return time[before] + (levels - phase[before]) * (time[after] - time[before]) / (phase[after] - phase[before])


def edge_offsets(ring_edges, centres, fit_edges=6):
    """Where the free-running ring's edge nearest each pulse centre would lie, relative to that centre.

    The line through the last fit_edges edges before the pulse is the one that measure.corrections
    fits, so offsets and corrections pair up.
    """
    edges = measure._increasing(ring_edges, "ring_edges", fit_edges + 1)
    centres = measure._increasing(np.atleast_1d(centres), "centres", 1)
    guard = 0.5 * float(np.median(np.diff(edges)))
    result = np.empty(centres.size)
    for number, centre in enumerate(centres):
        stop = int(np.searchsorted(edges, centre - guard, side="left"))
        start = stop - fit_edges
        if start < 0:
            raise ValueError(f"fewer than {fit_edges} ring edges before the pulse at {centre:.6e} s")
        index = np.arange(start, stop)
        slope, intercept = np.polyfit((index - stop).astype(float), edges[index] - centre, 1)
        result[number] = intercept + slope * round(-intercept / slope)
    return result


def fit_injection(offsets, corrections, frequency):
    """Injection strength k and null from pairs of edge offset and correction.

    The model is c = k / (2 pi f) sin(2 pi f (x - null)): a ring edge later than the null (x above it)
    is advanced (c positive), and near the null one pulse removes the fraction k of the error.
    """
    offsets = measure._vector(offsets, "offsets", 2)
    corrections = measure._vector(corrections, "corrections", 2)
    frequency = measure._positive(frequency, "frequency")
    if offsets.size != corrections.size:
        raise ValueError(f"{offsets.size} offsets but {corrections.size} corrections")
    if np.ptp(offsets) < 5e-12:
        raise ValueError("the pulses met errors within 5 ps of each other, too close to separate k from the null")
    angle = 2 * np.pi * frequency * offsets
    basis = np.column_stack((np.sin(angle), np.cos(angle)))
    (sine, cosine), *_ = np.linalg.lstsq(basis, corrections, rcond=None)
    amplitude = math.hypot(sine, cosine)
    if amplitude == 0:
        raise ValueError("the pulses made no correction")
    null = math.atan2(-cosine, sine) / (2 * np.pi * frequency)
    # Points on the far side of the null's quarter period mean the pulses push the wrong way
    distance = (offsets - null + 0.5 / frequency) % (1 / frequency) - 0.5 / frequency
    if np.any(np.abs(distance) > 0.25 / frequency):
        raise ValueError("the corrections grow the errors: no stable null within a quarter period of the data")
    model = amplitude * np.sin(2 * np.pi * frequency * (offsets - null))
    return {
        "k": 2 * np.pi * frequency * amplitude,
        "null": null,
        "residual": float(np.sqrt(np.mean((corrections - model) ** 2))),
    }


def pulse_share(inj_p, inj_n, vt):
    """Fraction of the injection tail that the pair steers into the ring."""
    return 1 / (1 + np.exp(-np.clip((np.asarray(inj_p) - np.asarray(inj_n)) / vt, -200, 200)))


def pulse_moment(time, inj_p, inj_n, centre, frequency, vt, span=None):
    """Integral of the pulse share times exp(2 pi j f (t - centre)) over span either side of the centre."""
    time, inj_p = measure._waveform(time, inj_p)
    inj_n = measure._vector(inj_n, "inj_n", 2)
    frequency = measure._positive(frequency, "frequency")
    vt = measure._positive(vt, "vt")
    span = 1 / frequency if span is None else measure._positive(span, "span")
    if inj_n.size != time.size:
        raise ValueError(f"time has {time.size} points but inj_n has {inj_n.size}")
    if centre - span < time[0] or centre + span > time[-1]:
        raise ValueError(f"the pulse at {centre:.6e} s lies too near the end of the data")
    grid = np.linspace(centre - span, centre + span, 4001)
    share = pulse_share(np.interp(grid, time, inj_p), np.interp(grid, time, inj_n), vt)
    if max(share[0], share[-1]) > 0.01:
        raise ValueError(f"the pulse at {centre:.6e} s is still on {span * 1e12:.0f} ps from its centre")
    return complex(np.trapezoid(share * np.exp(2j * np.pi * frequency * (grid - centre)), grid))


# DIVIDER

def latest_crossing(time, value, level, before):
    """Time and direction (True for rising) of the last crossing of level before `before`."""
    rising = measure.crossings(time, value, level, "rising")
    falling = measure.crossings(time, value, level, "falling")
    rising, falling = rising[rising < before], falling[falling < before]
    if len(rising) == 0 and len(falling) == 0:
        raise ValueError(f"no crossing before {before:.6e} s")
    last_rise = rising[-1] if len(rising) else -math.inf
    last_fall = falling[-1] if len(falling) else -math.inf
    return (float(last_rise), True) if last_rise > last_fall else (float(last_fall), False)


def half_periods_between(time, differential, start, stop):
    """Ring crossings of either direction from the crossing at start to the one at stop, so a count
    in half periods that holds whatever the ring's period between them."""
    crossings = np.sort(np.concatenate([measure.crossings(time, differential, 0.0, "rising"),
                                        measure.crossings(time, differential, 0.0, "falling")]))
    if crossings.size == 0:
        raise ValueError("the ring has no crossing")
    first, last = (int(np.argmin(np.abs(crossings - moment))) for moment in (start, stop))
    spacing = np.median(np.diff(crossings)) if crossings.size > 1 else math.inf
    if abs(crossings[first] - start) > 0.1 * spacing or abs(crossings[last] - stop) > 0.1 * spacing:
        raise ValueError("start or stop is not a ring crossing")
    return last - first


def divider_timing(waves, vdd, after):
    """Latency of the division chain and shape of div, from the first div edge after `after`.

    Each stage's causal edge is the latest crossing of its input before its output edge, which holds
    while every stage is faster than half its input period.
    """
    needed = ("time", "v(div)", "v(ck4)", "v(d2_p)", "v(d2_n)", "v(d1_p)", "v(d1_n)", "v(op2)", "v(on2)")
    missing = [name for name in needed if name not in waves]
    if missing:
        raise ValueError(f"the division chain's waves lack {', '.join(missing)}")
    time = waves["time"]
    div = waves["v(div)"]
    rises = measure.crossings(time, div, vdd / 2, "rising")
    rises = rises[rises > after]
    if len(rises) == 0:
        raise ValueError("no div edge in the window")
    edge = rises[0]

    moment = edge
    for value, level in ((waves["v(ck4)"], vdd / 2), (waves["v(d2_p)"] - waves["v(d2_n)"], 0.0),
                         (waves["v(d1_p)"] - waves["v(d1_n)"], 0.0)):
        moment, _ = latest_crossing(time, value, level, moment)
    ring, rising = latest_crossing(time, waves["v(op2)"] - waves["v(on2)"], 0.0, moment)

    # div edge 20 to 80%
    low = measure.crossings(time, div, 0.2 * vdd, "rising")
    high = measure.crossings(time, div, 0.8 * vdd, "rising")
    low, high = low[low <= edge], high[high >= edge]
    if len(low) == 0 or len(high) == 0:
        raise ValueError("the div edge has no 20% or 80% point")
    rise = high[0] - low[-1]

    falls = measure.crossings(time, div, vdd / 2, "falling")
    falls = falls[falls > edge]
    duty = (falls[0] - edge) / T_REF if len(falls) else None
    return {"edge": edge, "ring": ring, "rising": rising, "latency": edge - ring, "rise": rise, "duty": duty}


def sharpness(rise, duty, period=T_REF):
    """Factor in the divider model's tanh that gives a 20 to 80% edge of `rise`."""
    return 2 * math.atanh(0.6) * period / (2 * np.pi * math.sin(np.pi * duty) * rise)


# FITS AT THE CORNER

def injection_deck(bench, band, fine, align, body, state, snapshot_phase):
    """The restarted oscillator and divider section continued from its snapshot, with the reference
    stepped late and back, so that its pulses meet known errors on both sides of the null."""
    first = T_REF - snapshot_phase
    edges = [first + index * T_REF + delay for index, delay in enumerate(KICK_DELAYS)]
    stop = edges[-1] + KICK_TAIL
    flat = {name[3:] if name.startswith("xp.") else name: value for name, value in state.items()}
    codes = bits("band", band, BAND_BITS) | bits("fine", fine, FINE_BITS) | bits("align", align, ALIGN_BITS)
    saved = ["v(op2)", "v(on2)", "v(inj_p)", "v(inj_n)", "v(ref)", "v(refd)", "v(div)", "v(ck4)",
             "v(d1_p)", "v(d1_n)", "v(d2_p)", "v(d2_n)"]
    items = list(flat.items())
    deck = bench.head("pemtick injection response of the oscillator and divider section") + "\n".join([
        "vvss vss 0 0",
        *[line for line in body if not line.lower().startswith("xp2d ")],
        "xdiv_load div_load div vdd 0 sg13g2_inv_1",
        "xrefd_load refd_load refd vdd 0 sg13g2_inv_1",
        "cclk_p clk_p 0 100f",
        "cclk_n clk_n 0 100f",
        bench.sources(codes | {"skip": 0, "inj_en": 1, "mod0": 1, "mod1": 1, "gate_en": 1, "en": 1}),
        bench.driven("ref", reference_points(edges)),
        bench.driven("hold", [(0, 0)]),
        bench.driven("rst", [(0, 0)]),
        *(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in items[start:start + 8])
          for start in range(0, len(items), 8)),
        ".save " + " ".join(saved),
        f".tran {bench.step:.4e} {stop:.6e} 0 {bench.step:.4e}",
        ".control",
        "set filetype=binary",
        "run",
        "write kick.raw",
        ".endc",
        ".end",
    ])
    return deck, edges


def fit_models(fine, gain, kick, edges):
    """Oscillator and divider models for the settling run, fitted at the bench's corner.

    kick holds the injection run's waves at fine code `fine`, edges its reference edges, gain the fine
    DAC's gain in Hz a code. The restart's own pulses are left out, because the restart runs at the
    tuning runs' code, which misses the section's frequency by up to about 1%.
    """
    vdd = float(os.environ["SIGNOFF_VDD"])
    vt = BOLTZMANN_OVER_CHARGE * (float(os.environ["SIGNOFF_TEMP"]) + 273.15)
    gain = measure._positive(gain, "gain")

    # Pulses of the injection run
    offsets, corrections, periods = [], [], []
    for waves in (kick,):
        time = waves["time"]
        ring = measure.crossings(time, waves["v(op2)"] - waves["v(on2)"], 0.0, "rising")
        centres = injection_centres(time, waves["v(inj_p)"], waves["v(inj_n)"])
        offsets += list(edge_offsets(ring, centres))
        corrections += list(measure.corrections(ring, centres))
        for centre in centres:
            clean = ring[(ring < centre - T_RING) & (ring > centre - T_REF / 2)]
            if len(clean) >= 6:
                periods.append(np.mean(np.diff(clean)))
    if len(offsets) != len(KICK_DELAYS):
        raise SettlingError(f"{len(offsets)} pulses in the injection run, {len(KICK_DELAYS)} expected")
    frequency = 1 / float(np.mean(periods))
    injection = fit_injection(offsets, corrections, frequency)

    # Pulse shape, pulse delay from the reference source and the divider, from the injection run
    time = kick["time"]
    centres = injection_centres(time, kick["v(inj_p)"], kick["v(inj_n)"])
    moment = pulse_moment(time, kick["v(inj_p)"], kick["v(inj_n)"], centres[0], frequency, vt)
    pulse_delay = centres[0] - edges[0]
    ring = measure.crossings(time, kick["v(op2)"] - kick["v(on2)"], 0.0, "rising")
    divider = divider_timing(kick, vdd, edges[0])
    null_edge = ring[np.argmin(np.abs(ring - (centres[0] + injection["null"])))]
    # Counted in crossings, because the injected ring's periods differ from the free-running one
    halves = half_periods_between(time, kick["v(op2)"] - kick["v(on2)"], null_edge, divider["ring"])
    index = halves / 2
    if divider["rising"] != (halves % 2 == 0):
        raise SettlingError("the division chain's causal ring crossing is neither a rising nor a falling edge")
    if divider["duty"] is None or not 0.1 < divider["duty"] < 0.9:
        raise SettlingError("div has no fall within the injection run or an implausible duty cycle")

    return {
        "fine": fine,
        "frequency": frequency,
        "gain": gain,
        "k": injection["k"],
        "null": injection["null"],
        "residual": injection["residual"],
        "offsets": offsets,
        "corrections": corrections,
        "strength": injection["k"] / (2 * np.pi * abs(moment)),
        "null_phase": (cmath.phase(moment) / (2 * np.pi) - frequency * injection["null"]) % 1,
        "pulse_delay": pulse_delay,
        "latency": divider["latency"],
        "index": index,
        "rise": divider["rise"],
        "duty": divider["duty"],
        "vt": vt,
    }


# SETTLING DECK

def strip_ip(text):
    """The deck from Bench.top less the IP instance and its output loads."""
    lines = text.splitlines()
    kept, skipping, found = [], False, 0
    for line in lines:
        if line.lower().startswith("xp "):
            skipping, found = True, found + 1
            continue
        if skipping and line.startswith("+"):
            continue
        skipping = False
        if line.lower().startswith("cclk_"):
            continue
        kept.append(line)
    if found != 1:
        raise SettlingError(f"Bench.top holds {found} IP instances where one was expected")
    return kept


def start_phase(fit, fine):
    """theta at t = 0 that puts the ring's edge on the null at the first pulse, and that edge's number."""
    detune = fit["frequency"] - F_NOMINAL + fit["gain"] * (fine - fit["fine"])
    at = FIRST_EDGE + fit["pulse_delay"] + fit["null"]
    phase = F_NOMINAL * at + detune * (at - RELEASE)
    return round(phase) - phase, round(phase)


def locked_origin(theta):
    """Phase origin of the models: where the ring locks once the reference has stepped."""
    return theta - F_NOMINAL * PHASE_STEP


def settling_deck(bench, band, fine, align, fit, cycles, state=None):
    edges = [FIRST_EDGE + index * T_REF + (PHASE_STEP if index >= STEP_CYCLE else 0) for index in range(cycles + 1)]
    stop = edges[-1] + 1e-9
    theta, number = start_phase(fit, fine)
    index = (number + fit["index"]) % RATIO
    origin = locked_origin(theta)

    _, body = top_cell()
    kept = [line for line in body if line.split()[0].lower() in KEPT
            or (line.lower().startswith("xw_") and line.split()[1] in KEPT_WIRES)]
    if len(kept) != len(KEPT) + len(KEPT_WIRES):
        raise SettlingError("circuits/pemtick.sp lacks a block or wire that the settling run keeps")
    used = {net for line in kept if not line.lower().startswith("xbias ") for net in line.split()[1:-1]}
    bias = next(line for line in kept if line.lower().startswith("xbias "))
    unused = [net for net in bias.split()[1:-1] if net.startswith("iref") and net not in used and net != "iref_inj"]
    modulus = [f"v{net} {net} 0 {{vdd}}" for net in ("mod0", "mod1") if net in used]
    fine_nets = " ".join(f"fine{k}" for k in range(FINE_BITS))
    saved = ["v(theta)", "v(ref)", "v(refd)", "v(div)", "v(inj_p)", "v(inj_n)", "v(sign)", "v(update)",
             "v(locked_l)", "v(skip)", *[f"v(mag{k})" for k in range(6)], *[f"v(fine{k})" for k in range(FINE_BITS)],
             *[f"v(align{k})" for k in range(ALIGN_BITS)]]
    logic = strip_ip(bench.top(band, fine, align, edges, stop, [(0, 0)], [(0, 0)]))
    deck = bench.head("pemtick settling run, behavioural oscillator and dividers") + "\n".join([
        f'.include "{ROOT}/models/ring_phase.sp"',
        f'.include "{ROOT}/models/divider_phase.sp"',
        "vvss vss 0 0",
        "ven en 0 {vdd}",
        *kept,
        *modulus,
        *[f"xload_{net} {net} {net} 0 0 sg13_lv_nmos w=1.25u l=0.5u ng=1 ad=4.25e-13 as=4.25e-13 pd=3.18e-06 ps=3.18e-06 m=1"
          for net in unused],
        f"xosc theta inj_p inj_n iref_inj {fine_nets} vcc vdd vss ring_phase f_nominal={F_NOMINAL:.10g}"
        f" f_code={fit['frequency']:.10g} code={fit['fine']} gain={fit['gain']:.6g} strength={fit['strength']:.6g}"
        f" null={fit['null_phase']:.8f} vt={fit['vt']:.6g} release={RELEASE:.4g} origin={origin:.9f}",
        f"xdivider div theta vdd vss divider_phase f_nominal={F_NOMINAL:.10g} latency={fit['latency']:.6g}"
        f" ratio={RATIO} index={index:g} duty={fit['duty']:.4f} sharpness={sharpness(fit['rise'], fit['duty']):.4g}"
        f" origin={origin:.9f}",
        *logic,
        bench.bias_clamp(),
        f".ic v(theta)={theta - origin:.9f}",
        *(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in list(state.items())[start:start + 8])
          for start in range(0, len(state or {}), 8)),
        # Newton lost the bias block and pulse_gen at tt and ss without this. 1 TOhm from every node to ground,
        # about 1 pA a node, lets gmin stepping finish.
        ".options rshunt=1e12",
        # At ss the run stopped at 627 ns with a vanishing step in the oscillator model's input HBT, with
        # ten Newton iterations a point. The transistor loop deck takes forty as well.
        ".options itl4=40",
        ".save " + " ".join(saved),
        f".tran {MAX_STEP:.4e} {stop:.6e} 0 {MAX_STEP:.4e}",
        ".control",
        "set filetype=binary",
        "run",
        "write settling.raw",
        ".endc",
        ".end",
    ])
    return deck, edges


def operating_point_deck(deck, fine, align):
    """The settling deck with the control logic replaced by sources at its reset outputs, solving only its
    operating point. With the logic's Verilator model in the deck, Newton went to NaN in the bias block and
    pulse_gen (tt and ss), and the full deck starts from this point instead."""
    levels = bits("fine", fine, FINE_BITS) | bits("align", align, ALIGN_BITS) | {"skip_logic": 0, "inj_en": 1}
    kept = []
    for line in deck.splitlines():
        if line.lower().startswith(".save"):
            break
        if not line.lower().startswith("a_"):
            kept.append(line)
    if len(kept) == len(deck.splitlines()):
        raise SettlingError("the settling deck has no .save line to end its circuit")
    return "\n".join([
        *kept,
        *[f"v{net}_reset {net}_l 0 {{vdd*{level}}}" for net, level in levels.items()],
        # The PFD starts from its reset state. Its two latches otherwise sit balanced, and with the wider edge
        # path Newton lost the whole point at tt.
        ".ic v(xp2d.up)=0 v(xp2d.dn)=0",
        # the first point of a transient, because only a transient's operating point honours .ic
        f".tran {MAX_STEP:.4e} {MAX_STEP:.4e} 0 {MAX_STEP:.4e}",
        ".control",
        "set filetype=binary",
        "run",
        "write settling_op.raw all",
        ".endc",
        ".end",
    ])


def operating_point_state(waves):
    """Node voltages at the first point of the operating-point run for .ic, the reset sources' nodes left out."""
    state = {}
    for key, values in waves.items():
        match = re.fullmatch(r"v\(([^()#]+)\)", key)
        if match and not match[1].endswith("_l"):
            state[match[1]] = float(values[0])
    if len(state) < 50:
        raise SettlingError(f"the settling run's operating point holds only {len(state)} nodes")
    return state


# FIGURES

def code_at(waves, name, count, times, vdd):
    time = waves["time"]
    return [sum(int(np.interp(moment, time, waves[f"v({name}{k})"]) > vdd / 2) << k for k in range(count))
            for moment in times]


def settling_figures(waves, vdd, cycles, origin=0.0, window=WINDOW, hold=HOLD):
    needed = ["time", "v(theta)", "v(ref)", "v(inj_p)", "v(inj_n)", "v(locked_l)",
              *[f"v(fine{k})" for k in range(FINE_BITS)], *[f"v(align{k})" for k in range(ALIGN_BITS)]]
    missing = [name for name in needed if name not in waves]
    if missing:
        raise ValueError(f"the settling run saved no {', '.join(missing)}")
    time = waves["time"]
    theta = waves["v(theta)"] + origin
    ring = phase_edges(time, F_NOMINAL * time + theta)
    ref = measure.crossings(time, waves["v(ref)"], vdd / 2, "rising")
    if len(ref) < cycles + 1:
        raise ValueError(f"{len(ref)} reference edges where {cycles + 1} were expected")
    ref = ref[:cycles + 1]
    centres = injection_centres(time, waves["v(inj_p)"], waves["v(inj_n)"])
    centres = centres[centres < ref[cycles]]
    corrections = measure.corrections(ring, centres)
    counts = measure.counts_per_cycle(ring, ref)
    cycle_of = np.searchsorted(ref, centres + T_RING, side="right") - 1

    # Lock over the last cycles
    flag = np.interp(ref, time, waves["v(locked_l)"]) > vdd / 2
    last = corrections[cycle_of >= cycles - window]
    tail = corrections[cycle_of >= cycles - hold]
    logic_locked = bool(waves["v(locked_l)"][-1] > vdd / 2)
    locked = bool(np.all(counts[-window:] == RATIO)) and logic_locked and len(tail) > 0 and bool(np.all(np.abs(tail) < LOCK_LIMIT))

    # First cycle from which every later one is locked
    to_lock = None
    for start in range(cycles - window + 1):
        later = cycle_of >= start
        if (np.all(counts[start:] == RATIO) and np.all(flag[start + 1:]) and np.any(later)
                and np.all(np.abs(corrections[later]) < LOCK_LIMIT)):
            to_lock = start
            break

    # Spur of the ring's phase over the last cycles
    start = ref[cycles - window]
    grid = np.linspace(start, start + window * T_REF, window * RATIO * 16 + 1)
    carrier = np.cos(2 * np.pi * (F_NOMINAL * grid + np.interp(grid, time, theta)))
    spur = measure.spur_dbc(grid, carrier, 1 / T_REF, start, window, points=len(grid) - 1)

    # The model's own injection response, to set against the fit it was built from. It is reported as
    # none where the errors met do not allow a fit.
    try:
        seen = fit_injection(edge_offsets(ring, centres), corrections, F_NOMINAL)
    except ValueError:
        seen = {"k": None, "null": None}

    fine = code_at(waves, "fine", FINE_BITS, ref, vdd)
    align = code_at(waves, "align", ALIGN_BITS, ref, vdd)
    return {
        "tie_pp": tie_pp(ring, ref[cycles - window:], RATIO),
        "seen_k": seen["k"],
        "seen_null": seen["null"],
        "counts": counts,
        "centres": centres,
        "corrections": corrections,
        "cycle_of": cycle_of,
        "locked": int(locked),
        "logic_locked": int(logic_locked),
        "edge_error": measure.edge_error(last, last=len(last)) if len(last) else math.inf,
        "spur_dbc": spur,
        "cycles_to_lock": to_lock,
        "fine": fine,
        "align": align,
    }


def path(codes):
    """(cycle, code) at the start and at every change."""
    return [(index, code) for index, code in enumerate(codes) if index == 0 or code != codes[index - 1]]


def settling_results(waves, vdd, best, fit, cycles=CYCLES):
    """Figures of a settling run started at the fine code best plus FINE_OFFSET."""
    start = best + FINE_OFFSET
    result = settling_figures(waves, vdd, cycles, locked_origin(start_phase(fit, start)[0]))
    return {
        "settling_locked": result["locked"],
        "settling_logic_locked": result["logic_locked"],
        "settling_edge_error_ps": round(result["edge_error"] * 1e12, 3),
        "settling_spur_dbc": round(result["spur_dbc"], 2),
        "settling_tie_pp_ps": round(result["tie_pp"] * 1e12, 3),
        "settling_cycles_to_lock": result["cycles_to_lock"] if result["cycles_to_lock"] is not None else "none",
        "settling_cycles": cycles,
        "settling_start_fine": start,
        "settling_best_fine": best,
        "settling_end_fine": result["fine"][-1],
        "settling_fine_path": " ".join(f"{cycle}:{code}" for cycle, code in path(result["fine"])),
        "settling_fine_settled_cycle": path(result["fine"])[-1][0],
        "settling_align_path": " ".join(f"{cycle}:{code}" for cycle, code in path(result["align"])),
        "settling_end_align": result["align"][-1],
        "settling_step_correction_ps": round(float(result["corrections"][result["cycle_of"] == STEP_CYCLE][0]) * 1e12, 3),
        "settling_seen_k": "none" if result["seen_k"] is None else round(result["seen_k"], 4),
        "settling_seen_null_ps": "none" if result["seen_null"] is None else round(result["seen_null"] * 1e12, 3),
        "settling_fit_k": round(fit["k"], 4),
        "settling_fit_null_ps": round(fit["null"] * 1e12, 3),
        "settling_fit_residual_ps": round(fit["residual"] * 1e12, 3),
        "settling_fit_latency_ps": round(fit["latency"] * 1e12, 2),
        "settling_fit_gain_khz": round(fit["gain"] / 1e3, 3),
        "settling_fit_free_ghz": round(fit["frequency"] / 1e9, 6),
    }

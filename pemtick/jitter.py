import math

import numpy as np

from pemtick import measure

BOLTZMANN_OVER_CHARGE = 8.617333262e-5


# IMPULSE SENSITIVITY

def impulse_sensitivity(ring_edges, kick_times, charge, fit_edges=2, skip_after=1):
    """Phase of each kick in the ring cycle and the edge advance it caused per coulomb (s/C).

    The phase counts from the last rising edge of the tap before the kick, in cycles. A kick that
    moves the later edges earlier gives a positive sensitivity.
    """
    edges = measure._increasing(ring_edges, "ring_edges", 2 * fit_edges + 2)
    kicks = measure._increasing(np.atleast_1d(kick_times), "kick_times", 1)
    if not isinstance(charge, (int, float)) or not math.isfinite(charge) or charge == 0:
        raise ValueError(f"charge must be a finite non-zero number, got {charge!r}")
    advance = measure.corrections(edges, kicks, fit_edges=fit_edges, skip_after=skip_after)
    period = float(np.median(np.diff(edges)))
    phases = np.empty(kicks.size)
    for number, kick in enumerate(kicks):
        before = edges[edges <= kick]
        if before.size == 0:
            raise ValueError(f"no ring edge before the kick at {kick:.6e} s")
        phases[number] = ((kick - before[-1]) / period) % 1.0
    order = np.argsort(phases)
    return phases[order], advance[order] / charge


def periodic(phases, values, grid):
    """values sampled at phases (cycles, 0 to 1) interpolated periodically onto grid."""
    phases = measure._vector(phases, "phases", 3)
    values = measure._vector(values, "values", phases.size)
    if values.size != phases.size:
        raise ValueError(f"{phases.size} phases but {values.size} values")
    if np.any(phases < 0) or np.any(phases >= 1) or np.any(np.diff(np.sort(phases)) == 0):
        raise ValueError("phases must be distinct and within one cycle")
    order = np.argsort(phases)
    return np.interp(np.asarray(grid) % 1.0, phases[order], values[order], period=1.0)


def switched_share(differential, vt):
    """Share of a stage's tail noise that reaches its output differentially: tanh^2 of the input over 2 vt."""
    differential = measure._vector(differential, "differential", 1)
    vt = measure._positive(vt, "vt")
    return np.tanh(differential / (2 * vt)) ** 2


def sensitivity_moments(phases, sensitivity, cycle_phases, share):
    """Cycle means of h^2 and h, each weighted by the balanced share (1 - share) and the switched share.

    cycle_phases and share sample one cycle of the stage's switched share on the same phase axis as
    the kicks.
    """
    grid = np.linspace(0, 1, 512, endpoint=False)
    h = periodic(phases, sensitivity, grid)
    weight = periodic(cycle_phases, share, grid)
    if np.any(weight < 0) or np.any(weight > 1):
        raise ValueError("the switched share lies outside 0 to 1")
    return {
        "balanced_rms2": float(np.mean(h ** 2 * (1 - weight))),
        "switched_rms2": float(np.mean(h ** 2 * weight)),
        "balanced_dc": float(np.mean(h * (1 - weight))),
        "switched_dc": float(np.mean(h * weight)),
        "rms": float(np.sqrt(np.mean(h ** 2))),
        "dc": float(np.mean(h)),
    }


# NOISE SOURCES

def group_spectra(vectors, groups):
    """Power spectral density of each group of devices from ngspice's noise1 vectors (V/sqrt(Hz) each).

    groups maps a group name to a function of the device name. Every device must fall in exactly one
    group, so that the groups add up to the total.
    """
    if "frequency" not in vectors:
        raise ValueError("the noise vectors hold no frequency")
    frequency = measure._increasing(vectors["frequency"], "frequency", 2)
    names = {name[len("onoise_"):] for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = {}
    for device in names:
        # sub-generators carry a suffix after their device's own total
        if any(device[:index] in names for index, letter in enumerate(device) if letter == "_"):
            continue
        devices[device] = measure._vector(vectors["onoise_" + device], device, frequency.size) ** 2
    if not devices:
        raise ValueError("the noise vectors hold no device contributions")
    spectra = {group: np.zeros(frequency.size) for group in groups}
    for device, density in devices.items():
        owners = [group for group, member in groups.items() if member(device)]
        if len(owners) != 1:
            raise ValueError(f"device {device} falls in {len(owners)} groups")
        spectra[owners[0]] += density
    if "onoise_spectrum" in vectors:
        total = measure._vector(vectors["onoise_spectrum"], "onoise_spectrum", frequency.size) ** 2
        summed = sum(spectra.values())
        if np.any(np.abs(summed - total) > 0.02 * total + 1e-40):
            raise ValueError("the device contributions do not add up to the total noise")
    return frequency, spectra


def white_and_flicker(frequency, density):
    """Split a current noise density into its white floor (the value at the highest frequency) and the
    rest, which is taken as flicker."""
    frequency = measure._increasing(frequency, "frequency", 2)
    density = measure._vector(density, "density", frequency.size)
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    white = float(density[-1])
    return white, np.clip(density - white, 0, None)


# PHASE NOISE

def free_running(frequency, white, flicker, h_rms2, h_dc):
    """Excess time spectral density (s^2/Hz, one-sided) of a free-running oscillator from a current noise
    of white density `white` and flicker density `flicker` (A^2/Hz) through sensitivity moments (s/C)."""
    frequency = measure._vector(frequency, "frequency", 1)
    if np.any(frequency <= 0):
        raise ValueError("frequencies must be positive")
    flicker = np.broadcast_to(np.asarray(flicker, dtype=float), frequency.shape)
    return (h_rms2 * white + h_dc ** 2 * flicker) / (2 * np.pi * frequency) ** 2


def injection_corner(k, f_ref):
    """Corner of the high-pass with which injection shapes the ring's own noise."""
    return measure._positive(k, "k") * measure._positive(f_ref, "f_ref") / (2 * np.pi)


def locked(frequency, ring, injected, corner):
    """The ring's noise high-passed and the injection path's noise low-passed at `corner`."""
    frequency = measure._vector(frequency, "frequency", 1)
    corner = measure._positive(corner, "corner")
    share = frequency ** 2 / (frequency ** 2 + corner ** 2)
    return np.asarray(ring) * share + np.asarray(injected) * (1 - share)


def integrate(frequency, density, low, high):
    """Integral of a density over [low, high], piecewise power law between the given points."""
    frequency = measure._increasing(frequency, "frequency", 2)
    density = measure._vector(density, "density", frequency.size)
    if np.any(frequency <= 0) or np.any(density < 0):
        raise ValueError("frequencies must be positive and densities not negative")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise ValueError(f"{low:.3g} to {high:.3g} Hz lies outside the spectrum")
    grid = np.geomspace(low, high, 2000)
    floor = np.maximum(density, 1e-300)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(floor)))
    return float(np.trapezoid(values, grid))


def rms_jitter(frequency, density, low, high):
    return math.sqrt(integrate(frequency, density, low, high))


def phase_noise_dbc(density, f_carrier):
    """Single-sideband phase noise in dBc/Hz from an excess time density."""
    density = np.asarray(density, dtype=float)
    return 10 * np.log10((2 * np.pi * f_carrier) ** 2 * np.maximum(density, 1e-300) / 2)


def timing_sigma(frequency, density, slew, low, high):
    """rms timing noise of an edge from the voltage noise density at its node and its slew (V/s)."""
    return math.sqrt(integrate(frequency, density, low, high)) / measure._positive(abs(slew), "slew")

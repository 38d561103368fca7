import math

import numpy as np
import pytest

from pemtick import characterise, jitter

PERIOD = 312.5e-12
FREQUENCY = 1 / PERIOD


# TUNING

def test_ring_frequency_of_a_sine():
    time = np.linspace(0, 5e-9, 20001)
    value = np.sin(2 * np.pi * 3.1e9 * time)
    assert characterise.ring_frequency(time, value, 1e-9) == pytest.approx(3.1e9, rel=1e-4)


def test_ring_frequency_needs_edges():
    time = np.linspace(0, 5e-9, 1001)
    with pytest.raises(ValueError):
        characterise.ring_frequency(time, np.ones_like(time), 1e-9)


def test_tap_swing_reports_each_tap():
    time = np.linspace(0, 4e-9, 4001)
    taps = {"op1": 1.4 + 0.0625 * np.sin(2 * np.pi * 3.2e9 * time), "on1": 1.4 + 0.125 * np.sin(2 * np.pi * 3.2e9 * time)}
    mean, each = characterise.tap_swing(time, taps, 1e-9)
    assert each["op1"] == pytest.approx(0.125, rel=1e-3)
    assert each["on1"] == pytest.approx(0.25, rel=1e-3)
    assert mean == pytest.approx(0.1875, rel=1e-3)
    with pytest.raises(ValueError):
        characterise.tap_swing(time, {"op1": taps["op1"][:-5]}, 1e-9)


def test_relative_slope_sign_and_scale():
    assert characterise.relative_slope(896, 3.1e9, 1152, 3.2e9, 3.15e9) == pytest.approx(0.1e9 / 256 / 3.15e9)
    assert characterise.relative_slope(1152, 3.2e9, 896, 3.1e9, 3.15e9) == pytest.approx(0.1e9 / 256 / 3.15e9)
    assert characterise.relative_slope(-10, 3.2e9, 10, 3.1e9, 3.15e9) < 0
    with pytest.raises(ValueError):
        characterise.relative_slope(5, 3.1e9, 5, 3.2e9, 3.15e9)


def test_band_for_interpolates_in_log_frequency():
    bands = [0, 10, 20]
    frequencies = [1e9, 2e9, 4e9]
    assert characterise.band_for(bands, frequencies, 2.0e9) == 10
    assert characterise.band_for(bands, frequencies, 2.82e9) == 15
    with pytest.raises(ValueError):
        characterise.band_for(bands, [1e9, 4e9, 2e9], 2e9)
    with pytest.raises(ValueError):
        characterise.band_for(bands, frequencies, 5e9)


# INJECTION

def injected_edges(k, null, pulse_delay, steps, drift=0.0):
    """Ring edges, pulse centres and reference edges of a ring that removes the share k of its error
    at each pulse, with the reference stepped by `steps` at successive edges."""
    t_ref = 32 * PERIOD
    edges, centres, refs = [], [], []
    phase = 1e-9 + pulse_delay + null - 4 * PERIOD      # time of edge 0, so the ring starts on the null
    ref_shift = 0.0
    count = 0
    for cycle, step in enumerate(steps):
        ref_shift += step
        ref = 1e-9 + cycle * t_ref + ref_shift
        centre = ref + pulse_delay
        refs.append(ref)
        centres.append(centre)
        while phase + count * PERIOD * (1 + drift) < centre - PERIOD / 2:
            edges.append(phase + count * PERIOD * (1 + drift))
            count += 1
        nearest = phase + count * PERIOD * (1 + drift)
        error = nearest - centre - null
        phase -= k * error
    for _ in range(40):
        edges.append(phase + count * PERIOD * (1 + drift))
        count += 1
    return np.array(edges), np.array(centres), np.array(refs)


def test_injection_response_recovers_k_null_and_delay():
    steps = [0, 0, 40e-12, -40e-12, -20e-12, 20e-12, 10e-12]
    edges, centres, refs = injected_edges(0.6, 40e-12, 60e-12, steps)
    result = characterise.injection_response(edges, centres[1:], refs, FREQUENCY)
    assert result["k"] == pytest.approx(0.6, abs=0.01)
    assert result["null"] == pytest.approx(40e-12, abs=0.5e-12)
    assert result["delay"] == pytest.approx(100e-12, abs=0.5e-12)
    # A later reference leaves the ring early: negative error, pulled later
    stepped = np.argmin(result["error"])
    assert result["error"][stepped] < -20e-12
    assert result["correction"][stepped] < 0
    assert np.all(np.diff(result["error"]) > 0)


def test_injection_response_catches_a_doubled_strength():
    steps = [0, 0, 40e-12, -40e-12, -20e-12, 20e-12, 10e-12]
    found = {}
    for k in (0.4, 0.8):
        edges, centres, refs = injected_edges(k, 40e-12, 60e-12, steps)
        found[k] = characterise.injection_response(edges, centres[1:], refs, FREQUENCY)["k"]
    assert found[0.8] / found[0.4] == pytest.approx(2.0, rel=0.03)


def test_injection_response_rejects_a_wrong_sign():
    steps = [0, 0, 40e-12, -40e-12, -20e-12, 20e-12, 10e-12]
    edges, centres, refs = injected_edges(-0.5, 40e-12, 60e-12, steps)
    with pytest.raises(ValueError):
        characterise.injection_response(edges, centres[1:], refs, FREQUENCY)


def test_injection_response_needs_a_reference_edge_before_each_pulse():
    steps = [0, 0, 40e-12, -40e-12, -20e-12, 20e-12, 10e-12]
    edges, centres, refs = injected_edges(0.6, 40e-12, 60e-12, steps)
    with pytest.raises(ValueError):
        characterise.injection_response(edges, centres[1:], refs[-1:], FREQUENCY)


# CONVERTER

def synthetic_readings(offset, stages, times, flip_sign=False):
    readings = []
    for time in times:
        difference = time - offset
        sign = int(difference > 0) ^ int(flip_sign)
        readings.append((time, sign, sum(abs(difference) >= stage for stage in stages)))
    return readings


TIMES = [value * 1e-12 for value in (-23, -20, -17, -14, -11, -8, -5, -2, -0.5, 0.5, 2, 5, 8, 11, 14, 17, 20, 23)]
STAGES = [1.25e-12, 3.5e-12, 6.5e-12, 9.5e-12, 12.5e-12, 15.5e-12]


def test_converter_curve_recovers_offset_and_stages():
    curve = characterise.converter_curve(synthetic_readings(0.0, STAGES, TIMES))
    assert curve["offset"] == pytest.approx(0.0, abs=1e-15)
    assert curve["stages"] == pytest.approx([1.25e-12, 3.5e-12, 6.5e-12, 9.5e-12, 12.5e-12, 15.5e-12], abs=1e-15)


def test_converter_curve_catches_doubled_stages_and_an_offset():
    doubled = characterise.converter_curve(synthetic_readings(0.0, [2 * stage for stage in STAGES[:3]] + [18.5e-12, 21.5e-12, 21.5e-12], TIMES))
    assert doubled["stages"][1] == pytest.approx(6.5e-12, abs=1e-15)
    shifted = characterise.converter_curve(synthetic_readings(1.2e-12, STAGES, TIMES))
    assert shifted["offset"] == pytest.approx(1.25e-12, abs=1e-15)


def test_converter_curve_rejects_a_swapped_sign():
    with pytest.raises(ValueError):
        characterise.converter_curve(synthetic_readings(0.0, STAGES, TIMES, flip_sign=True))


def test_converter_curve_rejects_a_bubble_a_missing_stage_and_garbage():
    readings = synthetic_readings(0.0, STAGES, TIMES)
    bubbled = [(time, sign, 1 if abs(time) > 16e-12 else magnitude) for time, sign, magnitude in readings]
    with pytest.raises(ValueError):
        characterise.converter_curve(bubbled)
    with pytest.raises(ValueError):
        characterise.converter_curve(synthetic_readings(0.0, STAGES[:5] + [30e-12], TIMES))
    with pytest.raises(ValueError):
        characterise.converter_curve(readings[:-1] + [(1e-12, "high", 3)])
    with pytest.raises(ValueError):
        characterise.converter_curve(readings[:3])


# SETTLING

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 1e-6, 20001)
    value = np.where(time < 1e-7, 0.0, 1 - np.exp(-(time - 1e-7) / 2e-8))
    assert characterise.settle_time(time, value, 1e-7, 0.01) == pytest.approx(2e-8 * math.log(100), rel=0.01)
    falling = 1 - value
    assert characterise.settle_time(time, falling, 1e-7, 0.01) == pytest.approx(2e-8 * math.log(100), rel=0.01)


def test_settle_time_fails_when_still_moving():
    time = np.linspace(0, 1e-6, 2001)
    with pytest.raises(ValueError):
        characterise.settle_time(time, time * 1e6, 1e-7, 0.01)
    with pytest.raises(ValueError):
        characterise.settle_time(time, time[:-1], 1e-7, 0.01)


# IMPULSE SENSITIVITY

def kicked_edges(sensitivity, charge, kicks=20, spacing=4):
    """Ring edges after kicks at phases spread over the cycle, each shifting the later edges."""
    edges = []
    kick_times = []
    shift = 0.0
    number = 0
    start = 2e-9
    for index in range(kicks):
        kick = start + index * spacing * PERIOD + (index + 0.5) / kicks * PERIOD
        kick_times.append(kick)
        while number * PERIOD - shift < kick:
            edges.append(number * PERIOD - shift)
            number += 1
        phase = ((kick - edges[-1]) / PERIOD) % 1
        shift += sensitivity(phase) * charge
    for _ in range(3 * spacing):
        edges.append(number * PERIOD - shift)
        number += 1
    return np.array(edges), np.array(kick_times)


def shape(phase):
    return 1e3 * np.sin(2 * np.pi * phase) + 200.0       # s/C


def test_impulse_sensitivity_recovers_the_shape():
    edges, kicks = kicked_edges(shape, 2e-15)
    phases, measured = jitter.impulse_sensitivity(edges, kicks, 2e-15)
    assert phases.size == 20
    assert np.all(np.diff(phases) > 0)
    assert measured == pytest.approx(shape(phases), rel=1e-6, abs=1e-3)


def test_impulse_sensitivity_catches_the_charge_and_the_sign():
    edges, kicks = kicked_edges(shape, 2e-15)
    _, halved = jitter.impulse_sensitivity(edges, kicks, 4e-15)
    _, reversed_ = jitter.impulse_sensitivity(edges, kicks, -2e-15)
    phases, measured = jitter.impulse_sensitivity(edges, kicks, 2e-15)
    assert halved == pytest.approx(measured / 2)
    assert reversed_ == pytest.approx(-measured)
    with pytest.raises(ValueError):
        jitter.impulse_sensitivity(edges, kicks, 0.0)
    with pytest.raises(ValueError):
        jitter.impulse_sensitivity(edges[:5], kicks, 2e-15)


def test_sensitivity_moments_weight_the_two_bias_points():
    phases = np.linspace(0, 1, 400, endpoint=False)
    values = shape(phases)
    balanced = jitter.sensitivity_moments(phases, values, phases, np.zeros_like(phases))
    assert balanced["balanced_rms2"] == pytest.approx(0.5e6 + 4e4, rel=1e-3)
    assert balanced["switched_rms2"] == 0
    assert balanced["dc"] == pytest.approx(200.0, rel=1e-3)
    half = jitter.sensitivity_moments(phases, values, phases, np.full_like(phases, 0.5))
    assert half["balanced_rms2"] == pytest.approx(half["switched_rms2"])
    with pytest.raises(ValueError):
        jitter.sensitivity_moments(phases, values, phases, np.full_like(phases, 1.5))


def test_switched_share_of_a_pair():
    assert jitter.switched_share([0.0, 1.0], 0.025) == pytest.approx([0.0, 1.0], abs=1e-6)
    assert jitter.switched_share([0.05], 0.025)[0] == pytest.approx(math.tanh(1) ** 2)


# NOISE

def noise_vectors():
    frequency = np.geomspace(1e4, 1e10, 49)
    first = np.full(frequency.size, 2e-12)                  # white, V/sqrt(Hz)
    second = np.sqrt(1e-24 * (1 + 1e6 / frequency))         # flicker below 1 MHz
    return {
        "frequency": frequency,
        "onoise_q.xring.xq1a.qnpn13g2": first,
        "onoise_q.xring.xq1a.qnpn13g2_ic": first,
        "onoise_n.xdac.xm1.nsg13_lv_nmos": second,
        "onoise_n.xdac.xm1.nsg13_lv_nmos_flicker": second * 0.5,
        "onoise_spectrum": np.sqrt(first ** 2 + second ** 2),
    }


GROUPS = {"hbts": lambda device: device.startswith("q.xring"), "tail_dac": lambda device: ".xdac." in device}


def test_group_spectra_sums_devices_and_skips_sub_generators():
    frequency, spectra = jitter.group_spectra(noise_vectors(), GROUPS)
    assert spectra["hbts"] == pytest.approx(np.full(frequency.size, 4e-24))
    assert spectra["tail_dac"][-1] == pytest.approx(1e-24 * (1 + 1e-4))


def test_group_spectra_rejects_an_orphan_and_a_wrong_total():
    with pytest.raises(ValueError):
        jitter.group_spectra(noise_vectors(), {"hbts": GROUPS["hbts"]})
    vectors = noise_vectors()
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 2
    with pytest.raises(ValueError):
        jitter.group_spectra(vectors, GROUPS)
    vectors = noise_vectors()
    del vectors["frequency"]
    with pytest.raises(ValueError):
        jitter.group_spectra(vectors, GROUPS)


def test_white_and_flicker_split():
    frequency = np.geomspace(1e4, 1e10, 49)
    density = 1e-24 * (1 + 1e6 / frequency)
    white, flicker = jitter.white_and_flicker(frequency, density)
    assert white == pytest.approx(1e-24 * (1 + 1e-4))
    assert flicker[0] == pytest.approx(1e-24 * 100, rel=1e-3)


def test_integration_of_a_known_spectrum():
    frequency = np.geomspace(1e4, 1e9, 51)
    density = 1e-30 / frequency ** 2 * 1e12
    exact = 1e-18 * (1 / 1e5 - 1 / 5e7)
    assert jitter.integrate(frequency, density, 1e5, 5e7) == pytest.approx(exact, rel=1e-3)
    assert jitter.rms_jitter(frequency, 4 * density, 1e5, 5e7) == pytest.approx(2 * math.sqrt(exact), rel=1e-3)
    flat = np.full(frequency.size, 1e-30)
    assert jitter.integrate(frequency, flat, 1e5, 5e7) == pytest.approx(1e-30 * (5e7 - 1e5), rel=1e-4)


def test_integration_rejects_a_band_outside_and_garbage():
    frequency = np.geomspace(1e4, 1e9, 51)
    with pytest.raises(ValueError):
        jitter.integrate(frequency, np.ones(51), 1e5, 5e9)
    with pytest.raises(ValueError):
        jitter.integrate(frequency, -np.ones(51), 1e5, 5e7)
    with pytest.raises(ValueError):
        jitter.integrate(frequency, np.ones(50), 1e5, 5e7)


def test_free_running_and_injection_shaping():
    frequency = np.array([1e6, 1e7])
    density = jitter.free_running(frequency, 1e-24, 0.0, 1e6, 0.0)
    assert density == pytest.approx(1e-18 / (2 * np.pi * frequency) ** 2)
    corner = jitter.injection_corner(0.5, 1e8)
    assert corner == pytest.approx(0.5e8 / (2 * np.pi))
    shaped = jitter.locked(np.array([corner]), np.array([2.0]), np.array([0.0]), corner)
    assert shaped[0] == pytest.approx(1.0)
    passed = jitter.locked(np.array([corner]), np.array([0.0]), np.array([2.0]), corner)
    assert passed[0] == pytest.approx(1.0)
    assert jitter.locked(np.array([corner / 100]), np.array([1.0]), np.array([0.0]), corner)[0] < 1e-3
    with pytest.raises(ValueError):
        jitter.injection_corner(0.0, 1e8)


def test_phase_noise_and_timing_sigma():
    assert jitter.phase_noise_dbc(np.array([1e-30]), 3.2e9)[0] == pytest.approx(
        10 * math.log10((2 * math.pi * 3.2e9) ** 2 * 1e-30 / 2))
    frequency = np.geomspace(1e4, 1e10, 41)
    sigma = jitter.timing_sigma(frequency, np.full(41, 1e-16), 1e10, 1e4, 1e10)
    assert sigma == pytest.approx(math.sqrt(1e-16 * (1e10 - 1e4)) / 1e10, rel=1e-4)
    assert jitter.timing_sigma(frequency, np.full(41, 1e-16), -1e10, 1e4, 1e10) == pytest.approx(sigma)


def test_converter_curve_from_one_side():
    one_side = [reading for reading in synthetic_readings(0.0, STAGES, TIMES) if reading[0] > -1e-12]
    curve = characterise.converter_curve(one_side)
    assert curve["sides"] == 1
    assert curve["stages"] == pytest.approx(STAGES, abs=1e-15)

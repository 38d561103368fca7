import math

import numpy as np
import pytest

from pemtick.measure import (
    average_power,
    corrections,
    counts_per_cycle,
    crossings,
    edge_error,
    read_wrdata,
    spur_dbc,
)

PS = 1e-12
F_REF = 100e6
F_RING = 3.2e9


def uneven_grid(t_stop, step, seed):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * t_stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= t_stop]


# READ_WRDATA

def write(tmp_path, text):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    return path


GOOD = (
    " time                     v(op)                    i(vcc)                  \n"
    " 0.000000000000000e+00  1.500000000000000e+00 -1.200000000000000e-02 \n"
    " 1.000000000000000e-12  1.250000000000000e+00 -1.300000000000000e-02 \n"
    " 3.500000000000000e-12  1.000000000000000e+00 -1.400000000000000e-02 \n"
)


def test_read_wrdata_columns(tmp_path):
    data = read_wrdata(write(tmp_path, GOOD))
    assert list(data) == ["time", "v(op)", "i(vcc)"]
    np.testing.assert_array_equal(data["time"], [0.0, 1e-12, 3.5e-12])
    np.testing.assert_array_equal(data["v(op)"], [1.5, 1.25, 1.0])
    np.testing.assert_array_equal(data["i(vcc)"], [-12e-3, -13e-3, -14e-3])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "text",
    [
        "",
        "\n  \n",
        " time v(op)\n",
        " 0.0 1.5\n 1e-12 1.25\n",
        " v(op) time\n 1.5 0.0\n 1.25 1e-12\n",
        " time v(op) v(op)\n 0.0 1.5 1.5\n",
        " time v(op)\n 0.0 1.5\n 1e-12\n 2e-12 1.0\n",
        " time v(op)\n 0.0 1.5\n 1e-12 1.25 0.3\n",
        " time v(op)\n 0.0 1.5\n 1e-12 abc\n",
        " time v(op)\n 0.0 1.5\n 1e-12 1.2.5\n",
        " time v(op)\n 0.0 1.5\n 1e-12 nan\n",
        " time v(op)\n 0.0 1.5\n 1e-12 1.25\n 1e-12 1.0\n",
        " time v(op)\n 0.0 1.5\n 2e-12 1.25\n 1e-12 1.0\n",
    ],
    ids=[
        "empty",
        "blank",
        "header only",
        "no header",
        "time not first",
        "repeated name",
        "short row",
        "long row",
        "text in number",
        "garbled number",
        "nan",
        "repeated time",
        "time going back",
    ],
)
def test_read_wrdata_rejects(tmp_path, text):
    with pytest.raises(ValueError):
        read_wrdata(write(tmp_path, text))


# CROSSINGS

def test_crossings_sine_edges():
    frequency = 1e9
    time = uneven_grid(10e-9, 5 * PS, seed=1)
    value = np.sin(2 * np.pi * frequency * time)

    rising = crossings(time, value, edge="rising")
    falling = crossings(time, value, edge="falling")
    np.testing.assert_allclose(rising, np.arange(1, 10) / frequency, atol=0.1 * PS, rtol=0)
    np.testing.assert_allclose(falling, (np.arange(10) + 0.5) / frequency, atol=0.1 * PS, rtol=0)


def test_crossings_level():
    frequency = 1e9
    time = uneven_grid(4e-9, 5 * PS, seed=2)
    value = 0.2 + np.sin(2 * np.pi * frequency * time)

    rising = crossings(time, value, level=0.7, edge="rising")
    falling = crossings(time, value, level=0.7, edge="falling")
    np.testing.assert_allclose(rising, (np.arange(4) + 1 / 12) / frequency, atol=0.1 * PS, rtol=0)
    np.testing.assert_allclose(falling, (np.arange(4) + 5 / 12) / frequency, atol=0.1 * PS, rtol=0)


def test_crossings_sample_on_level():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [-1.0, 0.0, 1.0, 0.0, -1.0]
    np.testing.assert_array_equal(crossings(time, value, edge="rising"), [1.0])
    np.testing.assert_array_equal(crossings(time, value, edge="falling"), [3.0])


def test_crossings_rejects():
    with pytest.raises(ValueError):
        crossings([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], edge="rise")
    with pytest.raises(ValueError):
        crossings([0.0, 1.0, 2.0], [0.0, 1.0], edge="rising")
    with pytest.raises(ValueError):
        crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], edge="rising")
    with pytest.raises(ValueError):
        crossings([], [], edge="rising")


# COUNTS_PER_CYCLE

def test_counts_per_cycle():
    period = 1 / F_RING
    ring = 0.1e-9 + period * np.arange(3 * 32)
    ref = np.arange(4) / F_REF
    np.testing.assert_array_equal(counts_per_cycle(ring, ref), [32, 32, 32])

    uneven = np.sort(np.concatenate((np.delete(ring, 40), [25e-9])))
    np.testing.assert_array_equal(counts_per_cycle(uneven, ref), [32, 31, 33])


def test_counts_per_cycle_edge_on_reference():
    np.testing.assert_array_equal(counts_per_cycle([0.0, 5.0, 10.0], [0.0, 10.0, 20.0]), [2, 1])


def test_counts_per_cycle_rejects():
    with pytest.raises(ValueError):
        counts_per_cycle([0.0, 1.0], [0.0])
    with pytest.raises(ValueError):
        counts_per_cycle([0.0, 2.0, 1.0], [0.0, 10.0])
    with pytest.raises(ValueError):
        counts_per_cycle([0.0, 1.0], [0.0, float("nan")])


# CORRECTIONS

def ring_with_jumps(period, jumps, t_stop=60e-9, phase=0.4):
    # Edges sit `phase` periods before each injection, and the first edge after
    # the pulse moves only half way, which the skipped edges must hide.
    edges = phase * period + period * np.arange(int(t_stop / period))
    shift = np.zeros_like(edges)
    for t_inj, jump in jumps:
        later = edges > t_inj
        shift[later] += jump
        first = np.flatnonzero(edges > t_inj + period / 2)[0]
        shift[first] -= jump / 2
    return edges + shift


def test_corrections_signs_and_magnitudes():
    period = 1.0002 / F_RING
    jumps = [(10e-9, -12 * PS), (20e-9, 7 * PS)]
    edges = ring_with_jumps(period, jumps)
    result = corrections(edges, [10e-9, 20e-9])
    np.testing.assert_allclose(result, [12 * PS, -7 * PS], atol=0.1 * PS, rtol=0)


def test_corrections_period_change_uses_nearest_edge():
    period = 1 / F_RING
    new_period = period + 0.5 * PS
    t_inj = 10e-9
    edges = period * (np.arange(64) + 0.3)
    nearest = int(np.argmin(np.abs(edges - t_inj)))
    after = np.arange(64) > nearest
    edges[after] = edges[nearest] - 5 * PS + new_period * (np.arange(64)[after] - nearest)
    assert corrections(edges, t_inj) == pytest.approx(5 * PS, abs=0.1 * PS)


def test_corrections_from_waveform():
    # Phase steps spread over the 100 ps pulse, advance first and then retard.
    time = uneven_grid(40e-9, 1 / (200 * F_RING), seed=4)
    steps = [(10e-9, 12 * PS), (20e-9, -7 * PS)]
    advance = sum(jump * np.clip((time - t_inj) / (100 * PS) + 0.5, 0, 1) for t_inj, jump in steps)
    value = np.tanh(3 * np.sin(2 * np.pi * F_RING * (time + advance) + 1.0))

    edges = crossings(time, value, edge="rising")
    result = corrections(edges, [t_inj for t_inj, _ in steps])
    np.testing.assert_allclose(result, [12 * PS, -7 * PS], atol=0.1 * PS, rtol=0)


def test_corrections_rejects_short_sides():
    period = 1 / F_RING
    edges = period * (np.arange(64) + 0.4)
    with pytest.raises(ValueError):
        corrections(edges, [4 * period])
    with pytest.raises(ValueError):
        corrections(edges, [60 * period])
    with pytest.raises(ValueError):
        corrections(edges, [20 * period, 26 * period])
    with pytest.raises(ValueError):
        corrections(edges, [])
    with pytest.raises(ValueError):
        corrections(edges[::-1], [20 * period])


# EDGE_ERROR

def test_edge_error_picks_largest_magnitude():
    early = [50 * PS, 20 * PS, 1 * PS, -2 * PS, 3 * PS, -4 * PS, 1 * PS, 2 * PS, 1 * PS]
    late = [50 * PS, 1 * PS, 2 * PS, -3 * PS, 1 * PS, 4 * PS, 2 * PS, 1 * PS, -20 * PS]
    assert edge_error(early) == pytest.approx(20 * PS, abs=1e-3 * PS)
    assert edge_error(late) == pytest.approx(20 * PS, abs=1e-3 * PS)
    assert edge_error(late, last=9) == pytest.approx(50 * PS, abs=1e-3 * PS)


def test_edge_error_rejects():
    with pytest.raises(ValueError):
        edge_error([1 * PS] * 7)
    with pytest.raises(ValueError):
        edge_error([])
    with pytest.raises(ValueError):
        edge_error([1 * PS] * 7 + [float("nan")])
    with pytest.raises(ValueError):
        edge_error([1 * PS] * 8, last=0)


# SPUR_DBC

@pytest.fixture(scope="module")
def spur_time():
    return uneven_grid(100e-9, 1 / (200 * F_RING), seed=3)


@pytest.mark.parametrize("beta", [0.02, 0.04])
def test_spur_dbc_phase_modulation(spur_time, beta):
    value = 0.3 + np.cos(2 * np.pi * F_RING * spur_time + beta * np.sin(2 * np.pi * F_REF * spur_time))
    spur = spur_dbc(spur_time, value, F_REF, t_start=13.7e-9, cycles=8)
    assert spur == pytest.approx(20 * math.log10(beta / 2), abs=0.5)


@pytest.mark.parametrize("lower, upper", [(0.01, 0.03), (0.03, 0.01)])
def test_spur_dbc_takes_worst_side(spur_time, lower, upper):
    value = (
        np.cos(2 * np.pi * F_RING * spur_time)
        + lower * np.cos(2 * np.pi * (F_RING - 3 * F_REF) * spur_time)
        + upper * np.cos(2 * np.pi * (F_RING + 5 * F_REF) * spur_time)
        + 0.1 * np.cos(2 * np.pi * (F_RING + 9 * F_REF) * spur_time)
        + 0.1 * np.cos(2 * np.pi * (F_RING - 0.5 * F_REF) * spur_time)
    )
    spur = spur_dbc(spur_time, value, F_REF, t_start=10e-9, cycles=8)
    assert spur == pytest.approx(20 * math.log10(0.03), abs=0.5)


def test_spur_dbc_rejects(spur_time):
    value = np.cos(2 * np.pi * F_RING * spur_time)
    with pytest.raises(ValueError):
        spur_dbc(spur_time, value, F_REF, t_start=-1e-9, cycles=8)
    with pytest.raises(ValueError):
        spur_dbc(spur_time, value, F_REF, t_start=30e-9, cycles=8)
    with pytest.raises(ValueError):
        spur_dbc(spur_time, value, F_REF, t_start=10e-9, cycles=0)
    with pytest.raises(ValueError):
        spur_dbc(spur_time, value, 0.0, t_start=10e-9, cycles=8)
    with pytest.raises(ValueError):
        spur_dbc(spur_time, value[:-1], F_REF, t_start=10e-9, cycles=8)
    with pytest.raises(ValueError):
        spur_dbc(spur_time, np.zeros_like(spur_time), F_REF, t_start=10e-9, cycles=8)


# AVERAGE_POWER

def supply_grid():
    # Sparse before 5 ns and dense after, so an unweighted mean of samples is far off.
    return np.unique(np.concatenate((np.arange(0, 5e-9, 0.5e-9), [4e-9, 5e-9], np.arange(5e-9, 10e-9, 0.01e-9))))


def test_average_power_trapezoidal():
    time = supply_grid()
    voltage = np.full_like(time, 1.5)
    current = np.interp(time, [0, 4e-9, 5e-9, 10e-9], [-2e-3, -2e-3, -6e-3, -6e-3])
    assert average_power(time, voltage, current, 2e-9, 8e-9) == pytest.approx(6.5e-3, rel=1e-9)
    assert average_power(time, voltage, current, 2.25e-9, 4.5e-9) == pytest.approx(
        1.5 * (2e-3 * 1.75 + 3e-3 * 0.5) / 2.25, rel=1e-9
    )


def test_average_power_sign_and_voltage():
    time = supply_grid()
    voltage = np.interp(time, [0, 10e-9], [1.4, 1.6])
    assert average_power(time, voltage, np.full_like(time, -10e-3), 0, 9.9e-9) == pytest.approx(
        10e-3 * 1.499, rel=1e-9
    )
    assert average_power(time, voltage, np.full_like(time, 10e-3), 0, 9.9e-9) == pytest.approx(
        -10e-3 * 1.499, rel=1e-9
    )


def test_average_power_rejects():
    time = supply_grid()
    ones = np.ones_like(time)
    with pytest.raises(ValueError):
        average_power(time, ones, -ones, 3e-9, 3e-9)
    with pytest.raises(ValueError):
        average_power(time, ones, -ones, 4e-9, 3e-9)
    with pytest.raises(ValueError):
        average_power(time, ones, -ones, -1e-9, 3e-9)
    with pytest.raises(ValueError):
        average_power(time, ones, -ones, 1e-9, 20e-9)
    with pytest.raises(ValueError):
        average_power(time, ones, -ones[:-1], 1e-9, 3e-9)
    with pytest.raises(ValueError):
        average_power(time, ones, np.where(time > 2e-9, np.nan, -1.0), 1e-9, 3e-9)

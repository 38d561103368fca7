import numpy as np
import pytest

from pemtick.loop_figures import (fine_trim, free_period, loop_figures, model_error, refd_to_div, secant_trim,
                                  step_response, tie_pp)

F_REF = 100e6
RATIO = 32
CYCLES = 12
VDD, VCC = 1.2, 1.5
FIRST = 1e-9


def loop_waves(corrections, ratio=RATIO, locked=True):
    """A ring that injection advances by corrections[k] seconds at reference edge k."""
    time = np.arange(0, FIRST + (CYCLES + 0.5) / F_REF, 1e-12)
    edges = FIRST + np.arange(CYCLES + 1) / F_REF
    centres = edges + 100e-12
    f_ring = ratio * F_REF
    phase = f_ring * time + 0.25
    for centre, shift in zip(centres, corrections):
        phase = phase + f_ring * shift * (time >= centre)
    ring = np.sin(2 * np.pi * phase)
    ref = np.zeros_like(time)
    inj = np.full_like(time, -0.2)
    for edge, centre in zip(edges, centres):
        ref = np.where((time >= edge) & (time < edge + 0.5 / F_REF), VDD, ref)
        inj = np.where(np.abs(time - centre) < 50e-12, 0.2, inj)
    return {
        "time": time, "v(ref)": ref, "v(op2)": VCC - 0.2 + 0.2 * ring, "v(on2)": VCC - 0.2 - 0.2 * ring,
        "v(inj_p)": VCC - 0.2 + inj / 2, "v(inj_n)": VCC - 0.2 - inj / 2,
        "v(clk_p)": 0.15 * ring, "v(clk_n)": -0.15 * ring,
        "v(locked_l)": np.full_like(time, VDD if locked else 0.0),
        "i(vvcc)": np.full_like(time, -10e-3), "i(vvdd)": np.full_like(time, -2e-3),
    }


def figures(waves):
    return loop_figures(waves, VCC, VDD, F_REF, RATIO, CYCLES, window=8, hold=4)


def test_locked_loop():
    result = figures(loop_waves([3e-12] * (CYCLES + 1)))
    assert result["locked"] == 1
    assert list(result["counts"][-8:]) == [RATIO] * 8
    assert np.allclose(result["corrections"], 3e-12, atol=0.1e-12)
    assert result["edge_error"] == pytest.approx(3e-12, abs=0.1e-12)
    assert result["power"] == pytest.approx(1.5 * 10e-3 + 1.2 * 2e-3, rel=1e-3)


@pytest.mark.parametrize("where", [CYCLES - 8, CYCLES - 1])
def test_worst_correction_first_or_last(where):
    shifts = [2e-12] * (CYCLES + 1)
    shifts[where] = -9e-12
    result = figures(loop_waves(shifts))
    assert result["edge_error"] == pytest.approx(9e-12, abs=0.1e-12)
    assert result["locked"] == 1


def test_large_correction_late_breaks_lock():
    shifts = [2e-12] * (CYCLES + 1)
    shifts[CYCLES - 2] = 20e-12
    result = figures(loop_waves(shifts))
    assert result["locked"] == 0 and result["held"] == 0


def test_large_correction_early_keeps_lock():
    shifts = [2e-12] * (CYCLES + 1)
    shifts[CYCLES - 6] = 20e-12
    result = figures(loop_waves(shifts))
    assert result["locked"] == 1
    assert result["edge_error"] == pytest.approx(20e-12, abs=0.1e-12)


def test_logic_flag_low_is_not_locked_but_held():
    result = figures(loop_waves([1e-12] * (CYCLES + 1), locked=False))
    assert result["locked"] == 0 and result["held"] == 1 and result["logic_locked"] == 0


def test_wrong_count_is_not_locked():
    result = figures(loop_waves([0.0] * (CYCLES + 1), ratio=31))
    assert result["locked"] == 0 and result["held"] == 0
    assert RATIO not in list(result["counts"][-8:])


def test_missing_vector_fails():
    waves = loop_waves([1e-12] * (CYCLES + 1))
    del waves["i(vvdd)"]
    with pytest.raises(ValueError):
        figures(waves)


def test_too_few_reference_edges_fail():
    waves = loop_waves([1e-12] * (CYCLES + 1))
    waves["v(ref)"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError):
        figures(waves)


@pytest.mark.parametrize("lag", [25e-12, -40e-12])
def test_refd_to_div_sign(lag):
    time = np.arange(0, 3e-9, 1e-12)
    refd = np.where(time > 1e-9, VDD, 0.0)
    div = np.where(time > 1e-9 + lag, VDD, 0.0)
    assert refd_to_div(time, refd, div, 0.5e-9, VDD) == pytest.approx(lag, abs=1.5e-12)


def test_refd_to_div_without_edge_fails():
    time = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(ValueError):
        refd_to_div(time, np.where(time > 1e-9, VDD, 0.0), np.zeros_like(time), 0.5e-9, VDD)


# TIME-INTERVAL ERROR

def kicked_edges(kicks, cycles=4, ratio=RATIO):
    """Edges on the reference grid, edge k of every cycle moved by kicks.get(k, 0)."""
    period = 1 / F_REF / ratio
    ref = FIRST + np.arange(cycles + 1) / F_REF
    edges = [start + number * period + 20e-12 + kicks.get(number, 0.0) for start in ref[:-1] for number in range(ratio)]
    return np.array(edges), ref


def test_tie_of_a_clean_clock_is_zero():
    edges, ref = kicked_edges({})
    assert tie_pp(edges, ref, RATIO) == pytest.approx(0.0, abs=1e-16)


def test_tie_reads_a_kick_after_the_pulse():
    edges, ref = kicked_edges({1: -21e-12, 2: 18e-12})
    assert tie_pp(edges, ref, RATIO) == pytest.approx(39e-12, abs=0.01e-12)


@pytest.mark.parametrize("first, last", [(8e-12, 3e-12), (3e-12, 8e-12)])
def test_tie_takes_the_worst_cycle(first, last):
    edges, ref = kicked_edges({})
    edges[5] += first
    edges[3 * RATIO + 5] += last
    assert tie_pp(edges, ref, RATIO) == pytest.approx(8e-12, abs=0.01e-12)


def test_tie_fails_on_a_missing_edge_or_garbled_input():
    edges, ref = kicked_edges({})
    with pytest.raises(ValueError):
        tie_pp(np.delete(edges, 40), ref, RATIO)
    with pytest.raises(ValueError):
        tie_pp(edges[::-1], ref, RATIO)
    with pytest.raises(ValueError):
        tie_pp(edges, ref[:1], RATIO)


# STEP RESPONSE

def test_step_pulled_later_is_right():
    result = step_response([0.4e-12, 0.5e-12, -6e-12, 0.2e-12], [0, 1, 2, 3], 2, 10e-12)
    assert result["right_sign"]
    assert result["correction"] == pytest.approx(-6e-12)
    assert result["baseline"] == pytest.approx(0.5e-12)
    assert result["share"] == pytest.approx(0.65)


@pytest.mark.parametrize("corrections", [[0.0, 0.3e-12, 1.26e-12, 0.0], [0.0, -3e-12, -1e-12, 0.0]])
def test_step_pushed_the_wrong_way_is_wrong(corrections):
    assert not step_response(corrections, [0, 1, 2, 3], 2, 10e-12)["right_sign"]


def test_step_response_needs_one_pulse_at_each_edge():
    with pytest.raises(ValueError):
        step_response([0.0, -5e-12, -1e-12], [0, 2, 2], 2, 10e-12)
    with pytest.raises(ValueError):
        step_response([0.0, -5e-12], [0, 1, 2], 1, 10e-12)
    with pytest.raises(ValueError):
        step_response([0.0, -5e-12], [0, 1], 1, -10e-12)


# MODEL AGREEMENT

@pytest.mark.parametrize("model, expected", [([-4e-12, -2e-12, 0.0], 20.0), ([-6e-12, -1e-12, 2e-12], 20.0), ([-7e-12, -1e-12, 0.0], 10.0)])
def test_model_error_is_the_largest_gap(model, expected):
    assert model_error(model, [-6e-12, -1e-12, 0.0], 10e-12) == pytest.approx(expected)


def test_model_error_refuses_a_short_or_missing_response():
    with pytest.raises(ValueError):
        model_error([-5e-12], [-6e-12, -1e-12], 10e-12)
    with pytest.raises(ValueError):
        model_error([None, -5e-12], [-6e-12, -1e-12], 10e-12)


def test_fine_trim_moves_a_fast_ring_down_and_a_slow_one_up():
    target = 312.5e-12
    gain = 200e3
    fast = 2e-9 + 310e-12 * np.arange(30)
    code, period = fine_trim(fast, 2.1e-9, 11e-9, 1000, target, gain)
    assert period == pytest.approx(310e-12)
    # 3.2258 GHz against 3.2 GHz is 25.8 MHz, 129 codes of 200 kHz
    assert code == 1000 - 129
    slow = 2e-9 + 315e-12 * np.arange(30)
    code, _ = fine_trim(slow, 2.1e-9, 11e-9, 1000, target, gain)
    assert code == 1000 + 127


def test_fine_trim_keeps_to_its_window_and_refuses_too_few_edges():
    edges = np.concatenate([2e-9 + 400e-12 * np.arange(5), 4.5e-9 + 312.5e-12 * np.arange(20)])
    code, period = fine_trim(edges, 4.4e-9, 11e-9, 900, 312.5e-12, 200e3)
    assert code == 900 and period == pytest.approx(312.5e-12)
    with pytest.raises(ValueError):
        fine_trim(edges, 4.4e-9, 6e-9, 900, 312.5e-12, 200e3)
    with pytest.raises(ValueError):
        fine_trim([], 0, 1, 900, 312.5e-12, 200e3)
    with pytest.raises(ValueError):
        fine_trim(edges, 4.4e-9, 11e-9, 900, 312.5e-12, -200e3)


def test_free_period_takes_its_window_and_refuses_too_few_edges():
    edges = np.concatenate([2e-9 + 420e-12 * np.arange(3), 3.3e-9 + 311e-12 * np.arange(40)])
    assert free_period(edges, 4e-9, 14e-9) == pytest.approx(311e-12)
    assert free_period(edges, 1.9e-9, 14e-9) > 311.5e-12
    with pytest.raises(ValueError):
        free_period(edges, 4e-9, 5e-9)
    with pytest.raises(ValueError):
        free_period([], 0, 1)


def test_secant_trim_finds_the_code_and_gain_in_either_order():
    # 3.2 GHz at code 1000 with 200 kHz a code: code 1000 runs at 3.2 GHz, code 808 at 3.1616 GHz
    periods = (1 / 3.21e9, 1 / (3.21e9 - 192 * 200e3))
    code, gain = secant_trim((1050, 858), periods, 312.5e-12)
    assert gain == pytest.approx(200e3)
    assert code == 1000
    code, gain = secant_trim((858, 1050), periods[::-1], 312.5e-12)
    assert gain == pytest.approx(200e3) and code == 1000


def test_secant_trim_refuses_a_falling_gain_and_garbled_input():
    with pytest.raises(ValueError):
        secant_trim((1050, 858), (1 / 3.1e9, 1 / 3.2e9), 312.5e-12)
    with pytest.raises(ValueError):
        secant_trim((900, 900), (312e-12, 313e-12), 312.5e-12)
    with pytest.raises(ValueError):
        secant_trim((900,), (312e-12,), 312.5e-12)
    with pytest.raises(ValueError):
        secant_trim((900, 708), (0.0, 313e-12), 312.5e-12)

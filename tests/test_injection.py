import numpy as np
import pytest

from pemtick import injection

PERIOD = 312.5e-12
RATIO = 32
T_REF = RATIO * PERIOD


def grid(count=40, start=1e-9):
    return start + PERIOD * np.arange(count)


# RING PHASE

@pytest.mark.parametrize("offset", [30e-12, -30e-12, 150e-12, -100e-12])
def test_phase_sign_and_size(offset):
    edges = grid()
    centre = edges[20] - offset
    assert injection.ring_phase(edges, centre, PERIOD) == pytest.approx(offset, abs=0.01e-12)


def test_phase_ignores_edges_after_the_pulse():
    edges = grid()
    centre = edges[20] - 30e-12
    edges[20:] -= 25e-12
    assert injection.ring_phase(edges, centre, PERIOD) == pytest.approx(30e-12, abs=0.01e-12)


def test_phase_needs_edges_before_the_pulse():
    edges = grid()
    with pytest.raises(ValueError):
        injection.ring_phase(edges, edges[2], PERIOD)


def test_phase_rejects_garbled_edges():
    with pytest.raises(ValueError):
        injection.ring_phase([1e-9, float("nan"), 2e-9, 3e-9], 2.5e-9, PERIOD)
    with pytest.raises(ValueError):
        injection.ring_phase(grid()[::-1], 5e-9, PERIOD)


# ERRORS AND NULL

def test_errors_wrap_into_half_a_period():
    errors = injection.phase_errors([10e-12, 300e-12, -300e-12], 0.0, PERIOD)
    assert errors == pytest.approx([10e-12, 300e-12 - PERIOD, -300e-12 + PERIOD], abs=1e-16)


def test_settled_phase_is_the_last_pair():
    phases = [80e-12, 30e-12, 14.4e-12, 14.0e-12]
    assert injection.settled_phase(phases, PERIOD) == pytest.approx(14.2e-12, abs=0.01e-12)


def test_settled_phase_across_the_wrap():
    phases = [PERIOD / 2 - 0.2e-12, -PERIOD / 2 + 0.2e-12]
    found = injection.settled_phase(phases, PERIOD)
    assert abs(injection.phase_errors([found], PERIOD / 2, PERIOD)[0]) < 0.01e-12


def test_settled_phase_fails_while_moving():
    with pytest.raises(ValueError):
        injection.settled_phase([30e-12, 20e-12], PERIOD)
    with pytest.raises(ValueError):
        injection.settled_phase([30e-12], PERIOD)


# STRENGTH AND SETTLING

def test_strengths_from_successive_errors():
    assert injection.strengths([20e-12, 12e-12, 7.2e-12]) == pytest.approx([0.4, 0.4])
    assert injection.strengths([20e-12, 4e-12]) == pytest.approx([0.8])
    assert injection.strengths([-10e-12, -6e-12]) == pytest.approx([0.4])


def test_strengths_count_the_drift():
    # a ring 1 ps slow a cycle: the pulse removed 9 ps of the 20 to leave 12
    assert injection.strengths([20e-12, 12e-12], drift=1e-12) == pytest.approx([0.45])


def test_strength_of_a_wrong_pull_is_negative():
    assert injection.strengths([20e-12, 26e-12]) == pytest.approx([-0.3])


def test_strengths_reject_bad_input():
    with pytest.raises(ValueError):
        injection.strengths([20e-12])
    with pytest.raises(ValueError):
        injection.strengths([0.0, 1e-12])
    with pytest.raises(ValueError):
        injection.strengths([20e-12, float("nan")])


def test_pulses_to_settle():
    assert injection.pulses_to_settle([20e-12, 12e-12, 7.2e-12, 4.3e-12, 2.6e-12]) == 3
    assert injection.pulses_to_settle([2e-12, 9e-12, 3e-12]) == 2
    assert injection.pulses_to_settle([20e-12, 2e-12, 6e-12]) is None
    assert injection.pulses_to_settle([3e-12, -4e-12]) == 0


# TIME-INTERVAL ERROR

def kicked_edges(kicks, cycles=3, start=1e-9):
    """Output edges on the ideal grid, with kicks[c] (a list of shifts of the first edges) in cycle c."""
    edges = start + PERIOD * np.arange(cycles * RATIO) + 50e-12
    for cycle, shifts in enumerate(kicks):
        for index, shift in enumerate(shifts):
            edges[cycle * RATIO + 2 + index] += shift
    refs = start + T_REF * np.arange(cycles + 1)
    return edges, refs


def test_tie_of_clean_edges_is_zero():
    edges, refs = kicked_edges([])
    assert injection.tie_peak_to_peak(edges, refs, RATIO) == pytest.approx(0.0, abs=1e-16)


def test_tie_of_an_early_then_late_kick():
    edges, refs = kicked_edges([[-21e-12, -3e-12, 0.5e-12]] * 3)
    assert injection.tie_peak_to_peak(edges, refs, RATIO) == pytest.approx(21.5e-12, abs=0.01e-12)


@pytest.mark.parametrize("order", [(4e-12, 10e-12), (10e-12, 4e-12)])
def test_tie_takes_the_worst_cycle(order):
    edges, refs = kicked_edges([[order[0]], [order[1]], [0.0]])
    assert injection.tie_peak_to_peak(edges, refs, RATIO) == pytest.approx(10e-12, abs=0.01e-12)


def test_tie_counts_drift():
    edges = 1e-9 + 50e-12 + PERIOD * (1 + 1e-4) * np.arange(2 * RATIO)
    refs = 1e-9 + T_REF * np.arange(2)
    assert injection.tie_peak_to_peak(edges, refs, RATIO) == pytest.approx(31 * PERIOD * 1e-4, rel=1e-3)


def test_tie_fails_on_a_missing_edge():
    edges, refs = kicked_edges([])
    with pytest.raises(ValueError):
        injection.tie_peak_to_peak(np.delete(edges, 40), refs, RATIO)
    with pytest.raises(ValueError):
        injection.tie_peak_to_peak(edges, refs[:1], RATIO)

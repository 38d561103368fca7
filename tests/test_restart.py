import numpy as np
import pytest

from pemtick.restart import conversions, first_divided_edge, null_in_line, steady_state

PS = 1e-12
T_RING = 312.5 * PS
VDD = 1.2
RELEASE = 2e-9


# STEADY_STATE

def pair(levels, step=1 * PS):
    time = np.arange(0, 1e-9, step)
    difference = np.interp(time, *zip(*levels))
    return time, 1.5 + difference / 2, 1.5 - difference / 2


@pytest.mark.parametrize("level, state", [(0.35, 1), (-0.35, 0)])
def test_steady_state_reads_either_level(level, state):
    time, positive, negative = pair([(0, level), (1e-9, level)])
    assert steady_state(time, positive, negative, 0.2e-9, 0.5e-9, 0.1) == state
    assert steady_state(time, negative, positive, 0.2e-9, 0.5e-9, 0.1) == 1 - state


def test_steady_state_rejects_a_flip_inside_the_window():
    time, positive, negative = pair([(0, 0.35), (0.4e-9, 0.35), (0.42e-9, -0.35), (1e-9, -0.35)])
    assert steady_state(time, positive, negative, 0.5e-9, 0.9e-9, 0.1) == 0
    with pytest.raises(ValueError, match="not steady"):
        steady_state(time, positive, negative, 0.2e-9, 0.9e-9, 0.1)


def test_steady_state_rejects_a_level_inside_the_margin():
    time, positive, negative = pair([(0, 0.05), (1e-9, 0.05)])
    with pytest.raises(ValueError, match="not steady"):
        steady_state(time, positive, negative, 0.2e-9, 0.5e-9, 0.1)


def test_steady_state_rejects_missing_or_garbled_input():
    time, positive, negative = pair([(0, 0.35), (1e-9, 0.35)])
    with pytest.raises(ValueError):
        steady_state(time, positive, negative[:-1], 0.2e-9, 0.5e-9, 0.1)
    with pytest.raises(ValueError):
        steady_state(time, positive, negative, 2e-9, 3e-9, 0.1)
    garbled = positive.copy()
    garbled[300] = np.nan
    with pytest.raises(ValueError):
        steady_state(time, garbled, negative, 0.2e-9, 0.5e-9, 0.1)


# FIRST_DIVIDED_EDGE

def chain(launch_edge, delays=(40 * PS, 50 * PS, 100 * PS, 170 * PS), early=()):
    """Edges of a /2, /2, /8 chain whose count puts the first divided edge at ring edge launch_edge."""
    ring = RELEASE + 50 * PS + T_RING * np.arange(80)
    first = ring[1::2] + delays[0]
    second = first[1::2] + delays[1]
    clock = second + delays[2]
    offset = (launch_edge - 32) // 4
    divided = clock[7 + offset::8] + delays[3]
    return ring, [np.sort(np.concatenate((early, first))), second, clock], divided


def test_first_edge_at_32_despite_latency_over_a_period():
    ring, stages, divided = chain(32)
    count, launch, edge = first_divided_edge(RELEASE, ring, stages, divided)
    assert count == 32
    assert launch == pytest.approx(ring[31])
    assert edge - launch == pytest.approx(360 * PS)
    assert np.count_nonzero(ring < edge) == 33


@pytest.mark.parametrize("launch_edge", [28, 36])
def test_first_edge_off_by_a_stage(launch_edge):
    ring, stages, divided = chain(launch_edge)
    assert first_divided_edge(RELEASE, ring, stages, divided)[0] == launch_edge


def test_edges_before_release_do_not_count():
    ring, stages, divided = chain(32, early=[RELEASE - 0.5e-9])
    ring = np.concatenate(([RELEASE - 1e-9, RELEASE - 0.7e-9], ring))
    divided = np.concatenate(([RELEASE - 0.2e-9], divided))
    assert first_divided_edge(RELEASE, ring, stages, divided)[0] == 32


def test_first_edge_fails_without_div_or_a_stage_edge():
    ring, stages, divided = chain(32)
    with pytest.raises(ValueError, match="no divided edge"):
        first_divided_edge(RELEASE, ring, stages, divided[divided < RELEASE])
    with pytest.raises(ValueError, match="stage 1"):
        first_divided_edge(RELEASE, ring, [stages[0], stages[1][stages[1] > 20e-9], stages[2]], divided)
    with pytest.raises(ValueError):
        first_divided_edge(RELEASE, ring[::-1], stages, divided)


# CONVERSIONS

T_REF = 10e-9


def converter(cases, refd_late=()):
    """div rises at each reference edge plus 300 ps plus the case's offset. The update pulse comes 1 ns after
    the later edge, the code it reports settles 0.5 ns after that, and the bits read the case until then."""
    time = np.arange(0, RELEASE + len(cases) * T_REF + 3e-9, 2 * PS)
    traces = {name: np.zeros_like(time) for name in ["refd", "div", "update", "sign", *[f"mag{k}" for k in range(6)]]}

    def high(name, start, width, edge=30 * PS):
        pulse = VDD * np.clip(np.minimum(time - start, start + width - time) / edge + 0.5, 0, 1)
        traces[name] = np.maximum(traces[name], pulse)

    old_sign, old_bits = 0, [1] * 6
    for number, (offset, sign, bits) in enumerate(cases):
        edge = RELEASE + (number + 1) * T_REF
        refd = edge + 300 * PS
        div = refd + offset
        high("refd", refd, 2e-9)
        high("div", div, 2e-9)
        update = max(refd, div) + 1e-9
        high("update", update, 0.4e-9)
        for name, before, after in [("sign", old_sign, sign), *[(f"mag{k}", old_bits[k], bits[k]) for k in range(6)]]:
            traces[name][(time >= edge - 8e-9) & (time < update + 0.5e-9)] = VDD * before
            traces[name][time >= update + 0.5e-9] = VDD * after
        old_sign, old_bits = sign, bits
    return time, traces


def read(time, traces, count):
    return conversions(time, VDD, traces["refd"], traces["div"], traces["update"], traces["sign"],
                       [traces[f"mag{k}"] for k in range(6)], RELEASE, count)


CASES = [(6e-12, 1, [1, 1, 0, 0, 0, 0]), (-9.5e-12, 0, [1, 1, 1, 0, 0, 0]), (1e-12, 1, [0, 0, 0, 0, 0, 0])]


def test_conversions_read_each_code_after_its_update():
    time, traces = converter(CASES)
    readings = read(time, traces, 3)
    assert [reading["sign"] for reading in readings] == [1, 0, 1]
    assert [reading["magnitude"] for reading in readings] == [2, 3, 0]
    assert all(reading["thermometer"] for reading in readings)
    assert [reading["refd_to_div"] for reading in readings] == pytest.approx([6 * PS, -9.5 * PS, 1 * PS], abs=0.2 * PS)


def test_conversions_flag_a_bubble():
    time, traces = converter([(6e-12, 1, [1, 0, 1, 0, 0, 0])])
    reading = read(time, traces, 1)[0]
    assert reading["magnitude"] == 2
    assert not reading["thermometer"]


def test_conversions_fail_on_missing_edges_or_pulses():
    time, traces = converter(CASES)
    with pytest.raises(ValueError, match="3 divided edges"):
        read(time, traces, 4)
    no_update = dict(traces, update=np.zeros_like(time))
    with pytest.raises(ValueError, match="no update pulse"):
        read(time, no_update, 1)
    stuck = dict(traces, update=np.where(time > 33.5e-9, VDD, traces["update"]))
    with pytest.raises(ValueError, match="does not end"):
        read(time, stuck, 3)
    with pytest.raises(ValueError):
        read(time, dict(traces, sign=traces["sign"][:-1]), 1)


def held_update(time, traces, rise, fall):
    """update high from rise to fall, as when the converter's PFD waits on a refd edge with no divided partner"""
    update = traces["update"].copy()
    update[(time >= rise) & (time < fall)] = VDD
    return dict(traces, update=update)


def test_conversions_mark_a_reading_started_before_its_edges():
    time, traces = converter(CASES)
    first_pulse_end = RELEASE + T_REF + 300 * PS + 6 * PS + 1.4e-9
    stale = read(time, held_update(time, traces, RELEASE + 0.77e-9, first_pulse_end), 3)
    assert [reading["paired"] for reading in stale] == [False, True, True]
    assert [reading["magnitude"] for reading in stale] == [2, 3, 0]
    assert [reading["sign"] for reading in stale] == [1, 0, 1]
    assert all(reading["paired"] for reading in read(time, traces, 3))


@pytest.mark.parametrize("rise, paired", [(-10 * PS, False), (3 * PS, True)])
def test_conversions_pair_from_the_earlier_edge(rise, paired):
    # refd at the edge plus 300 ps, div 6 ps after it: a pulse rising between them belongs to this pair
    time, traces = converter(CASES[:1])
    refd = RELEASE + T_REF + 300 * PS
    pulse_end = refd + 6 * PS + 1.4e-9
    assert read(time, held_update(time, traces, refd + rise, pulse_end), 1)[0]["paired"] is paired


def test_conversions_fail_on_a_pulse_held_past_the_next_edge():
    time, traces = converter(CASES)
    held = held_update(time, traces, RELEASE + 0.77e-9, RELEASE + 2 * T_REF + 1.5e-9)
    with pytest.raises(ValueError, match="no update pulse"):
        read(time, held, 1)


# NULL_IN_LINE

def test_null_in_line_places_a_late_and_an_early_divided_edge():
    late = null_in_line(200 * PS, 455.5 * PS, 328 * PS, 40 * PS)
    assert late["code"] == pytest.approx(336.0)
    assert late["step"] == pytest.approx(0.5 * PS)
    assert late["margin_low"] == pytest.approx(168 * PS)
    assert late["margin_high"] == pytest.approx(87.5 * PS)
    early = null_in_line(200 * PS, 455.5 * PS, 328 * PS, -40 * PS)
    assert early["code"] == pytest.approx(176.0)
    assert early["margin_low"] == pytest.approx(88 * PS)


def test_null_in_line_gives_negative_margins_outside_the_line():
    below = null_in_line(200 * PS, 455.5 * PS, 210 * PS, -30 * PS)
    assert below["margin_low"] == pytest.approx(-20 * PS) and below["code"] < 0
    above = null_in_line(200 * PS, 455.5 * PS, 450 * PS, 25 * PS)
    assert above["margin_high"] == pytest.approx(-19.5 * PS) and above["code"] > 511


@pytest.mark.parametrize("low, high, delay, offset", [
    (200 * PS, 200 * PS, 300 * PS, 0.0),
    (455.5 * PS, 200 * PS, 300 * PS, 0.0),
    (200 * PS, 455.5 * PS, float("nan"), 0.0),
    (200 * PS, 455.5 * PS, 300 * PS, None),
    (200 * PS, 455.5 * PS, "300p", 0.0),
])
def test_null_in_line_rejects_garbled_input(low, high, delay, offset):
    with pytest.raises(ValueError):
        null_in_line(low, high, delay, offset)

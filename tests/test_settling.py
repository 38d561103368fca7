import math

import numpy as np
import pytest

from pemtick import settling
from pemtick.settling import F_NOMINAL, RATIO, T_REF, T_RING

VDD = 1.2
VT = 25.85e-3


# PHASE EDGES

def test_phase_edges_on_a_ramp():
    time = np.linspace(0, 10 * T_RING, 101)
    edges = settling.phase_edges(time, F_NOMINAL * time + 0.25)
    assert np.allclose(edges, (np.arange(1, 11) - 0.25) * T_RING, atol=1e-16)


def test_phase_edges_take_the_first_crossing_of_a_backward_step():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    edges = settling.phase_edges(time, [0.5, 1.5, 0.8, 1.9, 2.5])
    assert np.allclose(edges, [0.5, 3 + 0.1 / 0.6])


def test_phase_edges_refuse_garbled_input():
    with pytest.raises(ValueError):
        settling.phase_edges([0.0, 1.0, 2.0], [0.0, math.nan, 2.0])
    with pytest.raises(ValueError):
        settling.phase_edges([0.0, 1.0, 2.0], [0.0, 1.0])


# INJECTION FIT

def ring_with_pulses(offsets, k, null, frequency=F_NOMINAL):
    """Ring edges around pulses every 10 ns, each pulse meeting the given edge offset."""
    period = 1 / frequency
    edges, centres, corrections = [], [], []
    for number, offset in enumerate(offsets):
        centre = 5e-9 + number * T_REF
        correction = k / (2 * np.pi * frequency) * math.sin(2 * np.pi * frequency * (offset - null))
        before = centre + offset + np.arange(-12, 1) * period
        after = centre + offset - correction + np.arange(1, 13) * period
        edges += list(before) + list(after)
        centres.append(centre)
        corrections.append(correction)
    return np.array(edges), np.array(centres), np.array(corrections)


@pytest.mark.parametrize("k, null", [(1.5, 20e-12), (0.75, 20e-12), (1.5, -60e-12)])
def test_fit_injection_known_answer(k, null):
    offsets = null + np.array([0.0, -40e-12, 60e-12, 5e-12])
    edges, centres, corrections = ring_with_pulses(offsets, k, null)
    found = settling.edge_offsets(edges, centres)
    assert np.allclose(found, offsets, atol=0.01e-12)
    fit = settling.fit_injection(found, settling.measure.corrections(edges, centres), F_NOMINAL)
    assert fit["k"] == pytest.approx(k, rel=1e-3)
    assert fit["null"] == pytest.approx(null, abs=0.05e-12)
    assert fit["residual"] < 0.01e-12


def test_fit_injection_refuses_corrections_of_the_wrong_sign():
    offsets = np.array([0.0, -40e-12, 60e-12])
    corrections = -1.5 * offsets
    with pytest.raises(ValueError, match="wrong|grow"):
        settling.fit_injection(offsets, corrections, F_NOMINAL)


def test_fit_injection_refuses_close_or_garbled_points():
    with pytest.raises(ValueError):
        settling.fit_injection([1e-12, 2e-12, 3e-12], [1e-12, 2e-12, 3e-12], F_NOMINAL)
    with pytest.raises(ValueError):
        settling.fit_injection([0.0, 40e-12], [0.0], F_NOMINAL)
    with pytest.raises(ValueError):
        settling.fit_injection([0.0, 40e-12], [0.0, math.nan], F_NOMINAL)
    with pytest.raises(ValueError):
        settling.fit_injection([0.0, 40e-12], [0.0, 0.0], F_NOMINAL)


def test_edge_offsets_need_edges_before_the_pulse():
    with pytest.raises(ValueError):
        settling.edge_offsets(np.arange(20) * T_RING, [1 * T_RING])


# PULSE SHAPE

def pulse_waves(centre, width=100e-12):
    time = np.arange(0, 2e-9, 0.5e-12)
    on = np.abs(time - centre) < width / 2
    inj_p = np.where(on, 0.37, -0.37)
    return time, inj_p, np.zeros_like(time)


def test_pulse_moment_of_a_square_pulse():
    time, inj_p, inj_n = pulse_waves(1e-9)
    moment = settling.pulse_moment(time, inj_p, inj_n, 1e-9, F_NOMINAL, VT)
    expected = math.sin(np.pi * F_NOMINAL * 100e-12) / (np.pi * F_NOMINAL)
    assert moment.real == pytest.approx(expected, rel=0.01)
    assert abs(moment.imag) < 0.01 * expected


@pytest.mark.parametrize("shift", [20e-12, -30e-12])
def test_pulse_moment_turns_with_a_late_pulse(shift):
    time, inj_p, inj_n = pulse_waves(1e-9 + shift)
    moment = settling.pulse_moment(time, inj_p, inj_n, 1e-9, F_NOMINAL, VT)
    assert np.angle(moment) == pytest.approx(2 * np.pi * F_NOMINAL * shift, abs=0.01)


def test_pulse_moment_refuses_a_pulse_at_the_end():
    time, inj_p, inj_n = pulse_waves(1e-9)
    with pytest.raises(ValueError):
        settling.pulse_moment(time, inj_p, inj_n, 1.9e-9, F_NOMINAL, VT)


# DIVIDER

def square(time, toggles, high=1.0, low=-1.0, edge=10e-12):
    """A waveform that toggles at the given times, starting low, with linear edges."""
    value = np.full_like(time, low)
    level = low
    for moment in toggles:
        target = high if level == low else low
        ramp = np.clip((time - moment) / edge + 0.5, 0, 1)
        value = np.where(time >= moment - edge / 2, level + (target - level) * ramp, value)
        level = target
    return value


def chain_waves(first_stage=50e-12):
    time = np.arange(0, 18e-9, 1e-12)
    ring = np.sin(2 * np.pi * F_NOMINAL * time)
    rises = np.arange(1, 40) * T_RING
    d1 = square(time, rises + first_stage)
    d1_rises = rises[::2] + first_stage
    d2 = square(time, d1_rises + 60e-12)
    ck4 = (square(time, d1_rises[::2] + 60e-12 + 80e-12) + 1) / 2 * VDD
    div = (square(time, [d1_rises[16] + 60e-12 + 80e-12 + 100e-12, d1_rises[16] + 5e-9], edge=30e-12) + 1) / 2 * VDD
    return {"time": time, "v(op2)": ring, "v(on2)": -ring, "v(d1_p)": d1, "v(d1_n)": -d1,
            "v(d2_p)": d2, "v(d2_n)": -d2, "v(ck4)": ck4, "v(div)": div}


@pytest.mark.parametrize("first_stage", [50e-12, 120e-12])
def test_divider_timing_traces_the_chain(first_stage):
    timing = settling.divider_timing(chain_waves(first_stage), VDD, 1e-9)
    assert timing["latency"] == pytest.approx(first_stage + 240e-12, abs=0.5e-12)
    assert timing["rising"]
    assert timing["rise"] == pytest.approx(0.6 * 30e-12, abs=1e-12)
    assert timing["duty"] == pytest.approx(0.5 - 240e-12 / T_REF, abs=0.002)


def test_divider_timing_needs_the_chain():
    waves = chain_waves()
    del waves["v(ck4)"]
    with pytest.raises(ValueError, match="ck4"):
        settling.divider_timing(waves, VDD, 1e-9)


@pytest.mark.parametrize("rise, duty", [(30e-12, 0.5), (60e-12, 0.3)])
def test_sharpness_gives_the_rise(rise, duty):
    factor = settling.sharpness(rise, duty)
    time = np.arange(-1e-9, 1e-9, 0.1e-12)
    div = 0.5 * (1 + np.tanh(factor * (np.cos(2 * np.pi * (time / T_REF - duty / 2)) - np.cos(np.pi * duty))))
    low = settling.measure.crossings(time, div, 0.2, "rising")[0]
    high = settling.measure.crossings(time, div, 0.8, "rising")[0]
    assert high - low == pytest.approx(rise, rel=0.01)


# DECK

def test_strip_ip_drops_the_instance_and_loads():
    text = "vref ref 0 1\nxp a b\n+ c d\n+ e pemtick\ncclk_p clk_p 0 100f\ncclk_n clk_n 0 100f\nxdrv a b c d buf"
    assert settling.strip_ip(text) == ["vref ref 0 1", "xdrv a b c d buf"]
    with pytest.raises(ValueError):
        settling.strip_ip("vref ref 0 1")


@pytest.mark.parametrize("fine", [980, 990])
def test_start_phase_puts_an_edge_on_the_null(fine):
    fit = {"frequency": 3.2007e9, "gain": 212e3, "fine": 986, "pulse_delay": 80e-12, "null": -25e-12}
    theta, number = settling.start_phase(fit, fine)
    at = settling.FIRST_EDGE + 80e-12 - 25e-12
    frequency = 3.2007e9 + 212e3 * (fine - 986)
    assert abs(theta) <= 0.5
    phase = F_NOMINAL * at + (frequency - F_NOMINAL) * (at - settling.RELEASE) + theta
    assert phase == pytest.approx(number, abs=1e-9)


# FIGURES

def settling_waves(corrections, cycles=12, locked=True, fine=983):
    """Phase with a correction at each reference edge, as the settling deck saves it."""
    time = np.arange(0, 2e-9 + (cycles + 0.5) * T_REF, 5e-12)
    edges = 2e-9 + np.arange(cycles + 1) * T_REF
    centres = edges + 80e-12
    theta = np.full_like(time, 0.1)
    for centre, shift in zip(centres, corrections):
        theta = theta + F_NOMINAL * shift * np.clip((time - centre) / 40e-12 + 0.5, 0, 1)
    ref = np.zeros_like(time)
    inj = np.full_like(time, -0.37)
    for edge, centre in zip(edges, centres):
        ref = np.where((time >= edge) & (time < edge + T_REF / 2), VDD, ref)
        inj = np.where(np.abs(time - centre) < 50e-12, 0.37, inj)
    waves = {"time": time, "v(theta)": theta, "v(ref)": ref, "v(inj_p)": 1.3 + inj / 2, "v(inj_n)": 1.3 - inj / 2,
             "v(locked_l)": np.full_like(time, VDD if locked else 0.0)}
    for k in range(settling.FINE_BITS):
        waves[f"v(fine{k})"] = np.full_like(time, VDD * ((fine >> k) & 1))
    for k in range(settling.ALIGN_BITS):
        waves[f"v(align{k})"] = np.full_like(time, VDD * ((199 >> k) & 1))
    return waves


def test_settled_run():
    result = settling.settling_figures(settling_waves([2e-12] * 13), VDD, 12)
    assert result["locked"] == 1
    assert list(result["counts"]) == [RATIO] * 12
    assert np.allclose(result["corrections"], 2e-12, atol=0.05e-12)
    assert result["edge_error"] == pytest.approx(2e-12, abs=0.05e-12)
    assert result["cycles_to_lock"] == 0
    assert result["fine"][-1] == 983 and result["align"][-1] == 199
    assert result["spur_dbc"] < -40


@pytest.mark.parametrize("where", [4, 11])
def test_worst_correction_first_or_last_of_the_window(where):
    shifts = [2e-12] * 13
    shifts[where] = -9e-12
    result = settling.settling_figures(settling_waves(shifts), VDD, 12)
    assert result["edge_error"] == pytest.approx(9e-12, abs=0.05e-12)
    assert result["locked"] == 1


def test_large_correction_late_breaks_lock_and_sets_the_lock_cycle():
    shifts = [2e-12] * 13
    shifts[10] = 20e-12
    result = settling.settling_figures(settling_waves(shifts), VDD, 12)
    assert result["locked"] == 0
    assert result["cycles_to_lock"] is None
    shifts[10], shifts[1] = 2e-12, 30e-12
    result = settling.settling_figures(settling_waves(shifts), VDD, 12)
    assert result["locked"] == 1
    assert result["cycles_to_lock"] == 2


def test_logic_flag_low_is_not_locked():
    result = settling.settling_figures(settling_waves([2e-12] * 13, locked=False), VDD, 12)
    assert result["locked"] == 0


def test_settling_figures_refuse_missing_vectors():
    waves = settling_waves([2e-12] * 13)
    del waves["v(theta)"]
    with pytest.raises(ValueError, match="theta"):
        settling.settling_figures(waves, VDD, 12)
    with pytest.raises(ValueError, match="reference edges"):
        settling.settling_figures(settling_waves([2e-12] * 13), VDD, 20)


class FakeBench:
    def head(self, title):
        return title + "\n"

    def top(self, band, fine, align, ref_edges, stop, hold_points, rst_points):
        self.edges = ref_edges
        return "xp clk_p clk_n sign\n+ fine0 fine1\n+ vdd 0 pemtick\ncclk_p clk_p 0 100f\ncclk_n clk_n 0 100f\n* LOGIC\na_ctrl [d_ref] [d_fine0] ctrl"

    def bias_clamp(self):
        return ".ic v(xbias.na)=0.7"


def test_settling_deck_replaces_the_oscillator_and_dividers():
    fit = {"frequency": 3.2007e9, "gain": 212e3, "fine": 986, "pulse_delay": 315e-12, "null": 42e-12,
           "strength": 2e9, "null_phase": 0.87, "vt": VT, "latency": 400e-12, "index": -1.0, "duty": 0.5, "rise": 63e-12}
    bench = FakeBench()
    deck, edges = settling.settling_deck(bench, 21, 987, 199, fit, 3)
    lines = deck.splitlines()
    assert not any(line.startswith("xp ") or line.startswith("cclk") for line in lines)
    assert sum(line.startswith(("xbias ", "xpulse ", "xalign ", "xp2d ")) for line in lines) == 4
    assert not any(line.startswith(("xring ", "xdiv1 ", "xcount ", "xdac ", "xgate ")) for line in lines)
    assert any(line.startswith("xosc theta inj_p inj_n iref_inj") for line in lines)
    assert any(line.startswith("xdivider div theta") for line in lines)
    assert "a_ctrl [d_ref] [d_fine0] ctrl" in lines
    assert np.allclose(np.diff(edges), [T_REF + settling.PHASE_STEP, T_REF, T_REF])


def test_origin_restores_the_phase():
    waves = settling_waves([2e-12] * 13)
    shifted = dict(waves)
    shifted["v(theta)"] = waves["v(theta)"] - 0.3
    plain = settling.settling_figures(waves, VDD, 12)
    moved = settling.settling_figures(shifted, VDD, 12, origin=0.3)
    assert np.allclose(moved["corrections"], plain["corrections"], atol=1e-15)
    assert moved["spur_dbc"] == pytest.approx(plain["spur_dbc"], abs=0.01)


def test_settling_results_name_every_figure_by_its_run():
    fit = {"frequency": 3.2007e9, "gain": 212e3, "fine": 986, "pulse_delay": 80e-12, "null": -25e-12, "k": 1.0,
           "residual": 0.1e-12, "latency": 400e-12}
    origin = settling.locked_origin(settling.start_phase(fit, 983)[0])
    waves = settling_waves([2e-12] * 13)
    waves["v(theta)"] = waves["v(theta)"] - origin
    # Reference edges half a sample off the grid, so each crossing lands exactly on its edge
    time = waves["time"]
    phase = (time - 2e-9 - 2.5e-12) % T_REF
    waves["v(ref)"] = np.where((time > 2e-9) & (phase < T_REF / 2), VDD, 0.0)
    result = settling.settling_results(waves, VDD, 983 - settling.FINE_OFFSET, fit, 12)
    assert all(name.startswith("settling_") for name in result)
    assert result["settling_locked"] == 1
    assert result["settling_edge_error_ps"] == pytest.approx(2.0, abs=0.05)
    assert result["settling_tie_pp_ps"] < 0.1
    assert result["settling_start_fine"] == 983 and result["settling_end_fine"] == 983


def test_half_periods_between_counts_crossings_whatever_the_period():
    # A ring whose period stretches by 1% a period, so distance times a frequency would misjudge it
    periods = 312.5e-12 * 1.01 ** np.arange(40)
    rising = 1e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    time = np.linspace(0.5e-9, rising[-1], 400001)
    phase = np.interp(time, rising, np.arange(rising.size))
    differential = np.sin(2 * np.pi * phase)
    assert settling.half_periods_between(time, differential, rising[3], rising[23]) == 40
    falling = (rising[30] + rising[31]) / 2
    assert settling.half_periods_between(time, differential, rising[3], falling) == 55
    assert settling.half_periods_between(time, differential, rising[23], rising[3]) == -40


def test_half_periods_between_refuses_a_moment_off_the_crossings():
    time = np.linspace(0, 10e-9, 100001)
    differential = np.sin(2 * np.pi * 3.2e9 * time + 0.3)
    with pytest.raises(ValueError):
        settling.half_periods_between(time, differential, 1.0e-9, 1.08e-9)
    with pytest.raises(ValueError):
        settling.half_periods_between(time, np.ones_like(time), 1e-9, 2e-9)


def test_operating_point_deck_drops_the_logic_and_holds_the_codes():
    deck = "\n".join(["title", "xosc theta inj_p inj_n ring_phase", "a_ctrl [d_ref] [d_fine0] ctrl",
                      "xfine0_drv fine0 fine0_l vbench 0 sg13g2_buf_1", ".ic v(theta)=0.1", ".save v(theta)",
                      ".tran 5e-10 6e-7 0 5e-10", ".end"])
    op = settling.operating_point_deck(deck, 5, 3).splitlines()
    assert not any(line.startswith("a_") or line.startswith(".save") for line in op)
    assert "xfine0_drv fine0 fine0_l vbench 0 sg13g2_buf_1" in op and ".ic v(theta)=0.1" in op
    assert "vfine0_reset fine0_l 0 {vdd*1}" in op and "vfine1_reset fine1_l 0 {vdd*0}" in op
    assert "vfine2_reset fine2_l 0 {vdd*1}" in op and "valign1_reset align1_l 0 {vdd*1}" in op
    assert "vskip_logic_reset skip_logic_l 0 {vdd*0}" in op and "vinj_en_reset inj_en_l 0 {vdd*1}" in op
    assert "write settling_op.raw all" in op
    assert ".ic v(xp2d.up)=0 v(xp2d.dn)=0" in op
    with pytest.raises(settling.SettlingError):
        settling.operating_point_deck("title\nxosc theta ring_phase\n.end", 5, 3)


def test_operating_point_state_takes_the_first_point_and_leaves_the_sources_out():
    waves = {"time": np.array([0.0, 1e-12]), "i(vvcc)": np.array([1e-3, 1e-3]),
             "v(fine0_l)": np.array([1.2, 1.2]), "v(xp.net#branch)": np.array([0.0, 0.0])}
    waves |= {f"v(node{k})": np.array([0.01 * k, 9.0]) for k in range(60)}
    state = settling.operating_point_state(waves)
    assert len(state) == 60 and state["node7"] == pytest.approx(0.07)
    assert "fine0_l" not in state and not any("#" in name for name in state)
    with pytest.raises(settling.SettlingError):
        settling.operating_point_state({"time": np.array([0.0]), "v(a)": np.array([1.0])})

import json
import math

import pytest

from pemtick import model

T_REF = 10e-9


def typical():
    return {
        "corner": "tt",
        "source": "written for the tests",
        "f_ref_hz": 1e8,
        "tuning": {"band": [0, 32, 63], "f_hz": [2.0e9, 3.2e9, 5.0e9], "fine_rel_per_code": 7.8e-5,
                   "temp_rel_per_k": -1e-4},
        "injection": {"error_s": [-100e-12, 100e-12], "correction_s": [-50e-12, 50e-12], "delay_s": 0.0},
        "converter": {"offset_s": 0.0, "stage_s": [3e-12, 6e-12, 9e-12, 12e-12, 15e-12, 18e-12],
                      "latency_s": 4.6e-10},
        "chain_latency_s": 4e-10,
        "align": {"step_s": 5e-13, "codes": 512, "insertion_s": 2.2e-10},
        "wake_s": {"bias": 0.0, "replica": 0.0, "tails": 0.0},
        "ring_swing_v": 0.125,
    }


def parameters(**changes):
    data = typical()
    data.update(changes)
    return model.Parameters.from_dict(data)


# KNOWN ANSWERS

def test_half_strength_injection_halves_the_error_each_pulse():
    corrections = model.phase_step_response(parameters(), 20e-12, 5)
    assert corrections[0] is None
    assert corrections[1:] == pytest.approx([-10e-12, -5e-12, -2.5e-12, -1.25e-12, -0.625e-12], abs=1e-15)


def test_a_skipped_pulse_leaves_the_error_for_the_next():
    corrections = model.phase_step_response(parameters(), 20e-12, 3, skips=(2,))
    assert corrections[2] is None
    assert corrections[1] == pytest.approx(-10e-12, abs=1e-15)
    assert corrections[3] == pytest.approx(-5e-12, abs=1e-15)


def test_a_fast_ring_is_pulled_late_by_its_drift():
    corrections = model.phase_step_response(parameters(), 0.0, 40, fine_offset_codes=4)
    assert corrections[-1] == pytest.approx(-4 * 7.8e-5 * T_REF / (1 + 4 * 7.8e-5), rel=1e-3)


def test_tuning_gives_the_frequencies_it_was_fitted_with():
    tuning = parameters().tuning
    for band, frequency in zip((0, 32, 63), (2.0e9, 3.2e9, 5.0e9)):
        assert tuning.frequency(band, 1024) == pytest.approx(frequency, rel=1e-12)


def test_tuning_interpolates_in_log_frequency_with_fine_and_temperature():
    tuning = parameters().tuning
    assert tuning.frequency(16, 1024) == pytest.approx(math.sqrt(2.0e9 * 3.2e9), rel=1e-12)
    assert tuning.frequency(32, 1124) == pytest.approx(3.2e9 * (1 + 100 * 7.8e-5), rel=1e-12)
    assert tuning.frequency(32, 1024, 10.0) == pytest.approx(3.2e9 * (1 - 1e-3), rel=1e-12)


def test_converter_reads_opposite_signs_either_side_of_its_offset():
    converter = parameters().converter
    assert converter.read(5e-12) == (1, 1)
    assert converter.read(-5e-12) == (0, 1)
    assert converter.read(-20e-12) == (0, 6)
    shifted = parameters(converter=dict(typical()["converter"], offset_s=1e-12)).converter
    assert shifted.read(0.5e-12)[0] == 0
    assert shifted.read(1.5e-12)[0] == 1


def test_a_slow_ring_reads_its_divided_edge_late():
    params = parameters()
    loop = model.Loop(params, 32)
    loop.set_outputs(0.0, band=32, fine=1024 - 40, align=params.align_code(32), mod=3, arm=1, analog_en=1)
    loop.ref_rise(0.0, False)
    readings = [event for event in loop.advance(T_REF) if event[0] == "reading"]
    loop.ref_rise(T_REF, False)
    readings += [event for event in loop.advance(2 * T_REF) if event[0] == "reading"]
    assert readings and readings[-1][2] == 1
    assert readings[-1][4] == pytest.approx(T_REF * 40 * 7.8e-5 / (1 - 40 * 7.8e-5), rel=1e-3)


def test_first_divided_edge_is_ring_edge_n_after_release():
    params = parameters()
    loop = model.Loop(params, 24)
    loop.set_outputs(0.0, band=32, fine=1024, mod=1, analog_en=1)
    loop.release_in_lock(0.0)
    edges = [event[1] for event in loop.advance(30e-9) if event[0] == "div" and event[2] == 1]
    assert edges[:2] == pytest.approx([24 / 3.2e9 + 4e-10, 48 / 3.2e9 + 4e-10], abs=1e-15)


def test_tails_off_without_a_restart_lose_the_divider_state():
    params = parameters()
    moved = 0
    for seed in range(8):
        loop = model.Loop(params, 32, seed)
        loop.set_outputs(0.0, band=32, fine=1024, mod=3, analog_en=1)
        loop.release_in_lock(0.0)
        loop.advance(5e-9)
        loop.set_outputs(5e-9, analog_en=0)
        loop.set_outputs(6e-9, analog_en=1)
        edge = [event[1] for event in loop.advance(30e-9) if event[0] == "div" and event[2] == 1][0]
        moved += abs(edge - (1e-9 + 32 / 3.2e9 + 4e-10)) > 1e-12
    assert moved >= 6


def test_output_pulses_are_half_a_period_and_a_hold_cuts_one_short():
    params = parameters()
    loop = model.Loop(params, 32)
    loop.set_outputs(0.0, band=32, fine=1024, align=params.align_code(32), mod=3, gate_en=1, analog_en=1)
    loop.release_in_lock(0.0)
    loop.advance(5e-9)
    assert model.narrowest_pulse_pct(loop.pulses) == pytest.approx(50.0, abs=1e-6)
    high = next(time for time in (5e-9 + step * 1e-11 for step in range(40)) if (
        loop.advance(time) or True) and loop.output_high)
    loop.set_outputs(high + 20e-12, arm=0)
    assert model.narrowest_pulse_pct(loop.pulses) < 50.0 * 30e-12 / (1 / 3.2e9 / 2)


def test_deterministic_jitter_grows_with_the_fine_dither():
    exact = parameters()
    between = parameters(tuning=dict(typical()["tuning"], f_hz=[2.0e9, 3.2e9 * (1 - 0.5 * 7.8e-5), 5.0e9]))
    still = model.deterministic_jitter(exact, 32, 400)
    dithered = model.deterministic_jitter(between, 32, 400)
    assert still < 0.05e-12
    assert dithered > 4 * still and dithered > 0.05e-12


# WORST PICKS

def test_settle_counts_to_the_later_of_gate_and_last_large_correction():
    corrections = [(10, 8e-12), (12, -6e-12), (14, 1e-12)]
    assert model.settle_cycles(corrections, 10, 20) == 10
    assert model.settle_cycles(corrections, 10, 11) == 3
    assert model.settle_cycles(list(reversed(corrections)), 10, 11) == 3
    assert model.settle_cycles(corrections, 10, None) is None


def test_narrowest_pulse_picks_the_worst_in_either_order():
    pulses = [(0.0, 150e-12, 312.5e-12, True), (1e-9, 100e-12, 312.5e-12, True), (2e-9, 10e-12, 312.5e-12, False)]
    assert model.narrowest_pulse_pct(pulses) == pytest.approx(32.0)
    assert model.narrowest_pulse_pct(list(reversed(pulses))) == pytest.approx(32.0)


# GARBLED PARAMETERS

def test_missing_key_fails():
    for path in (("f_ref_hz",), ("tuning", "fine_rel_per_code"), ("converter", "stage_s"), ("wake_s", "tails")):
        data = typical()
        table = data
        for key in path[:-1]:
            table = table[key]
        del table[path[-1]]
        with pytest.raises(model.ParameterError):
            model.Parameters.from_dict(data)


def test_wrong_types_fail():
    for key, value in (("f_ref_hz", "1e8"), ("ring_swing_v", True), ("tuning", [1, 2]), ("corner", 3)):
        data = typical()
        data[key] = value
        with pytest.raises(model.ParameterError):
            model.Parameters.from_dict(data)


def test_swapped_or_disordered_curves_fail():
    data = typical()
    data["injection"]["correction_s"] = [50e-12, -50e-12]
    with pytest.raises(model.ParameterError):
        model.Parameters.from_dict(data)
    data = typical()
    data["converter"]["stage_s"] = [3e-12, 9e-12, 6e-12, 12e-12, 15e-12, 18e-12]
    with pytest.raises(model.ParameterError):
        model.Parameters.from_dict(data)
    data = typical()
    data["converter"]["stage_s"] = data["converter"]["stage_s"][:5]
    with pytest.raises(model.ParameterError):
        model.Parameters.from_dict(data)


def test_unreadable_files_fail(tmp_path):
    with pytest.raises(model.ParameterError):
        model.Parameters.from_json(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps(typical())[:-20])
    with pytest.raises(model.ParameterError):
        model.Parameters.from_json(garbled)
    good = tmp_path / "good.json"
    good.write_text(json.dumps(typical()))
    assert model.Parameters.from_json(good).tuning.band == (0, 32, 63)


# LOGIC BENCH PRINTOUT

def logic_bench():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parents[1] / "scripts" / "logic_bench.py"
    spec = importlib.util.spec_from_file_location("logic_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_logic_bench_counts_missing_and_failed_cases():
    bench = logic_bench()
    results = {"case:first": "pass", "case:second": "FAIL gate open", "case:third": 3}
    lines, failures = bench.case_lines(["first", "second", "third", "fourth"], results)
    assert lines == ["case first: pass", "case second: FAIL gate open", "case third: FAIL unreadable result 3",
                     "case fourth: FAIL left no result"]
    assert failures == 3


def test_logic_bench_finds_the_decorated_cases(tmp_path):
    source = tmp_path / "cases.py"
    source.write_text("@case\nasync def b_case(dut, params):\n    pass\n\nasync def helper(bench):\n    pass\n\n"
                      "@case\nasync def a_case(dut, params):\n    pass\n")
    assert logic_bench().case_names(source) == ["b_case", "a_case"]


def test_logic_bench_reads_one_unknown_count():
    bench = logic_bench()
    assert bench.unknown_outputs("reset test\nunknown_outputs = 0\n") == 0
    assert bench.unknown_outputs("unknown_outputs = 12\n") == 12
    for log in ("", "unknown_outputs = x\n", "unknown_outputs = 1\nunknown_outputs = 2\n"):
        with pytest.raises(ValueError):
            bench.unknown_outputs(log)


def test_parameters_survive_a_round_trip():
    params = parameters(divider_fmax_hz=1.2e9)
    assert model.Parameters.from_dict(json.loads(json.dumps(model.to_dict(params)))) == params


def test_one_measured_band_serves_that_band_alone():
    params = parameters(tuning={"band": [21], "f_hz": [3.19e9], "fine_rel_per_code": 7.8e-5, "temp_rel_per_k": 0.0})
    assert params.best_codes(32) == (21, 1024 + round((3.2 / 3.19 - 1) / 7.8e-5))
    with pytest.raises(ValueError):
        params.tuning.frequency(22, 1024)


def test_the_gate_changes_only_while_the_clock_is_low():
    params = parameters()
    loop = model.Loop(params, 32)
    loop.set_outputs(0.0, band=32, fine=1024, align=params.align_code(32), mod=3, gate_en=1, analog_en=1)
    loop.release_in_lock(0.0)
    loop.advance(3e-9)
    while not loop.output_high:
        loop.advance(loop.time + 10e-12)
    loop.set_outputs(loop.time + 20e-12, gate_en=0)
    passed = len(loop.pulses)
    loop.advance(6e-9)
    assert model.narrowest_pulse_pct(loop.pulses) == pytest.approx(50.0, abs=1e-6)
    assert 1 <= len(loop.pulses) - passed <= 3
    loop.set_outputs(6e-9, gate_en=1)
    loop.advance(9e-9)
    assert model.narrowest_pulse_pct(loop.pulses, since=6e-9) == pytest.approx(50.0, abs=1e-6)


def test_coarse_offsets_give_the_counted_edge_lead():
    data = typical()
    lead = 0.8
    data["align"]["coarse_s"] = {str(ratio): -lead * (1 / (ratio * 1e8) - 1 / 3.2e9) for ratio in (20, 24, 28, 32)}
    params = model.Parameters.from_dict(data)
    assert params.counted_lead == pytest.approx(lead, rel=1e-9)
    codes = [params.align_code(ratio) for ratio in (20, 24, 28, 32)]
    assert max(codes) - min(codes) <= 1
    assert parameters().counted_lead == 0.0

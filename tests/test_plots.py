import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


tuning = load("plot_tuning")
lock = load("plot_lock")


# RING LOG

MIDDLE = 1.2e9 * 1.035 ** np.arange(64)     # bands 11 to 33 are swept at fine 0 and 2047
FIRST, LAST = 11, 33


def timing_run(frequency, opener="trel"):
    start = 3.512188e-09
    return [f"{opener}                =  9.529723e-10",
            f"ta                  =  {start:.6e}",
            f"tb                  =  {start + 2 / frequency:.6e}",
            "hib                 =  1.382960e+00 at=  3.795006e-09"]


def ring_log(middle=MIDDLE, low=0.95, high=1.06, failed=0):
    lines = ["Initial Transient Solution", "vcc                                      1.5"]
    for frequency in middle:
        lines += timing_run(frequency)
    for band in range(FIRST, LAST + 1):
        lines += timing_run(low * middle[band]) + timing_run(high * middle[band])
    lines += timing_run(low * middle[0]) + timing_run(high * middle[63])
    lines += timing_run(3.2e9, "thold")
    lines += ["band_3g2 = 22", "fine_3g2 = 1100", "f_3g2_ghz = 3.20004"]
    lines += [f"f_b{band:02d}_ghz = {frequency / 1e9:.6g}" for band, frequency in enumerate(middle)]
    lines += [f"f_min_ghz = {low * middle[0] / 1e9:.6g}", f"f_max_ghz = {high * middle[63] / 1e9:.6g}",
              "overlap_pct = 40.1", "overlap_pairs = 22", f"failed_runs = {failed}"]
    return "\n".join(lines) + "\n"


def test_ring_log_gives_the_three_curves():
    result = tuning.parse_ring_log(ring_log())
    assert (result["first"], result["last"]) == (FIRST, LAST)
    assert result["middle"] == pytest.approx(MIDDLE, rel=1e-5)
    assert sorted(result["low"]) == [0, *range(FIRST, LAST + 1)]
    assert sorted(result["high"]) == [*range(FIRST, LAST + 1), 63]
    assert result["low"][FIRST] == pytest.approx(0.95 * MIDDLE[FIRST], rel=1e-5)
    assert result["high"][LAST] == pytest.approx(1.06 * MIDDLE[LAST], rel=1e-5)
    assert result["low"][0] == pytest.approx(0.95 * 1.2e9, rel=1e-5)
    assert result["high"][63] == pytest.approx(1.06 * MIDDLE[63], rel=1e-5)
    assert result["point"] == (22, 1100, pytest.approx(3.20004e9))


def test_ring_log_keeps_fine_0_and_2047_apart():
    result = tuning.parse_ring_log(ring_log(low=1.06, high=0.95))
    assert result["low"][20] == pytest.approx(1.06 * MIDDLE[20], rel=1e-5)
    assert result["high"][20] == pytest.approx(0.95 * MIDDLE[20], rel=1e-5)


def test_ring_log_without_the_3g2_point():
    text = ring_log()
    start = text.index("thold")
    text = text[:start] + text[text.index("f_b00_ghz"):]
    assert tuning.parse_ring_log(text)["point"] is None


def test_window_follows_the_bench():
    assert tuning.window(MIDDLE) == (FIRST, LAST)
    assert tuning.window(np.full(64, 1e9)) == (62, 1)
    assert tuning.window(np.full(64, 2.5e9)) == (0, 63)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("failed_runs = 0\n", ""),
    lambda text: text.replace("failed_runs = 0", "failed_runs = 1"),
    lambda text: text.replace("f_b05_ghz", "f_b5_ghz"),
    lambda text: text.replace(f"f_b07_ghz = {MIDDLE[7] / 1e9:.6g}", "f_b07_ghz = 2.0"),
    lambda text: text.replace("f_min_ghz", "f_low_ghz"),
    lambda text: text.replace("ta                  =  3.512188e-09", "ta                  =  3.5121x8e-09", 1),
    lambda text: text.replace("ta                  =  3.512188e-09\n", "", 1),
    lambda text: text.replace("Initial Transient Solution", "\n".join(timing_run(2e9))),
    lambda text: text.replace("band_3g2 = 22\n", ""),
])
def test_ring_log_garbled_fails(change):
    with pytest.raises(tuning.TuningError):
        tuning.parse_ring_log(change(ring_log()))


def test_ring_folder_without_log_fails(tmp_path):
    with pytest.raises(tuning.TuningError):
        tuning.find_log(tmp_path)
    bench = tmp_path / "spec" / "ring" / "ss"
    bench.mkdir(parents=True)
    (bench / "run.log").write_text("")
    assert tuning.find_log(tmp_path) == ("ss", bench / "run.log")
    with pytest.raises(tuning.TuningError):
        tuning.parse_ring_log("")


# LOOP BENCH LOG

LOG = (CASES / "lock_command.log").read_text()


def test_lock_log_gives_codes_at_every_edge():
    run = lock.parse_lock_log(LOG)
    assert run["cycles"] == 12
    assert list(run["fine"]) == [1154] * 3 + [1153] * 2 + [1152] * 3 + [1151] * 5
    assert list(run["align"]) == [282, 282, 360] + [367] * 10
    assert run["best_fine"] == 1150
    assert run["step_correction"] == pytest.approx(39.512e-12)


@pytest.mark.parametrize("old, new", [
    ("cpu_minutes = 98.70\n", ""),
    ("settling align path: 0:282 2:360 3:367\n", ""),
    ("0:1154 3:1153", "0:1154 3:11x3"),
    ("0:1154 3:1153", "1:1154 3:1153"),
    ("3:1153 5:1152", "5:1153 3:1152"),
    ("3:1153 5:1152", "3:1153 5:1153"),
    ("8:1151", "13:1151"),
    ("settling_end_fine = 1151", "settling_end_fine = 1150"),
    ("settling_start_fine = 1154", "settling_start_fine = 1155"),
    ("settling_end_align = 367", "settling_end_align = 360"),
    ("settling_step_correction_ps = 39.512", "settling_step_correction_ps = nan"),
    ("settling_cycles = 12", "settling_cycles = 12\nsettling_cycles = 12"),
])
def test_lock_log_garbled_fails(old, new):
    assert old in LOG
    with pytest.raises(lock.LockError):
        lock.parse_lock_log(LOG.replace(old, new))


# SETTLING WAVEFORMS

T_REF = 10e-9
FIRST_EDGE = 7e-9


def settling_waves(steps, skipped=(), vdd=1.2, cycles=12):
    """ref, injection pulses 1 ns after each reference edge, and theta stepping by steps[k] cycles
    across pulse k over 40 ps."""
    time = np.arange(0, FIRST_EDGE + (cycles + 0.5) * T_REF, 5e-12)
    edges = FIRST_EDGE + T_REF * np.arange(cycles + 1)
    ref = np.where(((time - FIRST_EDGE) % T_REF < T_REF / 2) & (time >= FIRST_EDGE), vdd, 0.0)
    pulse = np.full(time.size, -0.3)
    theta = np.zeros(time.size)
    for cycle, step in enumerate(steps):
        if cycle in skipped:
            continue
        centre = edges[cycle] + 1e-9
        pulse[np.abs(time - centre) < 30e-12] = 0.3
        theta += step * np.clip((time - centre + 20e-12) / 40e-12, 0, 1)
    return {"time": time, "v(theta)": theta, "v(ref)": ref, "v(inj_p)": pulse, "v(inj_n)": np.zeros(time.size)}


def test_settling_corrections_follow_theta():
    steps = [0.0, 0.125, -0.0625, 0.02, 0.0, -0.01, 0.0, 0.0, 0.0, 0.003, 0.0, 0.0]
    cycle_of, corrections = lock.settling_corrections(settling_waves(steps, skipped=(7,)), 1.2, 12, 0.37)
    assert list(cycle_of) == [0, 1, 2, 3, 4, 5, 6, 8, 9, 10, 11]
    expected = [step / 3.2e9 for cycle, step in enumerate(steps) if cycle != 7]
    assert corrections == pytest.approx(expected, abs=0.01e-12)
    assert corrections[1] == pytest.approx(39.0625e-12, abs=0.01e-12)


def test_settling_corrections_missing_input_fails():
    waves = settling_waves([0.0] * 12)
    with pytest.raises(lock.LockError):
        lock.settling_corrections(waves, 1.2, 13, 0.0)
    del waves["v(theta)"]
    with pytest.raises(lock.LockError):
        lock.settling_corrections(waves, 1.2, 12, 0.0)


DECK = ("pemtick settling run, behavioural oscillator and dividers\n"
        "xosc theta inj_p inj_n iref_inj fine0 vcc vdd vss ring_phase f_nominal=3200000000 code=1150"
        " release=1.5e-09 origin=-0.412500000\n"
        "xdivider div theta vdd vss divider_phase ratio=32 origin=-0.412500000\n")


def test_origin_from_the_settling_deck(tmp_path):
    deck = tmp_path / "settling.sp"
    with pytest.raises(lock.LockError):
        lock.read_origin(deck)
    deck.write_text(DECK)
    assert lock.read_origin(deck) == -0.4125
    deck.write_text(DECK.replace("origin=-0.412500000\nxdivider", "origin=-0.41x\nxdivider"))
    with pytest.raises(lock.LockError):
        lock.read_origin(deck)


def test_lock_folder_missing_or_garbled_fails(tmp_path):
    with pytest.raises(lock.LockError):
        lock.load_run(tmp_path)
    bench = tmp_path / "spec" / "loop" / "tt"
    bench.mkdir(parents=True)
    shutil.copy(CASES / "lock_command.log", bench / "command.log")
    with pytest.raises(lock.LockError, match="vdd"):
        lock.load_run(tmp_path)
    (bench / "header.spice").write_text("* tt\n.param vdd=1.2\n.param vcc=1.5\n")
    with pytest.raises(lock.LockError, match="origin"):
        lock.load_run(tmp_path)
    (bench / "settling.sp").write_text(DECK)
    with pytest.raises(ValueError, match="no raw file"):
        lock.load_run(tmp_path)
    (bench / "settling.raw").write_bytes(b"Title: garbled\nNo. Variables: 2\n")
    with pytest.raises(ValueError, match="not a binary raw file"):
        lock.load_run(tmp_path)

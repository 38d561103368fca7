import numpy as np
import pytest

from pemtick.raw import read_operating_point, read_raw


def write_raw(path, names, table, points=None, flags="real"):
    lines = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(table) if points is None else points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + np.asarray(table, dtype="<f8").tobytes())


def test_values_and_order(tmp_path):
    table = [[0.0, 1.5, -0.25], [1e-12, 1.25, 0.5], [3e-12, 0.75, 2.0]]
    write_raw(tmp_path / "a.raw", ["time", "v(op2)", "v(on2)"], table)
    waves = read_raw(tmp_path / "a.raw")
    assert list(waves) == ["time", "v(op2)", "v(on2)"]
    assert np.allclose(waves["v(op2)"], [1.5, 1.25, 0.75])
    assert np.allclose(waves["v(on2)"], [-0.25, 0.5, 2.0])
    assert np.allclose(waves["time"], [0, 1e-12, 3e-12])


def test_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_raw(tmp_path / "none.raw")


def test_ascii_file_refused(tmp_path):
    (tmp_path / "a.raw").write_text("Title: test\nValues:\n0 0\n")
    with pytest.raises(ValueError):
        read_raw(tmp_path / "a.raw")


def test_short_body(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "v(a)"], [[0.0, 1.0], [1e-12, 2.0]], points=3)
    with pytest.raises(ValueError):
        read_raw(tmp_path / "a.raw")


def test_complex_refused(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "v(a)"], [[0.0, 1.0]], flags="complex")
    with pytest.raises(ValueError):
        read_raw(tmp_path / "a.raw")


def test_time_must_rise(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "v(a)"], [[2e-12, 1.0], [1e-12, 2.0]])
    with pytest.raises(ValueError):
        read_raw(tmp_path / "a.raw")


def test_first_vector_must_be_time(tmp_path):
    write_raw(tmp_path / "a.raw", ["v(a)", "time"], [[0.0, 1.0], [1.0, 2.0]])
    with pytest.raises(ValueError):
        read_raw(tmp_path / "a.raw")


def test_operating_point(tmp_path):
    write_raw(tmp_path / "op.raw", ["v(vcc)", "v(op2)", "i(vvcc)"], [[1.5, 1.25, -0.004]])
    point = read_operating_point(tmp_path / "op.raw")
    assert point == pytest.approx({"v(vcc)": 1.5, "v(op2)": 1.25, "i(vvcc)": -0.004})


def test_operating_point_with_two_points_fails(tmp_path):
    write_raw(tmp_path / "op.raw", ["v(vcc)", "v(op2)"], [[1.5, 1.25], [1.5, 1.3]])
    with pytest.raises(ValueError):
        read_operating_point(tmp_path / "op.raw")

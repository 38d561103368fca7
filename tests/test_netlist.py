import pytest

from pemtick.netlist import top_cell


def test_ports_and_body_of_the_ip():
    ports, body = top_cell()
    assert ports[:2] == ["clk_p", "clk_n"] and ports[-3:] == ["vcc", "vdd", "vss"]
    assert len(ports) == 54 and "inj_en" in ports
    assert any(line.startswith("xring ") for line in body)
    assert not any(line.startswith(("+", "*")) for line in body)


def test_continuation_lines_are_joined(tmp_path):
    path = tmp_path / "cell.sp"
    path.write_text(".subckt pemtick a\n+ b c\nx1 a b ; note\n+ c cell\n* label\n.ends pemtick\n")
    assert top_cell(path) == (["a", "b", "c"], ["x1 a b c cell"])


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        top_cell(tmp_path / "absent.sp")
    path = tmp_path / "cell.sp"
    path.write_text(".subckt other a\n.ends other\n")
    with pytest.raises(ValueError):
        top_cell(path)


def test_bits_are_least_significant_first():
    from pemtick.netlist import bits
    assert bits("fine", 6, 4) == {"fine0": 0, "fine1": 1, "fine2": 1, "fine3": 0}
    assert bits("band", 1, 2) == {"band0": 1, "band1": 0}

import copy
from pathlib import Path

import pytest

from pemtick import logic_power

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def library():
    return logic_power.Library((CASES / "logic_power_tiny.lib").read_text())


def tiny_netlist():
    # ref_clk is bit 2, div_clk bit 3. inverter -> dff1, dff2 on ref_clk directly,
    # dff3 on div_clk, one NAND on data nets.
    cell = lambda kind, **pins: {"type": kind, "connections": {name: [bit] for name, bit in pins.items()}}
    return {"modules": {"top": {
        "attributes": {"top": "00000000000000000000000000000001"},
        "ports": {"ref_clk": {"direction": "input", "bits": [2]},
                  "div_clk": {"direction": "input", "bits": [3]}},
        "cells": {
            "inv1": cell("INV", A=2, Y=4),
            "dff1": cell("DFF", CLK=4, D=5, Q=6),
            "dff2": cell("DFF", CLK=2, D=6, Q=5),
            "dff3": cell("DFF", CLK=3, D=6, Q=8),
            "nand1": cell("NAND", A=5, B=6, Y=7),
        },
    }}}


def test_known_answer(library):
    # The clock tables are read at 0.1 ns, halfway along the 0.05 to 0.15 ns index.
    parts = logic_power.estimate(tiny_netlist(), library, clock="ref_clk", frequency_hz=1e8, slew_ns=0.1)
    assert parts["leakage_ua"] == pytest.approx(0.035, rel=1e-9)           # 2 + 3 * 10 + 3 nW at 1 V
    assert parts["clock_internal_ua"] == pytest.approx(2.2, rel=1e-9)      # (4 + 9 + 9) fJ at 100 MHz
    assert parts["clock_pin_ua"] == pytest.approx(1.2, rel=1e-9)           # (2 + 5 + 5) fF, 1 V, 100 MHz
    assert parts["total_ua"] == pytest.approx(3.435, rel=1e-9)
    assert parts["clocked_flops"] == 2
    assert parts["clocked_pins"] == 3


def test_other_clock_counts_only_its_own_cells(library):
    parts = logic_power.estimate(tiny_netlist(), library, clock="div_clk", frequency_hz=1e8, slew_ns=0.1)
    assert parts["clock_internal_ua"] == pytest.approx(0.9, rel=1e-9)
    assert parts["clock_pin_ua"] == pytest.approx(0.5, rel=1e-9)
    assert parts["clocked_flops"] == 1


def test_slew_reads_the_table(library):
    fast = logic_power.estimate(tiny_netlist(), library, slew_ns=0.05)
    slow = logic_power.estimate(tiny_netlist(), library, slew_ns=0.15)
    assert fast["clock_internal_ua"] == pytest.approx(1.6, rel=1e-9)       # (4 + 6 + 6) fJ
    assert slow["clock_internal_ua"] == pytest.approx(2.8, rel=1e-9)       # (4 + 12 + 12) fJ


def test_garbled_liberty_fails():
    text = (CASES / "logic_power_tiny.lib").read_text()
    with pytest.raises(ValueError):
        logic_power.Library(text[: len(text) // 2])
    with pytest.raises(ValueError):
        logic_power.Library(text.replace('leakage_power_unit : "1nW";', ""))
    with pytest.raises(ValueError):
        logic_power.Library(text.replace('values ("0.002, 0.004");', 'values ("0.002");'))
    with pytest.raises(ValueError):
        logic_power.Library("")


def test_cell_missing_from_liberty_fails(library):
    netlist = copy.deepcopy(tiny_netlist())
    netlist["modules"]["top"]["cells"]["inv1"]["type"] = "INV_X9"
    with pytest.raises(ValueError):
        logic_power.estimate(netlist, library)


def test_missing_inputs_fail(monkeypatch, tmp_path):
    with pytest.raises(ValueError):
        logic_power.liberty_path("nokit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        logic_power.liberty_path("tt")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        logic_power.synthesise(CASES / "logic_power_tiny.lib", tmp_path)


def test_standby_clock_reaches_only_the_awake_flip_flops(tmp_path):
    # Control word (4 bits), wake-up flag and two reset flip-flops.
    parts = logic_power.standby_current_ua("tt", tmp_path)
    assert parts["clocked_flops"] == 7
    assert 0.0 < parts["leakage_ua"] < parts["total_ua"]
    assert parts["liberty"] == "sg13g2_stdcell_typ_1p20V_25C.lib"

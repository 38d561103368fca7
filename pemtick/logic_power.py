import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"

SOURCES = [
    "pemtick_pkg.sv",
    "pemtick_muldiv.sv",
    "pemtick_lock_detect.sv",
    "pemtick_tracking.sv",
    "pemtick_lost_reference.sv",
    "pemtick_band_search.sv",
    "pemtick_code_store.sv",
    "pemtick_registers.sv",
    "pemtick_wake.sv",
    "pemtick_sequencer.sv",
    "pemtick_ctrl.sv",
]

LIBERTY_CORNERS = {
    "tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

TOP = "pemtick_ctrl"
STANDBY_CLOCK = "ref_clk"
FREQUENCY_HZ = 100.0e6
CLOCK_SLEW_NS = 0.1        # transition at which the power tables are read


# LIBERTY

class Group:
    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attributes = {}
        self.groups = []

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ")
    for match in _TOKEN.finditer(text):
        yield match.group(0)


def parse_liberty(text):
    """Parse Liberty text into a tree of groups. Raises ValueError on bad syntax."""
    tokens = list(_tokens(text))
    position = 0

    def expect(token):
        nonlocal position
        if position >= len(tokens) or tokens[position] != token:
            found = tokens[position] if position < len(tokens) else "end of file"
            raise ValueError(f"liberty: expected '{token}', found '{found}'")
        position += 1

    def arguments():
        nonlocal position
        expect("(")
        values = []
        while position < len(tokens) and tokens[position] != ")":
            if tokens[position] != ",":
                values.append(tokens[position].strip('"'))
            position += 1
        expect(")")
        return values

    def body(group):
        nonlocal position
        while True:
            if position >= len(tokens):
                raise ValueError(f"liberty: group {group.kind} is not closed")
            token = tokens[position]
            if token == "}":
                position += 1
                return
            name = token
            position += 1
            if position >= len(tokens):
                raise ValueError(f"liberty: statement {name} is cut off")
            if tokens[position] == ":":
                position += 1
                if position >= len(tokens):
                    raise ValueError(f"liberty: attribute {name} has no value")
                value = tokens[position].strip('"')
                position += 1
                if position < len(tokens) and tokens[position] == ";":
                    position += 1
                group.attributes[name] = value
            elif tokens[position] == "(":
                values = arguments()
                if position < len(tokens) and tokens[position] == "{":
                    position += 1
                    child = Group(name, values)
                    body(child)
                    group.groups.append(child)
                else:
                    if position < len(tokens) and tokens[position] == ";":
                        position += 1
                    group.attributes[name] = values
            else:
                raise ValueError(f"liberty: cannot parse statement {name} before '{tokens[position]}'")

    if not tokens or tokens[0] != "library":
        raise ValueError("liberty: no library group")
    position = 1
    library = Group("library", arguments())
    expect("{")
    body(library)
    return library


def _unit_scale(text, base):
    """Scale of a Liberty unit string such as '1pW' or '1nW' against its base."""
    match = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([munpfk]?)" + base + r"\s*", text or "")
    if not match:
        raise ValueError(f"liberty: cannot read unit '{text}'")
    number = float(match.group(1) or 1.0)
    prefix = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return number * prefix[match.group(2)]


def _table_value(table, slew_ns, load_pf):
    values = [float(value) for row in table.attributes.get("values", []) for value in row.split(",")]
    if not values:
        raise ValueError("liberty: power table without values")
    index_1 = [float(value) for value in table.attributes["index_1"][0].split(",")] if "index_1" in table.attributes else [0.0]
    index_2 = [float(value) for value in table.attributes["index_2"][0].split(",")] if "index_2" in table.attributes else [0.0]
    if len(values) != len(index_1) * len(index_2):
        raise ValueError("liberty: power table size does not match its indices")

    def locate(axis, point):
        if len(axis) == 1:
            return 0, 0, 0.0
        point = min(max(point, axis[0]), axis[-1])
        for i in range(len(axis) - 1):
            if point <= axis[i + 1]:
                return i, i + 1, (point - axis[i]) / (axis[i + 1] - axis[i])
        return len(axis) - 2, len(axis) - 1, 1.0

    i0, i1, fraction_1 = locate(index_1, slew_ns)
    j0, j1, fraction_2 = locate(index_2, load_pf)
    width = len(index_2)

    def at(i, j):
        return values[i * width + j]

    low = at(i0, j0) * (1 - fraction_2) + at(i0, j1) * fraction_2
    high = at(i1, j0) * (1 - fraction_2) + at(i1, j1) * fraction_2
    return low * (1 - fraction_1) + high * fraction_1


class Library:
    """The figures of a Liberty library that the estimate needs, in SI units."""

    def __init__(self, text):
        tree = parse_liberty(text)
        self.name = tree.args[0] if tree.args else ""
        attributes = tree.attributes
        try:
            self.voltage = float(attributes["nom_voltage"])
            leakage_unit = _unit_scale(attributes["leakage_power_unit"], "W")
            capacitance = attributes["capacitive_load_unit"]
        except KeyError as missing:
            raise ValueError(f"liberty: library attribute {missing} missing") from None
        scales = {"ff": 1e-15, "pf": 1e-12}
        if len(capacitance) != 2 or capacitance[1].strip().lower() not in scales:
            raise ValueError(f"liberty: cannot read capacitive_load_unit {capacitance}")
        self.capacitance_unit = float(capacitance[0]) * scales[capacitance[1].strip().lower()]
        # internal power tables are energies in capacitance unit times volt squared
        self.energy_unit = self.capacitance_unit
        self.cells = {}
        for cell in tree.children("cell"):
            self.cells[cell.args[0]] = self._cell(cell, leakage_unit)
        if not self.cells:
            raise ValueError("liberty: no cells")

    def _cell(self, cell, leakage_unit):
        if "cell_leakage_power" in cell.attributes:
            leakage = float(cell.attributes["cell_leakage_power"])
        else:
            states = [float(group.attributes["value"]) for group in cell.children("leakage_power")]
            if not states:
                raise ValueError(f"liberty: cell {cell.args[0]} has no leakage")
            leakage = sum(states) / len(states)
        pins = {}
        sequential = bool(cell.children("ff") or cell.children("latch"))
        for pin in cell.children("pin"):
            name = pin.args[0]
            for group in pin.children("internal_power"):
                for table in group.children("rise_power") + group.children("fall_power"):
                    _table_value(table, 0.0, 0.0)
            pins[name] = {
                "direction": pin.attributes.get("direction", ""),
                "capacitance": float(pin.attributes.get("capacitance", 0.0)) * self.capacitance_unit,
                "clock": pin.attributes.get("clock", "false") == "true",
                "function": pin.attributes.get("function", ""),
                "power": pin.children("internal_power"),
            }
        return {"leakage_w": leakage * leakage_unit, "pins": pins, "sequential": sequential}

    def pin_energy(self, cell_name, pin_name, slew_ns, load_pf):
        """Internal energy (J) of one rise and one fall at an input pin.

        A clock pin carries its own passive tables, averaged over their states.
        A combinational input is read from the output's tables related to it.
        """
        cell = self.cells[cell_name]
        pin = cell["pins"][pin_name]
        groups = pin["power"] if pin["direction"] == "input" and pin["power"] else []
        if not groups:
            for other in cell["pins"].values():
                if other["direction"] == "output":
                    groups += [group for group in other["power"]
                               if group.attributes.get("related_pin") == pin_name]
        if not groups:
            raise ValueError(f"liberty: no internal power for {cell_name}/{pin_name}")
        total = 0.0
        for group in groups:
            for kind in ("rise_power", "fall_power"):
                tables = group.children(kind)
                if tables:
                    total += _table_value(tables[0], slew_ns, load_pf)
        return total / len(groups) * self.energy_unit


def liberty_path(corner):
    if corner not in LIBERTY_CORNERS:
        raise ValueError(f"no Liberty corner for '{corner}', expected one of {sorted(LIBERTY_CORNERS)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FileNotFoundError("PDK_ROOT is not set, so the standard-cell Liberty cannot be found")
    path = Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / LIBERTY_CORNERS[corner]
    if not path.is_file():
        raise FileNotFoundError(f"Liberty missing: {path}")
    return path


# NETLIST

def synthesise(liberty, workdir):
    """Map pemtick_ctrl to the standard cells with Yosys. Returns the JSON netlist path."""
    yosys = shutil.which("yosys")
    if not yosys:
        raise FileNotFoundError("yosys not found on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    netlist = workdir / "pemtick_ctrl_cells.json"
    sources = " ".join(str(RTL / name) for name in SOURCES)
    script = "; ".join([
        f"read_slang {sources}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {liberty}",
        # one clock inverter for all falling-edge flip-flops, as a clock tree would share it
        "opt_merge",
        f"abc -liberty {liberty}",
        "opt_clean -purge",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "opt_clean",
        f"write_json {netlist}",
    ])
    result = subprocess.run([yosys, "-q", "-l", str(workdir / "yosys.log"), "-p", script],
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not netlist.is_file():
        raise RuntimeError(f"yosys failed ({result.returncode}): {result.stderr.strip()[-2000:]}")
    return netlist


def estimate(netlist, library, clock=STANDBY_CLOCK, frequency_hz=FREQUENCY_HZ, slew_ns=CLOCK_SLEW_NS):
    """Standby current parts (uA) of a mapped netlist, given as a Yosys JSON dict."""
    modules = netlist.get("modules", {})
    tops = [name for name, module in modules.items() if module.get("attributes", {}).get("top")]
    if len(modules) == 1:
        tops = list(modules)
    if len(tops) != 1:
        raise ValueError("netlist: expected exactly one top module")
    module = modules[tops[0]]
    if clock not in module.get("ports", {}):
        raise ValueError(f"netlist: no port {clock}")
    cells = module.get("cells", {})
    if not cells:
        raise ValueError("netlist: no cells")

    # pins on each net
    sinks = {}
    for name, cell in cells.items():
        if cell["type"] not in library.cells:
            raise ValueError(f"netlist: cell type {cell['type']} is not in the Liberty")
        pins = library.cells[cell["type"]]["pins"]
        for pin, bits in cell["connections"].items():
            if pin not in pins:
                raise ValueError(f"netlist: {cell['type']} has no pin {pin}")
            if pins[pin]["direction"] == "input":
                for bit in bits:
                    sinks.setdefault(bit, []).append((name, pin))

    def load(bits):
        return sum(library.cells[cells[name]["type"]]["pins"][pin]["capacitance"]
                   for bit in bits for name, pin in sinks.get(bit, []))

    # clock tree through inverters and buffers from the standby clock
    clocked = []
    pending = list(module["ports"][clock]["bits"])
    seen = set()
    while pending:
        bit = pending.pop()
        if bit in seen:
            continue
        seen.add(bit)
        for name, pin in sinks.get(bit, []):
            cell = cells[name]
            info = library.cells[cell["type"]]
            outputs = [other for other, data in info["pins"].items() if data["direction"] == "output"]
            inputs = [other for other, data in info["pins"].items() if data["direction"] == "input"]
            function = re.sub(r"[()\s]", "", info["pins"][outputs[0]]["function"]) if outputs else ""
            passes = (not info["sequential"] and len(inputs) == 1 and len(outputs) == 1
                      and function in (inputs[0], "!" + inputs[0], inputs[0] + "'"))
            output_bits = cell["connections"][outputs[0]] if outputs else []
            clocked.append((name, pin, output_bits if not info["sequential"] else []))
            if passes:
                pending.extend(output_bits)

    voltage = library.voltage
    leakage_w = sum(library.cells[cell["type"]]["leakage_w"] for cell in cells.values())
    internal_w = 0.0
    pin_w = 0.0
    flops = 0
    for name, pin, output_bits in clocked:
        kind = cells[name]["type"]
        load_pf = load(output_bits) / 1e-12
        internal_w += library.pin_energy(kind, pin, slew_ns, load_pf) * frequency_hz
        pin_w += library.cells[kind]["pins"][pin]["capacitance"] * voltage ** 2 * frequency_hz
        flops += library.cells[kind]["sequential"]

    def microamps(watts):
        return watts / voltage * 1e6

    parts = {
        "leakage_ua": microamps(leakage_w),
        "clock_internal_ua": microamps(internal_w),
        "clock_pin_ua": microamps(pin_w),
    }
    parts["total_ua"] = sum(parts.values())
    parts.update({
        "cells": len(cells),
        "clocked_pins": len(clocked),
        "clocked_flops": flops,
        "voltage_v": voltage,
        "frequency_hz": frequency_hz,
        "note": "estimate from the mapped netlist and Liberty, no wires, no activity on data pins",
    })
    return parts


def standby_current_ua(corner, workdir):
    """Estimated standby current of pemtick_ctrl at the corner, in uA, with its parts.

    Leakage of every mapped cell, plus the clock-pin internal energy and
    C V^2 f of the cells still clocked in standby. Data pins are taken as
    still, because every register holds in standby, and the divided clock as
    stopped, because the ring is off. Wires and clock tree are left out.
    """
    path = liberty_path(corner)
    library = Library(path.read_text())
    netlist_path = synthesise(path, workdir)
    with open(netlist_path) as handle:
        netlist = json.load(handle)
    parts = estimate(netlist, library)
    parts["corner"] = corner
    parts["liberty"] = path.name
    return parts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Estimated standby current of the control logic")
    parser.add_argument("--corner", default="tt", choices=sorted(LIBERTY_CORNERS))
    parser.add_argument("--workdir", default=str(ROOT / "build" / "logic_power"))
    options = parser.parse_args(argv)
    parts = standby_current_ua(options.corner, options.workdir)
    for key, value in parts.items():
        print(f"{key} = {value:.3f}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

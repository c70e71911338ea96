"""Sense-amplifier netlists and input rows."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

from birail.checks.device_order import read_gates
from birail.checks.layout_diff import LayoutError
from birail.checks.netlist_check import read_netlist
from birail.kits import get_kit
from birail.primitives import cells
from birail.primitives.common import body_net
from birail.primitives.sense_amp import SenseAmp

from conftest import KITS, kit_cells

CENTROID = {"nmos": ["VSS", "INP", "INN", "INN", "INP", "VSS"], "pmos": ["VDD", "INP", "INN", "INN", "INP", "VDD"]}


def input_row(gates, kind):
    """The gate nets of the input row, left to right, up to the latch."""
    row = [gate for gate in gates if gate.kind == kind]
    return row[:6]


@pytest.mark.parametrize("kit_name,cell_name", kit_cells("sense_amp"))
def test_built_netlist_matches_its_devices(built, kit_name, cell_name):
    kit = get_kit(kit_name)
    amp = cells(kit)[cell_name]
    devices = {device.name: device for device in read_netlist(built.spice(kit_name, cell_name), kit)}
    print(f"\n{kit_name} {cell_name}: {len(devices)} devices")
    assert set(devices) == {f"x{device.name}" for device in amp.devices}
    for expected in amp.devices:
        found = devices[f"x{expected.name}"]
        print(f"  {expected.name:18} {found.model} w={found.width} l={found.length} "
              f"s={found.source} g={found.gate} d={found.drain}")
        assert found.model == kit.device(expected.kind, expected.low_threshold)
        assert (found.width, found.length) == (expected.width, expected.length)
        assert (found.source, found.gate, found.drain) == (expected.bottom, expected.gate, expected.top)
        assert found.body == body_net(expected.kind)


@pytest.mark.parametrize("kit_name,cell_name", kit_cells("sense_amp"))
def test_input_pair_is_drawn_in_common_centroid(built, kit_name, cell_name):
    kit = get_kit(kit_name)
    kind = cell_name.rsplit("_", 1)[1]
    amp = cells(kit)[cell_name]
    gates = read_gates(built.gds(kit_name, cell_name), cell_name, kit)
    row = input_row(gates, kind)
    print(f"\n{kit_name} {cell_name} input row: {' '.join(gate.net for gate in row)}")
    assert [gate.net for gate in row] == CENTROID[kind]
    assert {(gate.width, gate.length) for gate in row} == {(amp.sizes.input.width, amp.sizes.input.length)}

    # Check that the row's centre lies between the two middle fingers
    middle = (row[2].x + row[3].x) / 2
    for left, right in ((row[1], row[4]), (row[2], row[3]), (row[0], row[5])):
        assert abs((left.x + right.x) / 2 - middle) < kit.grid, f"{left.net} and {right.net} are not mirrored"


class Interleaved(SenseAmp):
    """A sense amplifier whose input fingers are drawn ABAB."""

    @property
    def rows(self):
        inputs, loads = super().rows
        return [[inputs[0], inputs[1], inputs[2], inputs[4], inputs[3], *inputs[5:]], loads]


@pytest.mark.parametrize("kit_name", KITS)
def test_interleaved_input_row_is_not_common_centroid(tmp_path, kit_name):
    kit = get_kit(kit_name)
    amp = cells(kit)["sense_amp_nmos"]
    path = tmp_path / "sense_amp_nmos.gds"
    Interleaved(amp.kind, amp.sizes).layout(kit, "sense_amp_nmos").write(str(path))
    row = input_row(read_gates(path, "sense_amp_nmos", kit), "nmos")
    print(f"\n{kit_name} interleaved input row: {' '.join(gate.net for gate in row)}")
    assert [gate.net for gate in row] == ["VSS", "INP", "INN", "INP", "INN", "VSS"]
    assert [gate.net for gate in row] != CENTROID["nmos"]


def test_gate_reader_fails_on_a_missing_layout(tmp_path):
    with pytest.raises(LayoutError, match="does not exist"):
        read_gates(tmp_path / "missing.gds", "sense_amp_nmos", get_kit("sky130"))


def test_gate_reader_fails_on_a_missing_cell(built):
    with pytest.raises(LayoutError, match="has no cell 'nokit_cell'"):
        read_gates(built.gds("sky130", "sense_amp_nmos"), "nokit_cell", get_kit("sky130"))


def test_gate_reader_fails_on_a_gate_without_a_label(built, tmp_path):
    import klayout.db as db

    # Remove the labels of the input nets
    kit = get_kit("sky130")
    layout = db.Layout()
    layout.read(str(built.gds("sky130", "sense_amp_nmos")))
    index = layout.find_layer(*kit.layer("metal1_label"))
    top = layout.cell("sense_amp_nmos")
    for shape in list(top.shapes(index).each()):
        if shape.is_text() and shape.text.string in ("INP", "INN"):
            shape.delete()
    path = tmp_path / "unlabelled.gds"
    layout.write(str(path))
    with pytest.raises(LayoutError, match="reaches no label"):
        read_gates(path, "sense_amp_nmos", kit)


@pytest.mark.parametrize("kit_name,cell_name", kit_cells("sense_amp", "guard_ring"))
def test_devices_lie_in_their_guard_rings(built, kit_name, cell_name):
    rule = Path(__file__).parents[1] / "rules" / "guard_ring.py"
    result = subprocess.run([sys.executable, str(rule), str(built.gds(kit_name, cell_name)), cell_name,
                             "--kit", kit_name], capture_output=True, text=True, timeout=300)
    print(f"\n{kit_name} {cell_name}: {result.stdout.strip().splitlines()[-1] if result.stdout.strip() else ''}")
    assert result.returncode == 0, result.stdout + result.stderr

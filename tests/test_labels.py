"""Port labels on metal."""
from __future__ import annotations

import re

import gdstk
import pytest

from birail.kits import Kit, get_kit
from birail.primitives import cells
from birail.views.layout_diff import read_top_cell
from conftest import KITS, kit_cells


def metal_label_levels(kit: Kit) -> dict[tuple[int, int], int]:
    """The kit's metal label layers and their metal level."""
    levels = {}
    for name, layer in kit.layers.items():
        match = re.fullmatch(r"metal(\d+)_label", name)
        if match:
            levels[layer] = int(match.group(1))
    return levels


def port_label_problems(kit: Kit, cell: gdstk.Cell, ports: list[str]) -> list[str]:
    """What keeps each port from a label of its own on a metal label layer, inside metal of that level."""
    levels = metal_label_levels(kit)
    if not levels:
        return [f"kit {kit.name} has no metal label layers"]
    problems = []
    for port in ports:
        labels = [label for label in cell.labels if label.text == port]
        if not labels:
            problems.append(f"port {port} has no label in top cell {cell.name}")
            continue

        # Find one label on metal of its own level
        reasons = []
        for label in labels:
            x, y = label.origin
            level = levels.get((label.layer, label.texttype))
            if level is None:
                reasons.append(f"label at ({x:g}, {y:g}) is on {label.layer}/{label.texttype}, not a metal label layer")
                continue
            number, datatype = kit.layer(f"metal{level}")
            metal = cell.get_polygons(layer=number, datatype=datatype)
            if not any(gdstk.inside([label.origin], metal)):
                reasons.append(f"label at ({x:g}, {y:g}) on metal{level}_label lies outside every metal{level} shape")
                continue
            reasons = []
            break
        if reasons:
            problems.append(f"port {port}: " + "; ".join(reasons))
    return problems


def assert_ports_labelled(kit: Kit, cell: gdstk.Cell, ports: list[str]) -> None:
    problems = port_label_problems(kit, cell, ports)
    assert not problems, f"{cell.name}: " + "; ".join(problems)


def drawn_cell(kit: Kit, label_layer: str = "metal1_label", label_at=(1.0, 0.5), metal: str = "metal1") -> gdstk.Cell:
    """A cell with one metal box and the port label A."""
    cell = gdstk.Cell("drawn")
    number, datatype = kit.layer(metal)
    cell.add(gdstk.rectangle((0, 0), (2, 1), layer=number, datatype=datatype))
    number, texttype = kit.layer(label_layer)
    cell.add(gdstk.Label("A", label_at, layer=number, texttype=texttype))
    return cell


# Check built cells

@pytest.mark.parametrize("kit_name,cell_name", kit_cells())
def test_built_ports_are_labelled(built, kit_name, cell_name):
    kit = get_kit(kit_name)
    ports = cells(kit)[cell_name].ports
    cell = read_top_cell(built.gds(kit_name, cell_name))
    print(f"\n{kit_name} {cell_name}: ports {' '.join(ports)}")
    for label in cell.labels:
        print(f"  {label.text} on {label.layer}/{label.texttype} at ({label.origin[0]:g}, {label.origin[1]:g})")
    assert_ports_labelled(kit, cell, ports)


@pytest.mark.parametrize("kit_name", KITS)
def test_removed_label_fails(built, kit_name):
    kit = get_kit(kit_name)
    ports = cells(kit)["cell_pair_link_data1"].ports
    print(f"\n{kit_name} cell_pair_link_data1: each port's label removed in turn")
    for port in ports:
        cell = read_top_cell(built.gds(kit_name, "cell_pair_link_data1"))
        cell.remove(*[label for label in cell.labels if label.text == port])
        problems = port_label_problems(kit, cell, ports)
        print(f"  without {port}: {problems}")
        assert problems == [f"port {port} has no label in top cell {cell.name}"]
        with pytest.raises(AssertionError):
            assert_ports_labelled(kit, cell, ports)


# Check on drawn cells

@pytest.mark.parametrize("kit_name", KITS)
def test_label_check_on_drawn_cells(kit_name):
    kit = get_kit(kit_name)
    print(f"\n{kit_name}: a label inside its metal passes; outside, on other metal or off a label layer fails")
    assert port_label_problems(kit, drawn_cell(kit), ["A"]) == []
    assert port_label_problems(kit, drawn_cell(kit, "metal2_label", metal="metal2"), ["A"]) == []

    # Place the label just outside
    problems = port_label_problems(kit, drawn_cell(kit, label_at=(2.005, 0.5)), ["A"])
    print(f"  {problems}")
    assert len(problems) == 1 and "outside every metal1 shape" in problems[0]

    # Put the label over other metal
    problems = port_label_problems(kit, drawn_cell(kit, "metal2_label"), ["A"])
    print(f"  {problems}")
    assert len(problems) == 1 and "outside every metal2 shape" in problems[0]

    # Put the label on a pin layer
    problems = port_label_problems(kit, drawn_cell(kit, "metal1_pin"), ["A"])
    print(f"  {problems}")
    assert len(problems) == 1 and "not a metal label layer" in problems[0]

    # Ask for an unlabelled port
    problems = port_label_problems(kit, drawn_cell(kit), ["A", "B"])
    print(f"  {problems}")
    assert problems == ["port B has no label in top cell drawn"]


@pytest.mark.parametrize("kit_name", KITS)
def test_label_in_child_cell_fails(kit_name):
    kit = get_kit(kit_name)
    print(f"\n{kit_name}: a label in a child cell is not a label of the top cell")
    child = drawn_cell(kit)
    top = gdstk.Cell("top")
    top.add(gdstk.Reference(child))
    problems = port_label_problems(kit, top, ["A"])
    print(f"  {problems}")
    assert problems == ["port A has no label in top cell top"]

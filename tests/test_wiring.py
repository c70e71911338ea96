"""Cell wiring against the data rule."""
from __future__ import annotations

from dataclasses import replace

import pytest

from birail.kits import get_kit
from birail.checks.netlist_check import NetlistError, read_netlist, wiring_problems
from conftest import KITS, kit_cells


def show(devices) -> None:
    for device in devices:
        print(f"  {device.name} {device.kind}: d={device.drain} g={device.gate} s={device.source} b={device.body}")


def expect_problem(cell_name: str, devices, *words: str) -> None:
    problems = wiring_problems(cell_name, devices)
    print(f"  {cell_name}: {problems}")
    assert problems, f"{cell_name}: the altered wiring passed"
    for word in words:
        assert any(word in problem for problem in problems), f"no problem names '{word}'"


def built_devices(built, kit_name: str, cell_name: str):
    return read_netlist(built.spice(kit_name, cell_name), get_kit(kit_name))


# Check every built cell

@pytest.mark.parametrize("kit_name,cell_name", kit_cells("cell_pair", "equalizer"))
def test_built_cell_keeps_data_rule(built, kit_name, cell_name):
    print(f"\n{kit_name} {cell_name}: device nets")
    devices = built_devices(built, kit_name, cell_name)
    show(devices)
    assert wiring_problems(cell_name, devices) == []


# Judge one data against the other

@pytest.mark.parametrize("kind", ["nmos", "pmos", "link"])
@pytest.mark.parametrize("kit_name", KITS)
def test_data_judged_as_the_other_data_fails(built, kit_name, kind):
    print(f"\n{kit_name} cell_pair_{kind}: each data's netlist judged under the other's name")
    one = built_devices(built, kit_name, f"cell_pair_{kind}_data1")
    zero = built_devices(built, kit_name, f"cell_pair_{kind}_data0")
    expect_problem(f"cell_pair_{kind}_data0", one, "not to BLB")
    expect_problem(f"cell_pair_{kind}_data1", zero, "not to BL")


# Alter one device at a time

@pytest.mark.parametrize("kit_name", KITS)
def test_altered_cell_pair_fails(built, kit_name):
    print(f"\n{kit_name}: altered copies of cell_pair_link_data1")
    devices = built_devices(built, kit_name, "cell_pair_link_data1")
    first = devices[0]
    rest = devices[1:]

    # Move the high line's device to the low line
    swap = {"BL": "BLB", "BLB": "BL"}
    moved = replace(first, drain=swap.get(first.drain, first.drain), source=swap.get(first.source, first.source))
    expect_problem("cell_pair_link_data1", [moved, *rest], "not to")

    # Swap gate and body nets
    expect_problem("cell_pair_link_data1", [replace(first, gate="WLB" if first.gate == "WL" else "WL"), *rest],
                   "gate")
    expect_problem("cell_pair_link_data1", [replace(first, body="VDD" if first.body == "VSS" else "VSS"), *rest],
                   "body")

    # Drop a device and add one
    expect_problem("cell_pair_link_data1", rest, f"0 {first.kind} devices")
    expect_problem("cell_pair_link_data1", [*devices, replace(first, name="xextra", drain="UP", source="DN")],
                   "xextra")


@pytest.mark.parametrize("kit_name", KITS)
def test_altered_equalizer_fails(built, kit_name):
    print(f"\n{kit_name}: altered copies of equalizer_pmos")
    [device] = built_devices(built, kit_name, "equalizer_pmos")

    # Leave one side of the pair
    expect_problem("equalizer_pmos", [replace(device, drain="VDD" if device.drain == "BL" else device.drain,
                                              source="VDD" if device.source == "BL" else device.source)], "BLB")
    expect_problem("equalizer_pmos", [replace(device, gate="EQ")], "gate")
    expect_problem("equalizer_nmos", [device], "0 nmos")


@pytest.mark.parametrize("kit_name", KITS)
def test_altered_inner_equalizer_fails(built, kit_name):
    print(f"\n{kit_name}: altered copies of equalizer_pair2")
    devices = built_devices(built, kit_name, "equalizer_pair2")
    first, rest = devices[0], devices[1:]
    other = "EQ" if first.gate == "EQB" else "EQB"
    wrong_body = "VSS" if first.body == "VDD" else "VDD"

    # Move one switch off the pair, onto the wrong gate and onto the wrong body
    expect_problem("equalizer_pair2", [replace(first, source="VDD"), *rest], "not BL to BLB")
    expect_problem("equalizer_pair2", [*rest, replace(first, gate=other)], "gate")
    expect_problem("equalizer_pair2", [replace(first, body=wrong_body), *rest], "body")
    expect_problem("equalizer_pair3", [], "no devices")


def test_unknown_cell_name():
    print("\nwiring check of a cell that is neither a cell pair nor an equalizer")
    with pytest.raises(NetlistError) as caught:
        wiring_problems("cell_pair_cmos_data1", [])
    print(f"  {caught.value}")
    assert "neither a cell pair nor an equalizer" in str(caught.value)

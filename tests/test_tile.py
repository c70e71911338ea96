"""Array tile content and wiring."""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import pytest

from birail.kits import get_kit
from birail.primitives import SIZES, cells
from birail.primitives.array_tile import CHECKERBOARD, EQUALIZERS
from birail.checks.netlist_check import NetlistError, flatten_netlist, read_netlist
from birail.checks.tile_check import expected_devices, tile_problems
from conftest import KITS

ROOT = Path(__file__).resolve().parents[1]


def equalizer_kinds(kit_name: str) -> list[list[str]]:
    table = cells(get_kit(kit_name))
    return [table[name].devices for name in EQUALIZERS]


def tile_sizes(kit_name: str) -> dict[str, tuple[float, float]]:
    sizes = SIZES[kit_name]
    return {role: (sizes[role].width, sizes[role].length) for role in ("cell", "equalizer")}


def schematic_devices(built, kit_name: str):
    text = built.spice(kit_name, "array_tile").read_text()
    return flatten_netlist(text, get_kit(kit_name), "array_tile")


def problems_of(kit_name: str, devices, words=CHECKERBOARD) -> list[str]:
    problems = tile_problems(devices, words, equalizer_kinds(kit_name), tile_sizes(kit_name))
    for problem in problems:
        print(f"  {problem}")
    return problems


def rewired(devices, instance: str):
    """The devices with one cell's two lines exchanged, as vias moved to the other data would do."""
    pair = instance[-1]
    lines = {f"BL{pair}": f"BLB{pair}", f"BLB{pair}": f"BL{pair}"}
    changed = [replace(device, drain=lines.get(device.drain, device.drain),
                       source=lines.get(device.source, device.source))
               if device.name.startswith(f"x{instance}/") else device
               for device in devices]
    assert changed != list(devices), f"no devices under {instance}"
    return changed


# Check the built views

@pytest.mark.parametrize("kit_name", KITS)
def test_built_tile_schematic_holds_content(built, kit_name):
    print(f"\n{kit_name} array_tile schematic against words {[f'{word:04b}' for word in CHECKERBOARD]}")
    devices = schematic_devices(built, kit_name)
    print(f"  {len(devices)} devices, {sum(expected_devices(CHECKERBOARD, equalizer_kinds(kit_name)).values())} "
          "expected")
    assert problems_of(kit_name, devices) == []


@pytest.mark.parametrize("kit_name", KITS)
def test_extracted_tile_holds_content(kit_name):
    path = ROOT / "build" / kit_name / "extracted" / "array_tile.spice"
    print(f"\n{kit_name} array_tile extracted by signoff, from {path}")
    if not path.is_file():
        pytest.fail(f"no extracted netlist at {path}; run make extracted")
    devices = flatten_netlist(path.read_text(), get_kit(kit_name), "array_tile", str(path), parasitics=True)
    print(f"  {len(devices)} devices")
    assert problems_of(kit_name, devices) == []


# Alter the content

@pytest.mark.parametrize("instance,cell_name", [("row0_pair1", "cell_pair_pmos_data1"),
                                                ("row0_pair3", "cell_pair_link_data1"),
                                                ("row1_pair4", "cell_pair_nmos_data1")])
@pytest.mark.parametrize("kit_name", KITS)
def test_rewired_cell_fails(built, kit_name, instance, cell_name):
    print(f"\n{kit_name}: {instance} ({cell_name}) rewired to data 0")
    devices = schematic_devices(built, kit_name)
    assert {device.subcircuit for device in devices if device.name.startswith(f"x{instance}/")} == {cell_name}
    problems = problems_of(kit_name, rewired(devices, instance))
    pair = instance[-1]
    assert any(problem.startswith("missing") and f"BL{pair} " in problem for problem in problems)
    assert any("extra" in problem and f"BLB{pair} " in problem for problem in problems)


@pytest.mark.parametrize("kit_name", KITS)
def test_rows_in_the_other_order_fail(built, kit_name):
    devices = schematic_devices(built, kit_name)
    print(f"\n{kit_name}: the tile judged with its two words exchanged, and with each word inverted")
    assert problems_of(kit_name, devices, tuple(reversed(CHECKERBOARD)))
    assert problems_of(kit_name, devices, tuple(word ^ 0b1111 for word in CHECKERBOARD))


@pytest.mark.parametrize("kit_name", KITS)
def test_missing_extra_and_resized_devices_fail(built, kit_name):
    devices = schematic_devices(built, kit_name)
    print(f"\n{kit_name}: one device dropped")
    assert any(problem.startswith("missing 1") for problem in problems_of(kit_name, devices[1:]))
    print(f"{kit_name}: one device doubled")
    assert any(problem.startswith("1 extra") for problem in problems_of(kit_name, [*devices, devices[0]]))
    print(f"{kit_name}: one equalizer device on another pair")
    moved = [replace(device, drain="BL1", source="BLB1") if device.name == "xequalizer4/xa" else device
             for device in devices]
    assert len(problems_of(kit_name, moved)) == 2
    print(f"{kit_name}: one device 10 nm wider")
    wider = [replace(devices[0], width=round(devices[0].width + 0.01, 6)), *devices[1:]]
    assert any("not" in problem and "um" in problem for problem in problems_of(kit_name, wider))
    print(f"{kit_name}: no devices")
    assert problems_of(kit_name, []) == ["no devices"]


def test_garbled_tile_inputs_fail():
    print("\nwords out of range, three words, a bool word and too few equalizers")
    kinds = equalizer_kinds("sky130")
    for words, equalizers, text in (((0b10000, 0), kinds, "0 to 15"), ((1, 2, 3), kinds, "two rows"),
                                    ((True, 0), kinds, "True"), (CHECKERBOARD, kinds[:3], "4 equalizers")):
        with pytest.raises(NetlistError) as caught:
            expected_devices(words, equalizers)
        print(f"  {caught.value}")
        assert text in str(caught.value)


# Flatten netlists

NESTED = """* two levels
.subckt inner A B G
x1 A G B VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
.subckt middle P Q G
xleft P mid G inner
xright mid Q G inner
.ends
.subckt top IN OUT GATE
xone IN OUT GATE middle
cstray IN OUT 1f
.ends
"""


def test_flatten_names_paths_and_inner_nets():
    print("\na netlist two levels deep")
    devices = flatten_netlist(NESTED.replace("cstray IN OUT 1f\n", ""), get_kit("sky130"), "top")
    for device in devices:
        print(f"  {device.name}: d={device.drain} g={device.gate} s={device.source} b={device.body}")
    assert [(device.name, device.drain, device.source) for device in devices] == [
        ("xone/xleft/x1", "IN", "xone/mid"), ("xone/xright/x1", "xone/mid", "OUT")]
    assert {device.gate for device in devices} == {"GATE"}
    assert {device.body for device in devices} == {"xone/xleft/VSS", "xone/xright/VSS"}


def test_flatten_refuses_bad_netlists(tmp_path):
    kit = get_kit("sky130")
    cases = [
        (NESTED, "top", {}, "cannot parse 'cstray"),
        (NESTED.replace("xone IN OUT GATE middle", "xone IN OUT middle"), "top", {"parasitics": True},
         "gives 2 nets to middle, which has 3 ports"),
        (NESTED, "bottom", {"parasitics": True}, "no subcircuit bottom"),
        ("x1 A B C D sky130_fd_pr__nfet_01v8 w=1 l=0.15\n" + NESTED, "top", {}, "outside every subcircuit"),
        (NESTED.replace("sky130_fd_pr__nfet_01v8", "nokit_nfet"), "top", {"parasitics": True}, "not a device"),
        (".subckt top A\nc1 A 0 1f\n.ends\n", "top", {"parasitics": True}, "holds no transistors"),
    ]
    for text, top, options, words in cases:
        with pytest.raises(NetlistError) as caught:
            flatten_netlist(text, kit, top, **options)
        print(f"  {caught.value}")
        assert words in str(caught.value)

    print("  a missing netlist file")
    with pytest.raises(NetlistError) as caught:
        read_netlist(tmp_path / "absent.spice", kit)
    assert "does not exist" in str(caught.value)

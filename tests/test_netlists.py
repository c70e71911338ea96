"""Schematic netlist devices and sizes."""
from __future__ import annotations

import re
from collections import Counter
from decimal import Decimal

import pytest

from birail.kits import get_kit
from birail.primitives import cells
from birail.checks.netlist_check import (LARGEST_LENGTH, LARGEST_WIDTH, NUMBER, NetlistError, check_netlist,
                                        read_netlist)
from conftest import KITS, kit_cells

# Pick a device of another voltage class
OTHER_DEVICE = {"sky130": "sky130_fd_pr__nfet_g5v0d10v5", "sg13g2": "sg13_hv_nmos"}


def size_text(kit_name: str, microns: float) -> str:
    """A size written as the kit's netlists write it."""
    return f"{microns:g}" if get_kit(kit_name).spice_unit == "um" else f"{microns:g}u"


def netlist(kit_name: str, width: str, length: str, model: str = "") -> str:
    """A one-transistor netlist in the form the build writes."""
    model = model or get_kit(kit_name).nmos
    return (".SUBCKT cell\n+ D G S B\n\nxa\n+ D G S B\n+ " + model +
            f"\n+ w='{width}' l='{length}' m='1'\n\n.ENDS\n")


def expect_error(text: str, kit_name: str, *words: str) -> None:
    with pytest.raises(NetlistError) as caught:
        check_netlist(text, get_kit(kit_name))
    print(f"  rejected: {caught.value}")
    for word in words:
        assert word in str(caught.value)


# Check built netlists

@pytest.mark.parametrize("kit_name,cell_name", kit_cells("cell_pair", "equalizer", "mux4to2"))
def test_built_netlist_devices_and_sizes(built, kit_name, cell_name):
    kit = get_kit(kit_name)
    primitive = cells(kit)[cell_name]
    print(f"\n{kit_name} {cell_name}: devices {kit.nmos}/{kit.pmos}, "
          f"w {primitive.sizes.width} um, l {primitive.sizes.length} um")

    # Read and check the netlist
    devices = read_netlist(built.spice(kit_name, cell_name), kit)
    for device in devices:
        print(f"  {device.name} {device.model} w={device.width} l={device.length}")

    # Compare with the generator
    assert Counter(device.kind for device in devices) == Counter(primitive.devices)
    assert {device.model for device in devices} <= {kit.nmos, kit.pmos}
    assert all(device.width == primitive.sizes.width for device in devices)
    assert all(device.length == primitive.sizes.length for device in devices)
    assert all(device.subcircuit == cell_name for device in devices)


def scaled_first_width(text: str, factor: int) -> str:
    """The netlist with its first width multiplied by factor, suffix kept."""
    def scale(match: re.Match) -> str:
        number = NUMBER.fullmatch(match.group(1))
        return f"w='{Decimal(number.group(1)) * factor}{number.group(2) or ''}'"
    return re.sub(r"\bw='([^']*)'", scale, text, count=1)


@pytest.mark.parametrize("kit_name", KITS)
def test_altered_built_netlist_fails(built, kit_name):
    kit = get_kit(kit_name)
    text = built.spice(kit_name, "cell_pair_nmos_data1").read_text()
    print(f"\n{kit_name}: altered copies of cell_pair_nmos_data1 must fail")
    check_netlist(text, kit)

    # Scale a width a million times
    expect_error(scaled_first_width(text, 1_000_000), kit_name, "width", "outside")

    # Swap in another voltage class
    expect_error(text.replace(kit.nmos, OTHER_DEVICE[kit_name], 1), kit_name, OTHER_DEVICE[kit_name])

    # Break a quote
    expect_error(text.replace("w='", "w=", 1), kit_name, "cannot parse")


# Check the checker on written netlists

@pytest.mark.parametrize("kit_name", KITS)
def test_checker_reads_kit_units(kit_name):
    kit = get_kit(kit_name)
    text = netlist(kit_name, size_text(kit_name, 0.84), size_text(kit_name, 0.15), kit.pmos)
    print(f"\n{kit_name}: w='{size_text(kit_name, 0.84)}' reads as 0.84 um")
    [device] = check_netlist(text, kit)
    assert (device.name, device.model, device.kind) == ("xa", kit.pmos, "pmos")
    assert (device.width, device.length) == (0.84, 0.15)


@pytest.mark.parametrize("what", ["width", "length"])
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("kit_name", KITS)
def test_checker_size_limits(kit_name, kind, what):
    kit = get_kit(kit_name)
    least = {"width": kit.minimum_width, "length": kit.minimum_length}[what][kind]
    greatest = {"width": LARGEST_WIDTH, "length": LARGEST_LENGTH}[what]
    print(f"\n{kit_name} {kind}: {what} from {least} to {greatest} um")

    def text(value: float) -> str:
        sizes = {"width": kit.minimum_width[kind], "length": kit.minimum_length[kind], what: value}
        return netlist(kit_name, size_text(kit_name, sizes["width"]), size_text(kit_name, sizes["length"]),
                       kit.device(kind))

    # Pass at both ends and fail one step past each
    for value in (least, greatest):
        check_netlist(text(value), kit)
    for value in (round(least - 0.005, 3), greatest + 0.005):
        expect_error(text(value), kit_name, what, "outside")


def test_checker_rejects_wrong_units():
    print("\nsizes in the other kit's unit are a million times off")
    expect_error(netlist("sky130", "0.84u", "0.15u"), "sky130", "width", "outside")
    expect_error(netlist("sky130", "840000", "0.15"), "sky130", "width", "outside")
    expect_error(netlist("sg13g2", "0.6", "0.13"), "sg13g2", "width", "outside")
    expect_error(netlist("sg13g2", "0.6e-6u", "0.13u"), "sg13g2", "width", "outside")
    expect_error(netlist("sg13g2", "0.6m", "0.13u"), "sg13g2", "width 600 um", "outside")


def test_checker_rejects_unknown_devices():
    print("\ndevices outside the kit's two core transistors")
    expect_error(netlist("sky130", "0.84", "0.15", "sky130_fd_pr__nfet_g5v0d10v5"), "sky130",
                 "sky130_fd_pr__nfet_g5v0d10v5", "not a device of kit sky130")
    expect_error(netlist("sg13g2", "0.6u", "0.13u", "sky130_fd_pr__nfet_01v8"), "sg13g2",
                 "sky130_fd_pr__nfet_01v8", "not a device of kit sg13g2")
    expect_error(netlist("sg13g2", "0.6u", "0.13u", "sg13_hv_nmos"), "sg13g2", "sg13_hv_nmos")


def test_checker_rejects_garbled_netlists():
    print("\nlines the checker cannot read")
    good = netlist("sky130", "0.84", "0.15")
    expect_error(good.replace("xa\n", "R1 D S 10\nxa\n"), "sky130", "line 4", "cannot parse")
    expect_error(netlist("sky130", "wide", "0.15"), "sky130", "w='wide'", "not a number")
    expect_error(netlist("sky130", "NaN", "0.15"), "sky130", "w='NaN'", "not a number")
    expect_error(good.replace("w='0.84'", "w='0.84"), "sky130", "cannot parse parameters")
    expect_error(good.replace(" l='0.15'", ""), "sky130", "has no l")
    expect_error(good.replace("+ D G S B\n+ sky130", "+ D G S\n+ sky130"), "sky130", "3 terminals")
    expect_error("+ D G S B\n" + good, "sky130", "continuation")
    expect_error("* empty\n.SUBCKT cell A\n.ENDS\n", "sky130", "no transistors")


def test_checker_skips_local_subcircuits():
    print("\nan instance of a subcircuit of the same netlist is hierarchy, not a device")
    text = netlist("sky130", "0.84", "0.15") + ".SUBCKT top D G S B\nxcell D G S B cell\n.ENDS\n"
    devices = check_netlist(text, get_kit("sky130"))
    assert [device.name for device in devices] == ["xa"]


def test_checker_holds_low_threshold_devices_to_their_length():
    kit = get_kit("sky130")
    model = kit.low_threshold["pmos"]
    print(f"\n{model} at 0.35 um taken, at 0.345 um rejected")
    devices = check_netlist(netlist("sky130", "1", "0.35", model), kit)
    assert [(device.model, device.kind, device.length) for device in devices] == [(model, "pmos", 0.35)]
    expect_error(netlist("sky130", "1", "0.345", model), "sky130", "0.345")

"""Clear errors for wrong kits, missing inputs and garbled parameters."""
from __future__ import annotations

import gdstk
import pytest

from birail import build
from birail.kits import KitError, get_kit
from birail.primitives import cells
from birail.primitives.cell_pair import CellPair
from birail.primitives.common import Sizes
from birail.primitives.equalizer import Equalizer
from birail.checks.layout_diff import LayoutError, differing_layers, read_top_cell
from birail.checks.netlist_check import NetlistError, read_netlist
from conftest import KITS


def expect(error_type: type[Exception], words: list[str], action, *arguments) -> None:
    """Run action and require an error of error_type whose message holds every word."""
    with pytest.raises(error_type) as caught:
        action(*arguments)
    print(f"  {type(caught.value).__name__}: {caught.value}")
    for word in words:
        assert word in str(caught.value)


# Ask for unknown kits and cells

def test_unknown_kit():
    print("\nget_kit of a kit that does not exist")
    expect(KitError, ["unknown kit 'nokit'", "sky130", "sg13g2"], get_kit, "nokit")


def test_unknown_kit_on_command_line(tmp_path, capsys):
    print("\nbuild command with kit nokit")
    status = build.main(["--kit", "nokit", "--out", str(tmp_path)])
    message = capsys.readouterr().err
    print(f"  exit {status}: {message.strip()}")
    assert status == 2
    assert "unknown kit 'nokit'" in message


def test_unknown_cell(tmp_path):
    print("\nbuild of a cell the kit does not have")
    expect(KitError, ["no cell 'nocell'", "cell_pair_nmos_data1"], build.build, "sky130", tmp_path, ["nocell"])


# Read missing and garbled inputs

def test_missing_netlist(tmp_path):
    print("\nnetlist reader given a path that does not exist")
    missing = tmp_path / "spice" / "nocell.spice"
    expect(NetlistError, [str(missing), "does not exist"], read_netlist, missing, get_kit("sky130"))


def test_missing_layout(tmp_path):
    print("\nlayout readers given a path that does not exist")
    missing = tmp_path / "gds" / "nocell.gds"
    expect(LayoutError, [str(missing), "does not exist"], read_top_cell, missing)

    # Compare with a missing side
    present = tmp_path / "present.gds"
    library = gdstk.Library()
    library.add(gdstk.Cell("present"))
    library.write_gds(present)
    expect(LayoutError, [str(missing), "does not exist"], differing_layers, present, missing)
    expect(LayoutError, [str(missing), "does not exist"], differing_layers, missing, present)


def test_garbled_layout(tmp_path):
    print("\nlayout reader given a file that is not GDS, and a GDS with two top cells")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    expect(LayoutError, [str(garbled), "not a readable GDS file"], read_top_cell, garbled)

    # Write two top cells
    doubled = tmp_path / "doubled.gds"
    library = gdstk.Library()
    library.add(gdstk.Cell("first"), gdstk.Cell("second"))
    library.write_gds(doubled)
    expect(LayoutError, [str(doubled), "one top cell", "first", "second"], read_top_cell, doubled)


# Garble generator parameters

@pytest.mark.parametrize("kit_name", KITS)
def test_garbled_cell_pair_parameters(kit_name):
    kit = get_kit(kit_name)
    sizes = cells(kit)["cell_pair_nmos_data1"].sizes
    print(f"\n{kit_name}: cell pair with a width of 'wide', a negative length, data 2 and kind cmos")
    for view in ("schematic", "layout"):
        wide = CellPair("nmos", 1, Sizes("wide", sizes.length))
        expect(KitError, ["width", "'wide'"], getattr(wide, view), kit, "wide")
        negative = CellPair("nmos", 1, Sizes(sizes.width, -sizes.length))
        expect(KitError, ["length", f"-{sizes.length}"], getattr(negative, view), kit, "negative")
        data = CellPair("nmos", 2, sizes)
        expect(KitError, ["data", "0 or 1", "2"], getattr(data, view), kit, "data")
        kind = CellPair("cmos", 1, sizes)
        expect(KitError, ["'cmos'"], getattr(kind, view), kit, "kind")


@pytest.mark.parametrize("kit_name", KITS)
def test_garbled_equalizer_parameters(kit_name):
    kit = get_kit(kit_name)
    sizes = cells(kit)["equalizer_nmos"].sizes
    print(f"\n{kit_name}: equalizer with a negative width, no rows, too many rows and a row count of True")
    for view in ("schematic", "layout"):
        negative = Equalizer(Sizes(-sizes.width, sizes.length), pmos_rows=1)
        expect(KitError, ["width", f"-{sizes.width}"], getattr(negative, view), kit, "negative")
        empty = Equalizer(sizes)
        expect(KitError, ["at least one"], getattr(empty, view), kit, "empty")
        crowded = Equalizer(sizes, pmos_rows=3, slots=(1, 2))
        expect(KitError, ["0 to 2 pmos rows", "3"], getattr(crowded, view), kit, "crowded")
        flag = Equalizer(sizes, nmos_rows=True)
        expect(KitError, ["nmos rows", "True"], getattr(flag, view), kit, "flag")


@pytest.mark.parametrize("kit_name", KITS)
def test_width_not_a_number(kit_name):
    kit = get_kit(kit_name)
    sizes = cells(kit)["cell_pair_nmos_data1"].sizes
    print(f"\n{kit_name}: a width of NaN is no number")
    expect(KitError, ["width", "nan"], CellPair("nmos", 1, Sizes(float("nan"), sizes.length)).check, kit)

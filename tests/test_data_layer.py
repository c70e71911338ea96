"""Data programming in via1 alone."""
from __future__ import annotations

import gdstk
import pytest

from birail.kits import get_kit
from birail.checks.layout_diff import differing_layers, read_top_cell
from conftest import KITS


def layer_names(kit_name: str, layers: set[tuple[int, int]]) -> list[str]:
    names = {number: name for name, number in get_kit(kit_name).layers.items()}
    return sorted(names.get(layer, str(layer)) for layer in layers)


def assert_via1_only(kit_name: str, layers: set[tuple[int, int]]) -> None:
    """Fail unless the layers that differ are the kit's via1 and nothing else."""
    via1 = get_kit(kit_name).layer("via1")
    assert layers == {via1}, f"data 1 and data 0 differ in {layer_names(kit_name, layers) or 'no layer'}, not via1 alone"


def box(kit_name: str, layer: str, left: float, bottom: float, right: float, top: float) -> gdstk.Polygon:
    number, datatype = get_kit(kit_name).layer(layer)
    return gdstk.rectangle((left, bottom), (right, top), layer=number, datatype=datatype)


def cell_of(name: str, *polygons: gdstk.Polygon) -> gdstk.Cell:
    cell = gdstk.Cell(name)
    cell.add(*polygons)
    return cell


# Compare built cell pairs

@pytest.mark.parametrize("kind", ["nmos", "pmos", "link"])
@pytest.mark.parametrize("kit_name", KITS)
def test_data_pair_differs_in_via1_only(built, kit_name, kind):
    one = built.gds(kit_name, f"cell_pair_{kind}_data1")
    zero = built.gds(kit_name, f"cell_pair_{kind}_data0")
    layers = differing_layers(one, zero)
    print(f"\n{kit_name} cell_pair_{kind}: data 1 and data 0 differ in {layer_names(kit_name, layers)}")
    assert_via1_only(kit_name, layers)


@pytest.mark.parametrize("kit_name", KITS)
def test_altered_data_pair_fails(built, kit_name):
    one = read_top_cell(built.gds(kit_name, "cell_pair_nmos_data1"))
    zero = read_top_cell(built.gds(kit_name, "cell_pair_nmos_data0"))
    via1, metal2 = get_kit(kit_name).layer("via1"), get_kit(kit_name).layer("metal2")

    # Add a second differing layer
    zero.add(box(kit_name, "metal2", -5.0, -5.0, -4.0, -4.0))
    layers = differing_layers(one, zero)
    print(f"\n{kit_name}: data 0 with extra metal2 differs in {layer_names(kit_name, layers)}")
    assert layers == {via1, metal2}
    with pytest.raises(AssertionError):
        assert_via1_only(kit_name, layers)

    # Compare a layout with itself
    layers = differing_layers(one, one.copy("twin"))
    print(f"{kit_name}: data 1 against itself differs in {layer_names(kit_name, layers)}")
    assert layers == set()
    with pytest.raises(AssertionError):
        assert_via1_only(kit_name, layers)


# Compare drawn cells

@pytest.mark.parametrize("kit_name", KITS)
def test_diff_ignores_drawing_order_and_splitting(kit_name):
    print(f"\n{kit_name}: one metal1 box equals two overlapping boxes drawn in the other order")
    whole = cell_of("whole", box(kit_name, "metal1", 0, 0, 2, 1), box(kit_name, "via1", 0.1, 0.1, 0.3, 0.3))
    pieces = cell_of("pieces", box(kit_name, "via1", 0.1, 0.1, 0.3, 0.3),
                     box(kit_name, "metal1", 1, 0, 2, 1), box(kit_name, "metal1", 0, 0, 1.5, 1))
    assert differing_layers(whole, pieces) == set()
    assert differing_layers(pieces, whole) == set()


@pytest.mark.parametrize("kit_name", KITS)
def test_diff_reports_each_layer_in_both_orders(kit_name):
    kit = get_kit(kit_name)
    first = cell_of("first", box(kit_name, "metal1", 0, 0, 2, 1), box(kit_name, "via1", 0.1, 0.1, 0.3, 0.3))
    moved = cell_of("moved", box(kit_name, "metal1", 0, 0, 2, 1), box(kit_name, "via1", 1.1, 0.1, 1.3, 0.3))
    grown = cell_of("grown", box(kit_name, "metal1", 0, 0, 2.005, 1), box(kit_name, "via1", 1.1, 0.1, 1.3, 0.3),
                    box(kit_name, "metal2", 0, 0, 1, 1))
    print(f"\n{kit_name}: a moved via, a metal1 edge 5 nm out and a new metal2 are each found")
    assert differing_layers(first, moved) == differing_layers(moved, first) == {kit.layer("via1")}
    assert differing_layers(moved, grown) == differing_layers(grown, moved) == {kit.layer("metal1"),
                                                                               kit.layer("metal2")}
    assert differing_layers(first, grown) == {kit.layer("via1"), kit.layer("metal1"), kit.layer("metal2")}


@pytest.mark.parametrize("kit_name", KITS)
def test_diff_reports_labels(kit_name):
    kit = get_kit(kit_name)
    number, texttype = kit.layer("metal1_label")
    first = cell_of("first", box(kit_name, "metal1", 0, 0, 2, 1))
    second = cell_of("second", box(kit_name, "metal1", 0, 0, 2, 1))
    first.add(gdstk.Label("BL", (1, 0.5), layer=number, texttype=texttype))
    second.add(gdstk.Label("BLB", (1, 0.5), layer=number, texttype=texttype))
    print(f"\n{kit_name}: a renamed label differs on metal1_label")
    assert differing_layers(first, second) == differing_layers(second, first) == {(number, texttype)}


@pytest.mark.parametrize("kit_name", KITS)
def test_diff_reads_files(kit_name, tmp_path):
    print(f"\n{kit_name}: comparison of two GDS files by path")
    paths = []
    for name, right in (("first", 2.0), ("second", 3.0)):
        library = gdstk.Library()
        library.add(cell_of(name, box(kit_name, "metal2", 0, 0, right, 1)))
        paths.append(tmp_path / f"{name}.gds")
        library.write_gds(paths[-1])
    assert differing_layers(*paths) == {get_kit(kit_name).layer("metal2")}

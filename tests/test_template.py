"""Row template edges and gate endcaps."""
from __future__ import annotations

import gdstk
import pytest

from birail.kits import get_kit
from birail.checks.layout_diff import LayoutError
from birail.checks.template_check import edge_problems, endcap_problems
from conftest import KITS, kit_cells

WIDTH = 3.0


def box(kit_name: str, layer: str, left: float, bottom: float, right: float, top: float) -> gdstk.Polygon:
    number, datatype = get_kit(kit_name).layer(layer)
    return gdstk.rectangle((left, bottom), (right, top), layer=number, datatype=datatype)


def layer_of(kit_name: str, kind: str) -> str:
    names = {"poly": ("poly", "gatpoly"), "diffusion": ("diff", "activ")}[kind]
    return next(name for name in names if name in get_kit(kit_name).layers)


def trial_cell(kit_name: str, *shapes: gdstk.Polygon) -> gdstk.Cell:
    cell = gdstk.Cell("trial")
    cell.add(box(kit_name, "boundary", 0.0, 0.0, WIDTH, 3.0), *shapes)
    return cell


def gate(kit_name: str, centre: float, left_cap: float, right_cap: float) -> list[gdstk.Polygon]:
    """A 1 um wide diffusion at centre crossed by a 0.15 um gate with the given endcaps."""
    return [box(kit_name, layer_of(kit_name, "diffusion"), centre - 0.5, 1.0, centre + 0.5, 2.0),
            box(kit_name, layer_of(kit_name, "poly"), centre - 0.5 - left_cap, 1.4, centre + 0.5 + right_cap, 1.55)]


def show(problems: list[str]) -> list[str]:
    for problem in problems:
        print(f"  {problem}")
    return problems


# Check built cells

@pytest.mark.parametrize("kit_name,cell_name", kit_cells("cell_pair", "equalizer", "mux4to2"))
def test_built_cell_keeps_clear_of_its_edges(built, kit_name, cell_name):
    kit = get_kit(kit_name)
    print(f"\n{kit_name} {cell_name}: poly and diffusion margins, and gate endcaps of "
          f"{kit.rule('poly_extend_diff')} um")
    path = built.gds(kit_name, cell_name)
    assert show(edge_problems(path, kit)) == []
    assert show(endcap_problems(path, kit, columns=2 if cell_name.startswith("mux4to2") else 1)) == []


# Check shapes at each limit

@pytest.mark.parametrize("kit_name", KITS)
def test_edge_margin_at_its_limit(kit_name):
    kit = get_kit(kit_name)
    poly = layer_of(kit_name, "poly")
    margin = kit.rule("poly_space") / 2
    step = kit.grid
    print(f"\n{kit_name}: poly {margin} um from each edge, then one grid step nearer")
    assert edge_problems(trial_cell(kit_name, box(kit_name, poly, margin, 1, WIDTH - margin, 2)), kit) == []
    left = show(edge_problems(trial_cell(kit_name, box(kit_name, poly, margin - step, 1, 2, 2)), kit))
    right = show(edge_problems(trial_cell(kit_name, box(kit_name, poly, 1, 1, WIDTH - margin + step, 2)), kit))
    assert len(left) == 1 and "left edge" in left[0]
    assert len(right) == 1 and "right edge" in right[0]


@pytest.mark.parametrize("kit_name", KITS)
def test_endcap_at_its_limit(kit_name):
    kit = get_kit(kit_name)
    endcap = kit.rule("poly_extend_diff")
    step = kit.grid
    print(f"\n{kit_name}: gates with a {endcap} um endcap, then one grid step longer toward each edge")
    assert endcap_problems(trial_cell(kit_name, *gate(kit_name, 1.0, endcap, 0.8)), kit) == []
    assert endcap_problems(trial_cell(kit_name, *gate(kit_name, 2.0, 0.8, endcap)), kit) == []

    # Lengthen the outer endcap of a gate on each side
    left = show(endcap_problems(trial_cell(kit_name, *gate(kit_name, 1.0, endcap + step, 0.8)), kit))
    right = show(endcap_problems(trial_cell(kit_name, *gate(kit_name, 2.0, 0.8, endcap + step)), kit))
    assert len(left) == 1 and "to the left" in left[0]
    assert len(right) == 1 and "to the right" in right[0]


@pytest.mark.parametrize("kit_name", KITS)
def test_endcap_of_the_second_column(kit_name):
    kit = get_kit(kit_name)
    endcap = kit.rule("poly_extend_diff")
    step = kit.grid
    print(f"\n{kit_name}: a cell two columns of {WIDTH / 2} um wide, gates in the right column")

    # Run a gate of the right column's left device toward the column's middle
    inner = trial_cell(kit_name, *gate(kit_name, 2.1, endcap, 0.3))
    assert show(endcap_problems(inner, kit, columns=2)) == []

    # Lengthen its endcap toward the column's left edge
    longer = show(endcap_problems(trial_cell(kit_name, *gate(kit_name, 2.1, endcap + step, 0.3)), kit, columns=2))
    assert len(longer) == 1 and "to the left" in longer[0]

    # Judge the same gate as one column, where it lies right of the middle
    assert len(show(endcap_problems(inner, kit))) == 1


def test_column_count_must_be_whole():
    print("\na cell of no columns, or of a fractional count, is refused")
    for columns in (0, 1.5, True):
        with pytest.raises(LayoutError, match="at least one column"):
            endcap_problems(trial_cell("sky130"), get_kit("sky130"), columns=columns)


def test_unreadable_layouts_fail(tmp_path):
    kit = get_kit("sky130")
    print("\na missing GDS, and a cell without a boundary")
    for check in (edge_problems, endcap_problems):
        with pytest.raises(LayoutError, match="does not exist"):
            check(tmp_path / "absent.gds", kit)
        bare = gdstk.Cell("bare")
        bare.add(box("sky130", "poly", 0, 0, 1, 1))
        with pytest.raises(LayoutError, match="0 boundary shapes"):
            check(bare, kit)

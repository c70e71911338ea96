"""Layer-by-layer layout comparison."""
from __future__ import annotations

from collections import defaultdict
from pathlib import Path

import gdstk

Layer = tuple[int, int]


class LayoutError(ValueError):
    """A layout file that cannot be read or has no single top cell."""


def read_top_cell(path: Path | str) -> gdstk.Cell:
    """The one top cell of a GDS file."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"layout {path} does not exist")
    try:
        library = gdstk.read_gds(str(path))
    except OSError as error:
        raise LayoutError(f"layout {path} is not a readable GDS file: {error}") from None
    tops = library.top_level()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise LayoutError(f"layout {path} must have one top cell, it has {len(tops)}: {names}")
    return tops[0]


def shapes_by_layer(cell: gdstk.Cell) -> dict[Layer, list[gdstk.Polygon]]:
    """Every polygon of a cell and its children, paths included, by layer and datatype."""
    layers: dict[Layer, list[gdstk.Polygon]] = defaultdict(list)
    for polygon in cell.get_polygons(include_paths=True):
        layers[(polygon.layer, polygon.datatype)].append(polygon)
    return layers


def labels_by_layer(cell: gdstk.Cell) -> dict[Layer, set[tuple[str, float, float]]]:
    """Every label of a cell and its children, by layer and texttype, placed to the nanometre."""
    layers: dict[Layer, set[tuple[str, float, float]]] = defaultdict(set)
    for label in cell.get_labels():
        x, y = label.origin
        layers[(label.layer, label.texttype)].add((label.text, round(x, 3), round(y, 3)))
    return layers


def differing_layers(first: gdstk.Cell | Path | str, second: gdstk.Cell | Path | str) -> set[Layer]:
    """The layers whose merged shapes or labels differ between two layouts."""
    first = first if isinstance(first, gdstk.Cell) else read_top_cell(first)
    second = second if isinstance(second, gdstk.Cell) else read_top_cell(second)
    differing: set[Layer] = set()

    # Compare shapes as merged areas
    first_shapes, second_shapes = shapes_by_layer(first), shapes_by_layer(second)
    for layer in set(first_shapes) | set(second_shapes):
        left = first_shapes.get(layer, [])
        right = second_shapes.get(layer, [])
        remainder = gdstk.boolean(left, right, "xor", layer=layer[0], datatype=layer[1])
        if any(polygon.area() > 0 for polygon in remainder):
            differing.add(layer)

    # Compare labels as sets
    first_labels, second_labels = labels_by_layer(first), labels_by_layer(second)
    for layer in set(first_labels) | set(second_labels):
        if first_labels.get(layer, set()) != second_labels.get(layer, set()):
            differing.add(layer)
    return differing

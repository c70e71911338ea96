"""Row template edges of a drawn cell."""
from __future__ import annotations

from pathlib import Path

import gdstk

from ..kits import Kit
from .layout_diff import LayoutError, read_top_cell, shapes_by_layer

# Name each kit's layers of a kind, with the spacing rule that halves at a cell edge
KEPT_CLEAR = {"poly": (("poly", "gatpoly"), "poly_space"), "diffusion": (("diff", "tap", "activ"), "diff_space")}


def cell_extent(cell: gdstk.Cell, kit: Kit) -> tuple[float, float]:
    """Left and right edge of a cell's boundary box."""
    shapes = shapes_by_layer(cell).get(kit.layer("boundary"), [])
    if len(shapes) != 1:
        raise LayoutError(f"cell {cell.name} has {len(shapes)} boundary shapes, not one")
    (left, _), (right, _) = shapes[0].bounding_box()
    return left, right


def edge_problems(layout: gdstk.Cell | Path | str, kit: Kit) -> list[str]:
    """Shapes that come nearer to the cell's left or right edge than half their spacing rule.

    Two abutting cells then keep the full spacing between their shapes of
    these layers. Taps that run across the whole row are held to the same
    margin.
    """
    cell = layout if isinstance(layout, gdstk.Cell) else read_top_cell(layout)
    left, right = cell_extent(cell, kit)
    shapes = shapes_by_layer(cell)
    problems = []
    for what, (names, rule) in KEPT_CLEAR.items():
        margin = kit.rule(rule) / 2
        layers = [kit.layer(name) for name in names if name in kit.layers]
        if not layers:
            raise LayoutError(f"kit {kit.name} has no {what} layer among {', '.join(names)}")
        for layer in layers:
            for polygon in shapes.get(layer, []):
                (low, _), (high, _) = polygon.bounding_box()
                # Allow half a grid step of rounding
                slack = kit.grid / 2
                if low - left < margin - slack:
                    problems.append(f"{what} at x = {low:.3f} um lies {low - left:.3f} um from the left edge, "
                                    f"under {margin:.3f} um")
                if right - high < margin - slack:
                    problems.append(f"{what} at x = {high:.3f} um lies {right - high:.3f} um from the right edge, "
                                    f"under {margin:.3f} um")
    return problems


def endcap_problems(layout: gdstk.Cell | Path | str, kit: Kit, columns: int = 1) -> list[str]:
    """Gates whose poly runs past their diffusion toward the nearer column edge further than the kit's endcap.

    A longer endcap widens the cell pitch or reaches into the next cell,
    and neither DRC nor LVS of an abutted row sees it. A cell several pair
    columns wide is judged column by column.
    """
    if isinstance(columns, bool) or not isinstance(columns, int) or columns < 1:
        raise LayoutError(f"a cell is at least one column wide, got {columns!r}")
    cell = layout if isinstance(layout, gdstk.Cell) else read_top_cell(layout)
    left, right = cell_extent(cell, kit)
    pitch = (right - left) / columns
    shapes = shapes_by_layer(cell)
    poly_names, _ = KEPT_CLEAR["poly"]
    poly = [polygon for name in poly_names if name in kit.layers for polygon in shapes.get(kit.layer(name), [])]
    diffusion = [polygon for name in ("diff", "activ") if name in kit.layers
                 for polygon in shapes.get(kit.layer(name), [])]
    endcap = kit.rule("poly_extend_diff")
    problems = []

    # Cut each transistor's gate band out of the poly
    for region in diffusion:
        (d_left, d_bottom), (d_right, d_top) = region.bounding_box()
        gates = gdstk.boolean(poly, [region], "and")
        for gate in gates:
            (_, g_bottom), (_, g_top) = gate.bounding_box()
            if g_top - g_bottom <= 0:
                continue
            band = gdstk.rectangle((left - 1.0, g_bottom), (right + 1.0, g_top))
            for piece in gdstk.boolean(poly, [band], "and"):
                (p_left, _), (p_right, _) = piece.bounding_box()
                if p_right < d_left or p_left > d_right:
                    continue

                # Judge the side toward the nearer edge of the diffusion's column
                middle = (d_left + d_right) / 2
                column = min(columns - 1, max(0, int((middle - left) // pitch)))
                outer_left = middle < left + (column + 0.5) * pitch
                reach = d_left - p_left if outer_left else p_right - d_right
                if reach > endcap + kit.grid / 2:
                    side = "left" if outer_left else "right"
                    problems.append(f"gate at y = {(g_bottom + g_top) / 2:.3f} um runs {reach:.3f} um past its "
                                    f"diffusion to the {side}, over the {endcap:.3f} um endcap")
    return problems

"""Tap guard rings."""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from ..kits import KitError
from .drawer import Drawer

# Conductors closed around the ring
# The local interconnect of SKY130 is closed as well as the metal, because the
# landings of two strips that meet at a corner can end under li spacing.
CONDUCTORS = ("li", "metal1")
CUTS = ("licon", "mcon", "cont")


@dataclass(frozen=True)
class Ring:
    """Where a guard ring lies.

    Outer is the outer edge of the tap and inner the clear box inside it,
    which is the caller's box grown by a grid step at the right or the top
    where that side is an odd number of grid steps long. Metal holds the
    bottom, top, left and right metal1 boxes, which overlap at the
    corners. Well is the n-well of an "ntap" ring.
    """

    kind: str
    outer: db.DBox
    inner: db.DBox
    metal: tuple[db.DBox, db.DBox, db.DBox, db.DBox]
    well: db.DBox | None


def draw_guard_ring(drawer: Drawer, cell: db.Cell, kind: str, inner: db.DBox) -> Ring:
    """Draw a closed, contacted tap ring whose tap begins at the edge of inner.

    A "ptap" ring taps the substrate. An "ntap" ring taps the n-well
    that it draws over itself and everything inside it. The tap's
    implant reaches into inner by the kit's enclosure of the tap, which
    the caller's spacing has to allow for.
    """
    if kind not in ("ptap", "ntap"):
        raise KitError(f"guard ring kind '{kind}' is neither ptap nor ntap")
    kit = drawer.kit
    inner = drawer.snapped(inner)
    if inner.width() <= 0 or inner.height() <= 0:
        raise KitError(f"a guard ring needs a clear box of some width and height, got {inner}")

    # Round the clear box up to an even number of grid steps
    # The SKY130 drawer centres contacts on their strip, which puts them half a
    # step off the grid on a strip of an odd number of steps.
    steps = [round(size / kit.grid) % 2 for size in (inner.width(), inner.height())]
    inner = drawer.snapped(db.DBox(inner.left, inner.bottom, inner.right + steps[0] * kit.grid,
                                   inner.top + steps[1] * kit.grid))
    height = kit.snap(kit.rule("tap_height"))
    outer = inner.enlarged(height, height)

    # Place the bottom and top strips across the ring, and the sides turned between them
    sides = {
        "bottom": (db.DTrans(outer.left, outer.bottom), outer.width()),
        "top": (db.DTrans(outer.left, inner.top), outer.width()),
        "left": (db.DTrans(db.DTrans.R90, inner.left, inner.bottom), inner.height()),
        "right": (db.DTrans(db.DTrans.R90, outer.right, inner.bottom), inner.height()),
    }

    # Draw each strip lying flat in a scratch cell, then flatten it in place
    # The SKY130 drawer lays contacts along a strip's length only, so a side
    # is drawn as a bottom strip and turned a quarter.
    conductors = [name for name in CONDUCTORS if name in kit.layers]
    cuts = [name for name in CUTS if name in kit.layers]
    extents: dict[str, dict[str, db.DBox]] = {}
    insets: dict[str, float] = {}
    for side, (placement, length) in sides.items():
        scratch = drawer.layout.create_cell(f"{cell.name}_{side}")
        drawer.tap(scratch, kind, db.DBox(0.0, 0.0, length, height))
        extents[side] = {name: scratch.dbbox(drawer.index(name)).transformed(placement) for name in conductors}

        # Drop a side's end contacts that come within contact space of the corner contacts
        # The drawer centres the contacts along a strip, so an end contact of a
        # side can lie as near the corner as the strip's end enclosure.
        for name in cuts:
            shapes = scratch.shapes(drawer.index(name))
            if side == "bottom":
                insets[name] = height - scratch.dbbox(drawer.index(name)).top
            elif side in ("left", "right"):
                clear = kit.snap(kit.rule(f"{name}_space") - insets[name])
                for shape in [shape for shape in shapes.each()
                              if shape.dbox.left < clear or shape.dbox.right > length - clear]:
                    shapes.erase(shape)
        cell.insert(db.DCellInstArray(scratch.cell_index(), placement)).flatten()
        drawer.layout.delete_cell(scratch.cell_index())

    # Close each conductor over the four strips
    boxes = {}
    for name in conductors:
        bottom, top, left, right = (extents[side][name] for side in sides)
        edge = bottom + top + left + right
        boxes[name] = tuple(drawer.box(cell, name, box) for box in (
            db.DBox(edge.left, edge.bottom, edge.right, bottom.top),
            db.DBox(edge.left, top.bottom, edge.right, edge.top),
            db.DBox(edge.left, edge.bottom, left.right, edge.top),
            db.DBox(right.left, edge.bottom, edge.right, edge.top),
        ))

    # Cover an n-type ring and its inside with n-well
    well = None
    if kind == "ntap":
        enclose = kit.snap(kit.rule("nwell_enclose_ntap"))
        well = drawer.well(cell, outer.enlarged(enclose, enclose))
    return Ring(kind=kind, outer=outer, inner=inner, metal=boxes["metal1"], well=well)

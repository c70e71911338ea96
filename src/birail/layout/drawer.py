"""Drawing interface shared by both kits."""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from ..kits import Kit


@dataclass
class Terminals:
    """Where a drawn transistor can be reached.

    The gate runs horizontally and the diffusion vertically. The source
    lies below the gate and the drain above it.
    """

    gate: db.DBox
    source: db.DBox
    drain: db.DBox
    diffusion: db.DBox


class Drawer:
    """Kit-independent metal, via and label drawing.

    Each kit adds its own transistors, taps and poly contacts.
    """

    def __init__(self, kit: Kit, layout: db.Layout):
        self.kit = kit
        self.layout = layout
        self.layout.dbu = 0.001

    def index(self, name: str) -> int:
        layer, datatype = self.kit.layer(name)
        return self.layout.layer(layer, datatype)

    def box(self, cell: db.Cell, layer: str, box: db.DBox) -> db.DBox:
        box = self.snapped(box)
        cell.shapes(self.index(layer)).insert(box)
        return box

    def snapped(self, box: db.DBox) -> db.DBox:
        snap = self.kit.snap
        return db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))

    def metal(self, cell: db.Cell, level: int, box: db.DBox) -> db.DBox:
        return self.box(cell, f"metal{level}", box)

    def via1_cut(self, cell: db.Cell, x: float, y: float) -> db.DBox:
        half = self.kit.rule("via1_size") / 2
        return self.box(cell, "via1", db.DBox(x - half, y - half, x + half, y + half))

    def via1_pads(self, cell: db.Cell, x: float, y: float) -> tuple[db.DBox, db.DBox]:
        """Draw the metal pads of a via1; metal1 is long in x and metal2 long in y."""
        rule = self.kit.rule
        half = rule("via1_size") / 2
        m1_side, m1_end = rule("metal1_enclose_via1"), rule("metal1_enclose_via1_end")
        m2_side, m2_end = rule("metal2_enclose_via1"), rule("metal2_enclose_via1_end")
        m1 = db.DBox(x - half - m1_end, y - half - m1_side, x + half + m1_end, y + half + m1_side)
        m2 = db.DBox(x - half - m2_side, y - half - m2_end, x + half + m2_side, y + half + m2_end)
        return self.metal(cell, 1, m1), self.metal(cell, 2, m2)

    def via1(self, cell: db.Cell, x: float, y: float) -> tuple[db.DBox, db.DBox]:
        self.via1_cut(cell, x, y)
        return self.via1_pads(cell, x, y)

    def pin(self, cell: db.Cell, level: int, name: str, box: db.DBox) -> None:
        """Mark a port with a pin shape and a label on metal."""
        box = self.snapped(box)
        cell.shapes(self.index(f"metal{level}_pin")).insert(box)
        cell.shapes(self.index(f"metal{level}_label")).insert(db.DText(name, db.DTrans(box.center().x, box.center().y)))

    # Kit-specific parts

    def mos(self, cell: db.Cell, kind: str, width: float, length: float, x: float, y: float) -> Terminals:
        """Draw a transistor with its diffusion centred on x and its gate centred on y."""
        raise NotImplementedError

    def poly_contact(self, cell: db.Cell, x: float, y: float) -> tuple[db.DBox, db.DBox]:
        """Draw a contact from poly to metal1 centred on (x, y); returns the poly pad and the metal1 pad."""
        raise NotImplementedError

    def poly(self, cell: db.Cell, box: db.DBox) -> db.DBox:
        raise NotImplementedError

    def tap(self, cell: db.Cell, kind: str, box: db.DBox) -> db.DBox:
        """Draw a substrate tap ("ptap") or a well tap ("ntap") filling box; returns its metal1 strip."""
        raise NotImplementedError

    def implant(self, cell: db.Cell, kind: str, box: db.DBox) -> None:
        """Cover box with the implant of "nmos" or "pmos" diffusion, where the kit draws one."""
        raise NotImplementedError

    def implant_band(self, cell: db.Cell, kind: str, box: db.DBox, left: float, right: float) -> None:
        """Cover box with its implant, stretched from left to right so that neighbouring cells share it."""
        raise NotImplementedError

    def well(self, cell: db.Cell, box: db.DBox) -> db.DBox:
        """Draw the n-well that holds PMOS devices and well taps."""
        raise NotImplementedError

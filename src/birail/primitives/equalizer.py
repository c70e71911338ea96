"""Equalize switch."""
from __future__ import annotations

from dataclasses import dataclass

import hdl21 as h
import klayout.db as db

from ..kits import Kit, KitError
from ..layout.assembly import draw_bit_line_cell
from .common import Sizes, body_net, drawer_for, module

GATES = {"nmos": "EQ", "pmos": "EQB"}


@dataclass(frozen=True)
class Equalizer:
    """One switch across a bit-line pair, on the pair's pitch."""

    kind: str
    sizes: Sizes

    def check(self, kit: Kit) -> None:
        if self.kind not in GATES:
            raise KitError(f"equalizer kind '{self.kind}' is not nmos or pmos")
        self.sizes.check(kit, self.kind)

    @property
    def ports(self) -> list[str]:
        return ["BL", "BLB", "EQ", "EQB", "VSS", "VDD"]

    def schematic(self, kit: Kit, name: str) -> h.Module:
        self.check(kit)
        cell = module(name, self.ports)
        gate = getattr(cell, GATES[self.kind])
        body = getattr(cell, body_net(self.kind))
        cell.add(kit.mos(self.kind, self.sizes.width, self.sizes.length)(d=cell.BL, g=gate, s=cell.BLB, b=body),
                 name="a")
        return cell

    def layout(self, kit: Kit, name: str) -> db.Layout:
        self.check(kit)
        layout = db.Layout()
        drawer = drawer_for(kit, layout)
        draw_bit_line_cell(drawer, name, "equalizer", GATES, [self.kind], self.sizes.width, self.sizes.length)
        return layout

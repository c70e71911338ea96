"""Programmable cell pair."""
from __future__ import annotations

from dataclasses import dataclass

import hdl21 as h
import klayout.db as db

from ..kits import Kit, KitError
from ..layout.assembly import draw_bit_line_cell
from .common import Sizes, body_net, drawer_for, module

GATES = {"nmos": "WL", "pmos": "WLB"}


@dataclass(frozen=True)
class CellPair:
    """Two cell devices on one bit-line pair.

    Device A joins the pair's high line to the link above, device B its
    low line to the link below. Data 1 makes BL the high line. A link
    cell pair makes each device a transmission gate.
    """

    kind: str
    data: int
    sizes: Sizes

    def check(self, kit: Kit) -> None:
        if self.kind not in ("nmos", "pmos", "link"):
            raise KitError(f"cell pair kind '{self.kind}' is not nmos, pmos or link")
        if isinstance(self.data, bool) or self.data not in (0, 1):
            raise KitError(f"cell pair data must be 0 or 1, got {self.data!r}")
        for kind in self.kinds:
            self.sizes.check(kit, kind)

    @property
    def kinds(self) -> list[str]:
        return ["nmos", "pmos"] if self.kind == "link" else [self.kind]

    @property
    def devices(self) -> list[str]:
        """The kind of every device, one entry a device."""
        return [kind for kind in self.kinds for _ in ("a", "b")]

    @property
    def ports(self) -> list[str]:
        return ["BL", "BLB", "UP", "DN", "WL", "WLB", "VSS", "VDD"]

    def schematic(self, kit: Kit, name: str) -> h.Module:
        self.check(kit)
        cell = module(name, self.ports)
        high, low = (cell.BL, cell.BLB) if self.data == 1 else (cell.BLB, cell.BL)
        for kind in self.kinds:
            gate = getattr(cell, GATES[kind])
            body = getattr(cell, body_net(kind))
            suffix = kind[0]
            cell.add(kit.mos(kind, self.sizes.width, self.sizes.length)(d=high, g=gate, s=cell.UP, b=body),
                     name=f"a{suffix}")
            cell.add(kit.mos(kind, self.sizes.width, self.sizes.length)(d=low, g=gate, s=cell.DN, b=body),
                     name=f"b{suffix}")
        return cell

    def draw(self, kit: Kit, drawer, name: str) -> db.Cell:
        self.check(kit)
        return draw_bit_line_cell(drawer, name, "pair", GATES, self.kinds, self.sizes.width, self.sizes.length,
                                  self.data)

    def layout(self, kit: Kit, name: str) -> db.Layout:
        layout = db.Layout()
        self.draw(kit, drawer_for(kit, layout), name)
        return layout

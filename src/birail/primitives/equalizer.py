"""Equalize switch."""
from __future__ import annotations

from dataclasses import dataclass

import hdl21 as h
import klayout.db as db

from ..kits import Kit, KitError
from ..layout.assembly import draw_bit_line_cell
from .common import Sizes, body_net, drawer_for, module

GATES = {"nmos": "EQ", "pmos": "EQB"}
COLUMNS = ("a", "b")


@dataclass(frozen=True)
class Equalizer:
    """Switches across a bit-line pair, on the pair's pitch.

    Each device row holds one switch in column A, or two side by side when
    both columns are used. Every equalizer of a kit is drawn with the same
    slots, so that the equalizer row abuts without new wiring.
    """

    sizes: Sizes
    nmos_rows: int = 0
    pmos_rows: int = 0
    both_columns: bool = False
    slots: tuple[int, int] = (1, 1)

    @property
    def rows(self) -> dict[str, int]:
        return {"nmos": self.nmos_rows, "pmos": self.pmos_rows}

    @property
    def kinds(self) -> list[str]:
        return [kind for kind, count in self.rows.items() if count]

    @property
    def devices(self) -> list[str]:
        """The kind of every device, one entry a device."""
        return [kind for kind, count in self.rows.items() for _ in range(count * self.columns)]

    @property
    def columns(self) -> int:
        return 2 if self.both_columns else 1

    def check(self, kit: Kit) -> None:
        for kind, count, slot in (("nmos", self.nmos_rows, self.slots[0]), ("pmos", self.pmos_rows, self.slots[1])):
            if isinstance(count, bool) or not isinstance(count, int) or not 0 <= count <= slot:
                raise KitError(f"an equalizer holds 0 to {slot} {kind} rows, got {count!r}")
        if not self.kinds:
            raise KitError("an equalizer needs at least one device row")
        for kind in self.kinds:
            self.sizes.check(kit, kind)

    @property
    def ports(self) -> list[str]:
        return ["BL", "BLB", "EQ", "EQB", "VSS", "VDD"]

    def schematic(self, kit: Kit, name: str) -> h.Module:
        self.check(kit)
        cell = module(name, self.ports)
        single = len(self.devices) == 1
        for kind in self.kinds:
            gate = getattr(cell, GATES[kind])
            body = getattr(cell, body_net(kind))
            for row in range(self.rows[kind]):
                for column in COLUMNS[:self.columns]:
                    device = kit.mos(kind, self.sizes.width, self.sizes.length)
                    cell.add(device(d=cell.BL, g=gate, s=cell.BLB, b=body),
                             name="a" if single else f"{kind[0]}{row}{column}")
        return cell

    def draw(self, kit: Kit, drawer, name: str) -> db.Cell:
        self.check(kit)
        return draw_bit_line_cell(drawer, name, "equalizer", GATES, self.kinds, self.sizes.width,
                                  self.sizes.length, rows=self.rows,
                                  slots={"nmos": self.slots[0], "pmos": self.slots[1]},
                                  both_columns=self.both_columns)

    def layout(self, kit: Kit, name: str) -> db.Layout:
        layout = db.Layout()
        self.draw(kit, drawer_for(kit, layout), name)
        return layout

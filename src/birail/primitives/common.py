"""Parameters and drawing shared by the primitives."""
from __future__ import annotations

from dataclasses import dataclass

import hdl21 as h
import klayout.db as db

from ..kits import Kit, KitError


@dataclass(frozen=True)
class Sizes:
    """Channel width and length in um."""

    width: float
    length: float

    def check(self, kit: Kit, kind: str) -> None:
        kit.check_size(kind, self.width, self.length)


def drawer_for(kit: Kit, layout: db.Layout):
    """The kit's own drawing class."""
    if kit.name == "sky130":
        from ..layout.sky130 import Sky130Drawer
        return Sky130Drawer(kit, layout)
    if kit.name == "sg13g2":
        from ..layout.sg13g2 import Sg13g2Drawer
        return Sg13g2Drawer(kit, layout)
    raise KitError(f"kit {kit.name} has no drawing class")


def module(name: str, ports: list[str]) -> h.Module:
    """An empty Hdl21 module with these ports, in this order."""
    cell = h.Module(name=name)
    for port in ports:
        cell.add(h.Inout(name=port))
    return cell


def body_net(kind: str) -> str:
    return {"nmos": "VSS", "pmos": "VDD"}[kind]

"""Guard ring."""
from __future__ import annotations

from dataclasses import dataclass, field

import hdl21 as h
import klayout.db as db

from ..kits import Kit, KitError
from ..layout.guarded import Device, draw_guarded_rows
from .common import Sizes, body_net, drawer_for, module

DEVICES = {"ptap": "nmos", "ntap": "pmos"}


@dataclass(frozen=True)
class GuardRing:
    """A closed tap ring sized to the transistor it guards.

    A substrate-tap ring guards an NMOS device and a well-tap ring a PMOS
    device, each tied to the ring's rail as its body. The ring is signed
    off around a device, since LVS has nothing to compare in a ring alone,
    and the device shows that the ring is its body contact. The device of
    1 by 0.5 um is a default.
    """

    kind: str = "ptap"
    device: Sizes = field(default_factory=lambda: Sizes(1.0, 0.5))

    @property
    def device_kind(self) -> str:
        return DEVICES[self.kind]

    @property
    def ports(self) -> list[str]:
        return ["D", "G", "S", body_net(self.device_kind)]

    def check(self, kit: Kit) -> None:
        if self.kind not in DEVICES:
            raise KitError(f"guard ring kind '{self.kind}' is neither ptap nor ntap")
        self.device.check(kit, self.device_kind)

    def schematic(self, kit: Kit, name: str) -> h.Module:
        self.check(kit)
        cell = module(name, self.ports)
        device = kit.mos(self.device_kind, self.device.width, self.device.length)
        cell.add(device(d=cell.D, g=cell.G, s=cell.S, b=getattr(cell, body_net(self.device_kind))), name="guarded")
        return cell

    def draw(self, kit: Kit, drawer, name: str) -> db.Cell:
        self.check(kit)
        guarded = Device("guarded", self.device_kind, self.device.width, self.device.length, "S", "G", "D")
        return draw_guarded_rows(drawer, name, [[guarded]], self.ports)

    def layout(self, kit: Kit, name: str) -> db.Layout:
        layout = db.Layout()
        self.draw(kit, drawer_for(kit, layout), name)
        return layout

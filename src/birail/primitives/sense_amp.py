"""Latch sense amplifier."""
from __future__ import annotations

from dataclasses import dataclass, replace

import hdl21 as h
import klayout.db as db

from ..kits import Kit, KitError
from ..layout.guarded import Device, draw_guarded_rows
from .common import Sizes, body_net, drawer_for, module

OTHER = {"nmos": "pmos", "pmos": "nmos"}
MATCHED = (("INP", "INN"), ("OUTP", "OUTN"), ("X", "Y"))


@dataclass(frozen=True)
class SenseAmpSizes:
    """Device sizes in um; the input pair's width is that of one finger."""

    input: Sizes
    latch: Sizes
    load: Sizes
    reset: Sizes
    tail: Sizes
    short: Sizes


@dataclass(frozen=True)
class SenseAmp:
    """Clocked latch whose inputs are the gates of its input pair.

    The NMOS type takes inputs above VCC/2 on an NMOS pair; its outputs
    rest at VDD while SAE is low, and OUTN falls when INP is the higher
    input. The PMOS type is its mirror, with a PMOS pair, outputs resting
    at VSS while SAEB is high, and OUTP rising when INP is the higher
    input. Each input device is two fingers in the order ABBA, with a
    dummy at each end of every row. The right half of each matched group
    is drawn mirrored, so that its wiring mirrors the left half's. The
    input short is one device of the load's type. A low-threshold amplifier draws its whole input row with
    the kit's low-threshold devices.
    """

    kind: str
    sizes: SenseAmpSizes
    low_threshold: bool = False

    @property
    def enable(self) -> str:
        return {"nmos": "SAE", "pmos": "SAEB"}[self.kind]

    @property
    def short(self) -> str:
        return {"nmos": "SHORTB", "pmos": "SHORT"}[self.kind]

    @property
    def ports(self) -> list[str]:
        return ["INP", "INN", self.short, self.enable, "OUTP", "OUTN", "VDD", "VSS"]

    def check(self, kit: Kit) -> None:
        if self.kind not in OTHER:
            raise KitError(f"sense amplifier kind '{self.kind}' is neither nmos nor pmos")
        for device in self.devices:
            kit.check_size(device.kind, device.width, device.length, device.low_threshold)

    @property
    def rows(self) -> list[list[Device]]:
        """The input row and the load row, left to right as drawn."""
        kind, load = self.kind, OTHER[self.kind]
        sizes = self.sizes
        rail, load_rail = body_net(kind), body_net(load)

        def device(name: str, device_kind: str, size: Sizes, bottom: str, gate: str, top: str,
                   mirrored: bool = False) -> Device:
            return Device(name, device_kind, size.width, size.length, bottom, gate, top, mirrored=mirrored)

        def dummy(name: str, device_kind: str, size: Sizes, mirrored: bool = False) -> Device:
            net = body_net(device_kind)
            return device(name, device_kind, size, net, net, net, mirrored)

        # Mirror the right half of each group about its centre
        inputs = [
            dummy("dummy_input_left", kind, sizes.input),
            device("input_a_left", kind, sizes.input, "TAIL", "INP", "X"),
            device("input_b_left", kind, sizes.input, "TAIL", "INN", "Y"),
            device("input_b_right", kind, sizes.input, "TAIL", "INN", "Y", True),
            device("input_a_right", kind, sizes.input, "TAIL", "INP", "X", True),
            dummy("dummy_input_right", kind, sizes.input, True),
            dummy("dummy_latch_left", kind, sizes.latch),
            device("latch_x", kind, sizes.latch, "X", "OUTP", "OUTN"),
            device("latch_y", kind, sizes.latch, "Y", "OUTN", "OUTP", True),
            dummy("dummy_latch_right", kind, sizes.latch, True),
            device("tail", kind, sizes.tail, rail, self.enable, "TAIL"),
            dummy("dummy_tail", kind, sizes.tail),
        ]
        loads = [
            dummy("dummy_load_left", load, sizes.load),
            device("reset_x", load, sizes.reset, load_rail, self.enable, "X"),
            device("load_x", load, sizes.load, load_rail, "OUTP", "OUTN"),
            device("reset_outn", load, sizes.reset, load_rail, self.enable, "OUTN"),
            device("reset_outp", load, sizes.reset, load_rail, self.enable, "OUTP", True),
            device("load_y", load, sizes.load, load_rail, "OUTN", "OUTP", True),
            device("reset_y", load, sizes.reset, load_rail, self.enable, "Y", True),
            dummy("dummy_load_right", load, sizes.load, True),
            device("short", load, sizes.short, "INP", self.short, "INN"),
            dummy("dummy_short", load, sizes.short),
        ]
        if self.low_threshold:
            inputs = [replace(device, low_threshold=True) for device in inputs]
        return [inputs, loads]

    @property
    def devices(self) -> list[Device]:
        return [device for row in self.rows for device in row]

    def schematic(self, kit: Kit, name: str) -> h.Module:
        self.check(kit)
        cell = module(name, self.ports)
        for net in ("TAIL", "X", "Y"):
            cell.add(h.Signal(name=net))
        for device in self.devices:
            nets = {"s": device.bottom, "g": device.gate, "d": device.top, "b": body_net(device.kind)}
            connections = {terminal: getattr(cell, net) for terminal, net in nets.items()}
            model = kit.mos(device.kind, device.width, device.length, device.low_threshold)
            cell.add(model(**connections), name=device.name)
        return cell

    def draw(self, kit: Kit, drawer, name: str) -> db.Cell:
        self.check(kit)
        return draw_guarded_rows(drawer, name, self.rows, self.ports, MATCHED)

    def layout(self, kit: Kit, name: str) -> db.Layout:
        layout = db.Layout()
        self.draw(kit, drawer_for(kit, layout), name)
        return layout

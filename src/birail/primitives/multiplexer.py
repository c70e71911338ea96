"""4-to-2 pass multiplexer."""
from __future__ import annotations

from dataclasses import dataclass

import hdl21 as h
import klayout.db as db

from ..kits import Kit, KitError
from ..layout.multiplexer import MultiplexerRow, draw_multiplexer
from .common import Sizes, body_net, drawer_for, module

OTHER = {"nmos": "pmos", "pmos": "nmos"}

# Pairs of each type, left to right as the array holds them
PAIRS = {"pmos": (1, 2), "nmos": (3, 4)}
STEP_A = {"pmos": 1, "nmos": 4}
INNER = {"pmos": 2, "nmos": 3}


def select(kind: str, step: str) -> str:
    """The gate net that turns a device of this kind on in step A or B."""
    return f"SEL{step}" if kind == "nmos" else f"SEL{step}_B"


@dataclass(frozen=True)
class Multiplexer:
    """Pass devices that take one of two pairs to the two inputs of a sense amplifier.

    The PMOS type passes pairs 1 and 2 and the NMOS type pairs 3 and 4, on
    the array's column pitch. Each pair has two devices, one from BL to
    OUTP and one from BLB to OUTN. Step A passes pair 1 or pair 4, and
    step B the inner pair, pair 2 or pair 3. The inner pair may also carry
    devices of the other type in parallel on the other select.
    """

    kind: str
    sizes: Sizes
    inner_parallel: bool = False

    @property
    def pairs(self) -> tuple[int, int]:
        return PAIRS[self.kind]

    def step(self, pair: int) -> str:
        return "A" if pair == STEP_A[self.kind] else "B"

    @property
    def selects(self) -> list[str]:
        names = [select(self.kind, "A"), select(self.kind, "B")]
        if self.inner_parallel:
            names.append(select(OTHER[self.kind], "B"))
        return names

    @property
    def ports(self) -> list[str]:
        lines = [f"{side}{pair}" for pair in self.pairs for side in ("BL", "BLB")]
        return [*lines, *self.selects, "OUTP", "OUTN", "VSS", "VDD"]

    def check(self, kit: Kit) -> None:
        if self.kind not in OTHER:
            raise KitError(f"multiplexer kind '{self.kind}' is neither nmos nor pmos")
        for kind in self.kinds:
            self.sizes.check(kit, kind)

    @property
    def kinds(self) -> list[str]:
        return [self.kind, OTHER[self.kind]] if self.inner_parallel else [self.kind]

    @property
    def rows(self) -> list[MultiplexerRow]:
        """Each device row with the gate of every column that it fills."""
        rows = [MultiplexerRow(self.kind, tuple(select(self.kind, self.step(pair)) for pair in self.pairs))]
        if self.inner_parallel:
            gates = tuple(select(OTHER[self.kind], "B") if pair == INNER[self.kind] else None
                          for pair in self.pairs)
            rows.append(MultiplexerRow(OTHER[self.kind], gates))
        return rows

    @property
    def devices(self) -> list[str]:
        """The kind of every device, one entry a device."""
        return [row.kind for row in self.rows for gate in row.gates if gate for _ in ("BL", "BLB")]

    def schematic(self, kit: Kit, name: str) -> h.Module:
        self.check(kit)
        cell = module(name, self.ports)
        for row in self.rows:
            body = getattr(cell, body_net(row.kind))
            for pair, gate in zip(self.pairs, row.gates):
                if gate is None:
                    continue
                suffix = f"{pair}{row.kind[0]}"
                device = kit.mos(row.kind, self.sizes.width, self.sizes.length)
                cell.add(device(d=getattr(cell, f"BL{pair}"), g=getattr(cell, gate), s=cell.OUTP, b=body),
                         name=f"a{suffix}")
                device = kit.mos(row.kind, self.sizes.width, self.sizes.length)
                cell.add(device(d=cell.OUTN, g=getattr(cell, gate), s=getattr(cell, f"BLB{pair}"), b=body),
                         name=f"b{suffix}")
        return cell

    def draw(self, kit: Kit, drawer, name: str) -> db.Cell:
        self.check(kit)
        return draw_multiplexer(drawer, name, self.pairs, self.rows, self.sizes.width, self.sizes.length)

    def layout(self, kit: Kit, name: str) -> db.Layout:
        layout = db.Layout()
        self.draw(kit, drawer_for(kit, layout), name)
        return layout

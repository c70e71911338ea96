"""Signed-off primitive cells."""
from __future__ import annotations

from ..kits import Kit, KitError
from .cell_pair import CellPair
from .common import Sizes
from .equalizer import Equalizer

# Device sizes in um
SIZES = {
    "sky130": {"cell": Sizes(0.84, 0.15), "equalizer": Sizes(0.84, 0.15)},
    "sg13g2": {"cell": Sizes(0.60, 0.13), "equalizer": Sizes(0.60, 0.13)},
}


def cells(kit: Kit) -> dict[str, CellPair | Equalizer]:
    """Every signed-off cell of a kit, by name."""
    try:
        sizes = SIZES[kit.name]
    except KeyError:
        raise KitError(f"no primitive sizes for kit {kit.name}") from None
    table: dict[str, CellPair | Equalizer] = {}
    for kind in ("nmos", "pmos", "link"):
        for data in (1, 0):
            table[f"cell_pair_{kind}_data{data}"] = CellPair(kind, data, sizes["cell"])
    for kind in ("nmos", "pmos"):
        table[f"equalizer_{kind}"] = Equalizer(kind, sizes["equalizer"])
    return table


def cell(kit: Kit, name: str) -> CellPair | Equalizer:
    table = cells(kit)
    if name not in table:
        raise KitError(f"kit {kit.name} has no cell '{name}'; its cells are {', '.join(table)}")
    return table[name]

"""Signed-off primitive cells."""
from __future__ import annotations

from ..kits import Kit, KitError
from .array_tile import ArrayTile
from .cell_pair import CellPair
from .common import Sizes
from .equalizer import Equalizer

Primitive = CellPair | Equalizer | ArrayTile

# Device sizes in um
SIZES = {
    "sky130": {"cell": Sizes(0.84, 0.15), "equalizer": Sizes(0.84, 0.15)},
    "sg13g2": {"cell": Sizes(0.60, 0.13), "equalizer": Sizes(0.60, 0.13)},
}

# Equalizer rows of each kit
# Pair 2 on SKY130 needs four PMOS and two NMOS switches in parallel to
# equalize within 10 ns at ss_cold, so that kit's equalizer row stacks two
# PMOS rows. Every other inner pair equalizes with the outer pairs' switch.
EQUALIZERS = {
    "sky130": {
        "slots": (1, 2),
        "equalizer_nmos": {"nmos_rows": 1},
        "equalizer_pmos": {"pmos_rows": 1},
        "equalizer_pair2": {"nmos_rows": 1, "pmos_rows": 2, "both_columns": True},
        "equalizer_pair3": {"nmos_rows": 1},
    },
    "sg13g2": {
        "slots": (1, 1),
        "equalizer_nmos": {"nmos_rows": 1},
        "equalizer_pmos": {"pmos_rows": 1},
        "equalizer_pair2": {"pmos_rows": 1},
        "equalizer_pair3": {"nmos_rows": 1},
    },
}


def cells(kit: Kit) -> dict[str, Primitive]:
    """Every signed-off cell of a kit, by name."""
    try:
        sizes = SIZES[kit.name]
    except KeyError:
        raise KitError(f"no primitive sizes for kit {kit.name}") from None
    table: dict[str, Primitive] = {}
    for kind in ("nmos", "pmos", "link"):
        for data in (1, 0):
            table[f"cell_pair_{kind}_data{data}"] = CellPair(kind, data, sizes["cell"])
    equalizers = dict(EQUALIZERS[kit.name])
    slots = equalizers.pop("slots")
    for name, rows in equalizers.items():
        table[name] = Equalizer(sizes["equalizer"], slots=slots, **rows)
    table["array_tile"] = ArrayTile()
    return table


def cell(kit: Kit, name: str) -> Primitive:
    table = cells(kit)
    if name not in table:
        raise KitError(f"kit {kit.name} has no cell '{name}'; its cells are {', '.join(table)}")
    return table[name]

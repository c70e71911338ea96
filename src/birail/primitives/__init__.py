"""Signed-off primitive cells."""
from __future__ import annotations

from ..kits import Kit, KitError
from .array_tile import ArrayTile
from .cell_pair import CellPair
from .common import Sizes
from .equalizer import Equalizer
from .guard_ring import GuardRing
from .multiplexer import Multiplexer
from .sense_amp import SenseAmp, SenseAmpSizes

Primitive = CellPair | Equalizer | ArrayTile | SenseAmp | Multiplexer | GuardRing

# Device sizes in um
SIZES = {
    "sky130": {"cell": Sizes(0.84, 0.15), "equalizer": Sizes(0.84, 0.15)},
    "sg13g2": {"cell": Sizes(0.60, 0.13), "equalizer": Sizes(0.60, 0.13)},
}

# Sense amplifiers of each kit
# Each input device is two fingers of the size given, sized from the kit's
# mismatch data for an estimated offset of 25 mV at 3 sigma. Every other
# device is 1 um wide so that two second-metal stubs fit over it, and at
# least 0.25 um long to keep its leakage down while the clock is stopped.
# The SKY130 PMOS type draws its whole input row with low-threshold
# devices, since the standard PMOS barely conducts at pair 3's level at
# ss_cold. Their larger mismatch asks for a larger input pair.
SENSE_AMPS = {
    "sky130": {
        "nmos": SenseAmp("nmos", SenseAmpSizes(
            input=Sizes(1.5, 0.4), latch=Sizes(2.0, 0.5), load=Sizes(1.0, 0.25),
            reset=Sizes(1.0, 0.25), tail=Sizes(2.0, 0.25), short=Sizes(1.0, 0.25))),
        "pmos": SenseAmp("pmos", SenseAmpSizes(
            input=Sizes(3.5, 0.6), latch=Sizes(2.0, 0.7), load=Sizes(1.0, 0.25),
            reset=Sizes(1.0, 0.25), tail=Sizes(2.0, 0.35), short=Sizes(1.0, 0.25)), low_threshold=True),
    },
    "sg13g2": {
        "nmos": SenseAmp("nmos", SenseAmpSizes(
            input=Sizes(1.25, 0.4), latch=Sizes(2.0, 0.5), load=Sizes(1.0, 0.25),
            reset=Sizes(1.0, 0.25), tail=Sizes(2.0, 0.25), short=Sizes(1.0, 0.25))),
        "pmos": SenseAmp("pmos", SenseAmpSizes(
            input=Sizes(1.5, 0.3), latch=Sizes(1.0, 0.25), load=Sizes(1.0, 0.25),
            reset=Sizes(1.0, 0.25), tail=Sizes(2.0, 0.25), short=Sizes(1.0, 0.25))),
    },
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


# Inner pairs of each kit whose multiplexer devices have a parallel device of the other type
INNER_PARALLEL = {
    "sky130": {"pmos": False, "nmos": False},
    "sg13g2": {"pmos": False, "nmos": False},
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
    for kind, amp in SENSE_AMPS[kit.name].items():
        table[f"sense_amp_{kind}"] = amp
    for kind, parallel in INNER_PARALLEL[kit.name].items():
        table[f"mux4to2_{kind}"] = Multiplexer(kind, sizes["cell"], parallel)
    table["guard_ring"] = GuardRing()
    return table


def cell(kit: Kit, name: str) -> Primitive:
    table = cells(kit)
    if name not in table:
        raise KitError(f"kit {kit.name} has no cell '{name}'; its cells are {', '.join(table)}")
    return table[name]

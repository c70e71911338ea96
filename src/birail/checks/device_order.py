"""Gate nets of a drawn row, read back from the layout."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from ..kits import Kit
from .layout_diff import LayoutError


@dataclass(frozen=True)
class Gate:
    """A transistor found in a layout, by its channel and the label its gate reaches."""

    x: float
    y: float
    width: float
    length: float
    kind: str
    net: str


def read_gates(path: Path | str, cell_name: str, kit: Kit) -> list[Gate]:
    """Every transistor of a cell, left to right and bottom to top, with the labelled net of its gate.

    The gate is followed from its poly through the contact cut, first
    metal, via, second metal and via to the first metal that carries a
    label. A gate that reaches no label, or labels of two nets, fails.
    """
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"layout {path} does not exist")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    if cell is None:
        raise LayoutError(f"layout {path} has no cell '{cell_name}'")

    def region(name: str) -> db.Region:
        number, datatype = kit.layer(name)
        index = layout.find_layer(number, datatype)
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()

    diffusion = region("diff" if "diff" in kit.layers else "activ")
    poly = region("poly" if "poly" in kit.layers else "gatpoly")
    well = region("nwell")
    via, metal1, metal2 = region("via1"), region("metal1"), region("metal2")
    labels = read_labels(layout, cell, kit)

    # Follow each gate to the labels it reaches
    gates = []
    channels = poly & diffusion
    for channel in channels.each():
        box = channel.bbox().to_dtype(layout.dbu)
        single = db.Region(channel)
        wire = poly.interacting(single)
        if "licon" in kit.layers:
            local = region("li").interacting(region("licon").interacting(wire) - diffusion)
            pads = metal1.interacting(region("mcon").interacting(local))
        else:
            pads = metal1.interacting(region("cont").interacting(wire) - diffusion)
        stubs = metal2.interacting(via.interacting(pads))
        reached = metal1.interacting(via.interacting(stubs)) + pads
        nets = {text for text, point in labels if reached.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count()}
        if len(nets) != 1:
            where = f"({box.center().x:.3f}, {box.center().y:.3f})"
            found = ", ".join(sorted(nets)) or "no label"
            raise LayoutError(f"{path}: the gate at {where} reaches {found}")
        kind = "pmos" if well.interacting(single).count() else "nmos"
        gates.append(Gate(round(box.center().x, 4), round(box.center().y, 4), round(box.width(), 4),
                          round(box.height(), 4), kind, nets.pop()))
    return sorted(gates, key=lambda gate: (gate.y, gate.x))


def read_labels(layout: db.Layout, cell: db.Cell, kit: Kit) -> list[tuple[str, db.Point]]:
    """The first-metal labels of a cell and where they stand."""
    labels = []
    number, datatype = kit.layer("metal1_label")
    index = layout.find_layer(number, datatype)
    if index is None:
        return labels
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            labels.append((text.string, db.Point(text.x, text.y)))
        iterator.next()
    return labels

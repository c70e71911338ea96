"""Array tile."""
from __future__ import annotations

from dataclasses import dataclass

import hdl21 as h
import klayout.db as db

from ..kits import Kit, KitError
from .common import drawer_for, module

PAIR_KINDS = ("pmos", "link", "link", "nmos")
EQUALIZERS = ("equalizer_pmos", "equalizer_pair2", "equalizer_pair3", "equalizer_nmos")
CHECKERBOARD = (0b0101, 0b1010)
PIN_LAYERS = ("metal1_pin", "metal1_label", "metal2_pin", "metal2_label", "boundary")


@dataclass(frozen=True)
class Placement:
    """One cell of the tile, its transformation and the tile net of each of its ports."""

    cell: str
    instance: str
    transformation: db.DTrans
    nets: dict[str, str]


@dataclass(frozen=True)
class ArrayTile:
    """Two array rows mirrored about their well tap, and the equalizer row above.

    Row 0 lies at the bottom and row 1 above it, mirrored so that the two
    share the VDD rail. The equalizer row stands on row 1's VSS rail. Bit k
    of a row's word is stored on pair k + 1.
    """

    words: tuple[int, ...] = CHECKERBOARD

    @property
    def pairs(self) -> int:
        return len(PAIR_KINDS)

    def check(self, kit: Kit) -> None:
        if len(self.words) != 2:
            raise KitError(f"an array tile holds two rows, got {len(self.words)} words")
        for word in self.words:
            if isinstance(word, bool) or not isinstance(word, int) or not 0 <= word < 1 << self.pairs:
                raise KitError(f"a word of the tile is 0 to {(1 << self.pairs) - 1}, got {word!r}")

    @property
    def ports(self) -> list[str]:
        lines = [f"{side}{pair}" for pair in range(1, self.pairs + 1) for side in ("BL", "BLB")]
        links = [f"ROW{row}_LINK{link}" for row in range(2) for link in range(1, self.pairs)]
        lines_of_rows = [f"{gate}{row}" for row in range(2) for gate in ("WL", "WLB")]
        return [*lines, "VBL", *links, *lines_of_rows, "EQ", "EQB", "VSS", "VDD"]

    def data(self, row: int, pair: int) -> int:
        return (self.words[row] >> (pair - 1)) & 1

    def placements(self, height: float = 0.0, width: float = 0.0) -> list[Placement]:
        """Every cell of the tile, row by row, with its place for a cell height and width."""
        placed = []
        for row in range(2):
            links = ["VBL", *(f"ROW{row}_LINK{link}" for link in range(1, self.pairs)), "VSS"]

            # Mirror row 1 onto row 0's VDD rail
            for pair in range(1, self.pairs + 1):
                x = (pair - 1) * width
                where = db.DTrans(x, 0.0) if row == 0 else db.DTrans(db.DTrans.M0, x, 2 * height)
                nets = {"BL": f"BL{pair}", "BLB": f"BLB{pair}", "UP": links[pair - 1], "DN": links[pair],
                        "WL": f"WL{row}", "WLB": f"WLB{row}", "VSS": "VSS", "VDD": "VDD"}
                name = f"cell_pair_{PAIR_KINDS[pair - 1]}_data{self.data(row, pair)}"
                placed.append(Placement(name, f"row{row}_pair{pair}", where, nets))

        # Stand the equalizers on row 1's VSS rail
        for pair in range(1, self.pairs + 1):
            nets = {"BL": f"BL{pair}", "BLB": f"BLB{pair}", "EQ": "EQ", "EQB": "EQB", "VSS": "VSS", "VDD": "VDD"}
            placed.append(Placement(EQUALIZERS[pair - 1], f"equalizer{pair}",
                                    db.DTrans((pair - 1) * width, 2 * height), nets))
        return placed

    def schematic(self, kit: Kit, name: str) -> h.Module:
        from . import cell
        self.check(kit)
        tile = module(name, self.ports)
        modules: dict[str, h.Module] = {}
        for placement in self.placements():
            if placement.cell not in modules:
                modules[placement.cell] = cell(kit, placement.cell).schematic(kit, placement.cell)
            connections = {port: getattr(tile, net) for port, net in placement.nets.items()}
            tile.add(modules[placement.cell](**connections), name=placement.instance)
        return tile

    def layout(self, kit: Kit, name: str) -> db.Layout:
        from . import cell
        self.check(kit)
        layout = db.Layout()
        drawer = drawer_for(kit, layout)
        top = layout.create_cell(name)

        # Draw each cell once
        children: dict[str, db.Cell] = {}
        for placement in self.placements():
            if placement.cell not in children:
                children[placement.cell] = cell(kit, placement.cell).draw(kit, drawer, placement.cell)
        widths = {round(child.dbbox_per_layer(drawer.index("boundary")).width(), 6) for child in children.values()}
        if len(widths) != 1:
            raise KitError(f"the tile's cells have different widths {sorted(widths)} um")
        width = widths.pop()
        pair_cell = children[self.placements()[0].cell]
        height = pair_cell.dbbox_per_layer(drawer.index("boundary")).height()

        # Place the cells and note their ports under tile names
        found: list[tuple[str, str, int, db.DBox]] = []
        for placement in self.placements(height, width):
            child = children[placement.cell]
            top.insert(db.DCellInstArray(child.cell_index(), placement.transformation))
            for port, (level, box) in cell_pins(drawer, child).items():
                found.append((port, placement.nets[port], level, box.transformed(placement.transformation)))

        # Flatten and drop the cells' own pins
        top.flatten(-1, True)
        for layer in PIN_LAYERS:
            top.shapes(drawer.index(layer)).clear()

        # Tie the ladder's ends and the supplies, then label every port
        pins = draw_straps(drawer, top, self.pairs * width, found)
        for _, net, level, box in found:
            pins.setdefault(net, (level, box))
        for net in self.ports:
            if net not in pins:
                raise KitError(f"the tile drew no shape for port {net}")
            level, box = pins[net]
            drawer.pin(top, level, net, box)
        drawer.box(top, "boundary", top.dbbox())
        return layout


def cell_pins(drawer, child: db.Cell) -> dict[str, tuple[int, db.DBox]]:
    """The pin box of each labelled port of a drawn cell."""
    found: dict[str, tuple[int, db.DBox]] = {}
    for level in (1, 2):
        boxes = [shape.dbbox() for shape in child.shapes(drawer.index(f"metal{level}_pin")).each()]
        for shape in child.shapes(drawer.index(f"metal{level}_label")).each():
            text = shape.dtext
            point = db.DPoint(text.x, text.y)
            holders = [box for box in boxes if box.contains(point)]
            if len(holders) != 1:
                raise KitError(f"cell {child.name} label {text.string} lies on {len(holders)} pin shapes")
            found.setdefault(text.string, (level, holders[0]))
    return found


def draw_straps(drawer, top: db.Cell, right: float,
                found: list[tuple[str, str, int, db.DBox]]) -> dict[str, tuple[int, db.DBox]]:
    """Join both rows' VBL and VSS ends and every supply rail with second-metal straps.

    VBL runs down the left edge over the UP ends of pair 1, and VSS down the
    right edge over the DN ends of the last pair, with a via to each VSS rail.
    VDD stands further left, with a via to each VDD rail.
    """
    rule = drawer.kit.rule
    strap = max(rule("metal2_width"), rule("via1_size") + 2 * rule("metal2_enclose_via1"))
    ends = [box for port, net, _, box in found if (port, net) == ("UP", "VBL")]
    bottoms = [box for port, net, _, box in found if (port, net) == ("DN", "VSS")]
    if len(ends) != 2 or len(bottoms) != 2:
        raise KitError(f"the tile has {len(ends)} VBL ends and {len(bottoms)} ladder bottoms, not two each")
    ground, supply = rails(drawer, found, "VSS"), rails(drawer, found, "VDD")

    # Run VBL down the left edge
    vbl = drawer.metal(top, 2, db.DBox(-strap, min(box.bottom for box in ends), 0.0, max(box.top for box in ends)))

    # Run VSS down the right edge
    vss = drawer.metal(top, 2, db.DBox(right, min(box.bottom for box in ground + bottoms),
                                       right + strap, max(box.top for box in ground + bottoms)))
    for rail in ground:
        drawer.metal(top, 1, db.DBox(rail.right, rail.bottom, vss.right + rule("metal1_enclose_via1_end"), rail.top))
        drawer.via1(top, vss.center().x, rail.center().y)

    # Run VDD further left
    left = drawer.kit.snap(vbl.left - rule("metal2_space") - strap)
    vdd = drawer.metal(top, 2, db.DBox(left, min(box.bottom for box in supply), left + strap,
                                       max(box.top for box in supply)))
    for rail in supply:
        drawer.metal(top, 1, db.DBox(vdd.left - rule("metal1_enclose_via1_end"), rail.bottom, rail.left, rail.top))
        drawer.via1(top, vdd.center().x, rail.center().y)
    return {"VBL": (2, vbl), "VSS": (2, vss), "VDD": (2, vdd)}


def rails(drawer, found: list[tuple[str, str, int, db.DBox]], port: str) -> list[db.DBox]:
    """Each supply rail of the tile, joined across the cells that share it.

    Two rails of mirrored rows sit on one tap. They are taken as one where
    a via on each would break the via or first-metal spacing.
    """
    rule = drawer.kit.rule
    pad = rule("via1_size") + 2 * rule("metal1_enclose_via1")
    least = max(rule("via1_size") + rule("via1_space"), pad + rule("metal1_space"))
    pieces = sorted((box for name, _, _, box in found if name == port), key=lambda box: box.center().y)
    joined: list[db.DBox] = []
    for box in pieces:
        if joined and box.center().y - joined[-1].center().y < least and box.bottom <= joined[-1].top + least:
            joined[-1] = joined[-1] + box
        else:
            joined.append(box)
    return joined

"""SG13G2 transistors, taps and wells."""
from __future__ import annotations

import math
import shutil
import sys
import tempfile

import klayout.db as db

from ..kits import KitError, sg13g2
from .drawer import Drawer, Terminals

# Layers kept from a transistor PCell
DEVICE_LAYERS = ("activ", "gatpoly", "cont", "metal1", "psd", "nwell")


def load_pcells(kit) -> None:
    """Register the kit's PCell library in this process, once."""
    if db.Library.library_by_name(sg13g2.PCELL_LIBRARY) is not None:
        return
    for path in reversed(sg13g2.PCELL_PATHS):
        folder = str(kit.pdk_root / path)
        if folder not in sys.path:
            sys.path.insert(0, folder)
    # Keep bytecode out of the kit unless the caller chose a cache folder
    quiet = sys.dont_write_bytecode
    sys.dont_write_bytecode = quiet or sys.pycache_prefix is None

    # Give the kit's preprocessor a temporary folder of this process's own
    # The PCell library writes each preprocessed module under a fixed name in
    # the temporary folder and deletes it after the import, so two processes
    # that load it at once can delete each other's file.
    shared = tempfile.tempdir
    private = tempfile.mkdtemp(prefix="birail-pcells-")
    tempfile.tempdir = private
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        sys.dont_write_bytecode = quiet
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)
    if db.Library.library_by_name(sg13g2.PCELL_LIBRARY) is None:
        raise KitError(f"the kit's PCell library {sg13g2.PCELL_LIBRARY} did not load")


class Sg13g2Drawer(Drawer):
    """Transistors from the kit's PCells; taps, poly contacts and wells from rules.

    Each PCell is built in a private layout and its mask layers are copied,
    turned a quarter, into the caller's cell, so that no PCell or library
    cell is left in the caller's layout.
    """

    def __init__(self, kit, layout: db.Layout):
        super().__init__(kit, layout)
        load_pcells(kit)
        self.pcells = db.Layout()
        self.pcells.dbu = self.layout.dbu
        self.devices: dict[tuple[str, float, float], dict[str, db.Region]] = {}

    def pcell_shapes(self, kind: str, width: float, length: float) -> dict[str, db.Region]:
        """The mask shapes of one PCell transistor, as drawn by the kit."""
        key = (kind, round(width, 4), round(length, 4))
        if key not in self.devices:
            # Ask for sizes as strings, which the PCells read in metres
            parameters = {"w": f"{key[1]}u", "l": f"{key[2]}u", "ng": "1", "m": "1"}
            pcell = self.pcells.create_cell(kind, sg13g2.PCELL_LIBRARY, parameters)
            if pcell is None:
                raise KitError(f"the kit has no PCell '{kind}'")
            shapes = {}
            for name in DEVICE_LAYERS:
                number, datatype = self.kit.layer(name)
                index = self.pcells.find_layer(number, datatype)
                region = db.Region() if index is None else db.Region(pcell.begin_shapes_rec(index))
                shapes[name] = region.merged()
            self.pcells.delete_cell(pcell.cell_index())
            self.devices[key] = shapes
        return self.devices[key]

    def mos(self, cell: db.Cell, kind: str, width: float, length: float, x: float, y: float) -> Terminals:
        self.kit.device(kind)
        self.kit.check_size(kind, width, length)
        shapes = self.pcell_shapes(kind, width, length)
        # Refuse a broken PCell; it drops the contacts of a finger under 0.3 um that is no multiple of 10 nm
        if shapes["gatpoly"].count() != 1 or shapes["metal1"].count() != 2 or shapes["cont"].count() < 2:
            raise KitError(f"the {kind} PCell drew a broken device for w={width} l={length}; "
                           "under 0.3 um give w in steps of 10 nm")

        # Turn the gate horizontal, putting the source below it
        dbu = self.layout.dbu
        turned = {name: region.transformed(db.Trans.R90) for name, region in shapes.items()}
        diffusion, gate = turned["activ"].bbox(), turned["gatpoly"].bbox()
        grid = round(self.kit.grid / dbu)
        shift_x = round((x / dbu - diffusion.center().x) / grid) * grid
        shift_y = round((y / dbu - gate.center().y) / grid) * grid
        move = db.Trans(shift_x, shift_y)

        # Copy the mask layers
        for name, region in turned.items():
            if not region.is_empty():
                cell.shapes(self.index(name)).insert(region.transformed(move))

        # Find the landings
        landings = sorted((polygon.bbox().transformed(move) for polygon in turned["metal1"].each()),
                          key=lambda box: box.center().y)
        source, drain = (box.to_dtype(dbu) for box in landings)
        return Terminals(
            gate=gate.transformed(move).to_dtype(dbu),
            source=source,
            drain=drain,
            diffusion=diffusion.transformed(move).to_dtype(dbu),
        )

    def poly_contact(self, cell: db.Cell, x: float, y: float) -> tuple[db.DBox, db.DBox]:
        """Draw a contact from poly to metal1 centred on (x, y); returns the poly pad and the metal1 pad.

        The metal1 pad is 0.16 um wide and long in y, with the end
        enclosure above and below the contact.
        """
        rule = self.kit.rule
        half = rule("cont_size") / 2
        contact = self.box(cell, "cont", db.DBox(x - half, y - half, x + half, y + half))
        pad = self.poly(cell, contact.enlarged(rule("poly_enclose_cont"), rule("poly_enclose_cont")))
        metal = self.metal(cell, 1, contact.enlarged(rule("metal1_enclose_cont"), rule("metal1_enclose_cont_end")))
        return pad, metal

    def poly(self, cell: db.Cell, box: db.DBox) -> db.DBox:
        return self.box(cell, "gatpoly", box)

    def tap(self, cell: db.Cell, kind: str, box: db.DBox) -> db.DBox:
        """Draw a substrate tap ("ptap") or a well tap ("ntap") filling box; returns its metal1 strip.

        Box is the tap's Activ. A ptap gets its pSD here, grown to the pSD
        width and area; an ntap needs the n-well of well() around it.
        """
        if kind not in ("ptap", "ntap"):
            raise KitError(f"tap kind '{kind}' is neither ptap nor ntap")
        rule = self.kit.rule
        box = self.box(cell, "activ", box)

        # Place the contact array
        size, space, enclosure = rule("cont_size"), rule("cont_space"), rule("diff_enclose_cont")
        columns, left = self.contact_row(box.left, box.right, size, space, enclosure)
        rows, bottom = self.contact_row(box.bottom, box.top, size, space, enclosure)
        for column in range(columns):
            for row in range(rows):
                corner_x, corner_y = left + column * (size + space), bottom + row * (size + space)
                self.box(cell, "cont", db.DBox(corner_x, corner_y, corner_x + size, corner_y + size))
        contacts = db.DBox(left, bottom, left + columns * size + (columns - 1) * space,
                           bottom + rows * size + (rows - 1) * space)

        # Cover the contacts, with end enclosure along the tap
        side, end = rule("metal1_enclose_cont"), rule("metal1_enclose_cont_end")
        if box.width() >= box.height():
            strip = contacts.enlarged(end, side)
        else:
            strip = contacts.enlarged(side, end)
        strip = self.metal(cell, 1, strip)

        if kind == "ptap":
            self.implant(cell, "pmos", self.implant_around(box, rule("implant_enclose_ptap")))
        return strip

    def contact_row(self, low: float, high: float, size: float, space: float, enclosure: float) -> tuple[int, float]:
        """How many contacts fit between low and high, and where the first begins."""
        count = math.floor((high - low - 2 * enclosure + space) / (size + space) + 1e-9)
        if count < 1:
            raise KitError(f"a tap {high - low:.3f} um across holds no contact; it needs {size + 2 * enclosure:.3f} um")
        # Round the margin down, so that the enclosure holds on both sides
        margin = (high - low - count * size - (count - 1) * space) / 2
        margin = math.floor(margin / self.kit.grid + 1e-9) * self.kit.grid
        return count, round(low + margin, 6)

    def implant_around(self, box: db.DBox, enclosure: float) -> db.DBox:
        """A pSD box around box, grown to the pSD width and area."""
        rule = self.kit.rule
        grown = box.enlarged(enclosure, enclosure)
        width = max(grown.width(), rule("implant_width"))
        height = max(grown.height(), rule("implant_width"))
        # Lengthen the long side until the area is met
        if width * height < rule("implant_area"):
            if width >= height:
                width = rule("implant_area") / height
            else:
                height = rule("implant_area") / width
        return grown.enlarged(self.half_step_up(width - grown.width()), self.half_step_up(height - grown.height()))

    def half_step_up(self, extra: float) -> float:
        """Half of extra, rounded up to the grid."""
        grid = self.kit.grid
        return round(math.ceil(max(extra, 0) / 2 / grid - 1e-9) * grid, 6)

    def implant(self, cell: db.Cell, kind: str, box: db.DBox) -> None:
        """Cover box with pSD for "pmos"; N+ Activ needs no implant layer in this kit."""
        self.kit.device(kind)
        if kind == "pmos":
            self.box(cell, "psd", box)

    def implant_band(self, cell: db.Cell, kind: str, box: db.DBox, left: float, right: float) -> None:
        """Stretch pSD over a PMOS row or a substrate tap; NMOS rows and well taps need none."""
        rule = self.kit.rule
        enclose = {"pmos": rule("implant_enclose_diff"), "ptap": rule("implant_enclose_ptap")}.get(kind)
        if enclose is not None:
            self.box(cell, "psd", db.DBox(left, box.bottom - enclose, right, box.top + enclose))

    def well(self, cell: db.Cell, box: db.DBox) -> db.DBox:
        return self.box(cell, "nwell", box)

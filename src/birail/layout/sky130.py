"""SKY130 device drawing."""
from __future__ import annotations

import math

import klayout.db as db

from .drawer import Drawer, Terminals


class Sky130Drawer(Drawer):
    """Transistors, taps and contacts drawn from the kit's rules."""

    def contact_row(self, cell: db.Cell, x: float, y: float, span: float, cut: str, pitch: float) -> tuple[float, float]:
        """Draw as many cuts as fit in span, centred on (x, y); returns the first and last cut centre."""
        size = self.kit.rule(f"{cut}_size")
        count = max(1, math.floor((span - size) / pitch) + 1)
        first = x - (count - 1) * pitch / 2
        for index in range(count):
            centre = first + index * pitch
            self.box(cell, cut, db.DBox(centre - size / 2, y - size / 2, centre + size / 2, y + size / 2))
        return first, first + (count - 1) * pitch

    def landing(self, cell: db.Cell, x: float, y: float, span: float) -> db.DBox:
        """Stack licon, li, mcon and metal1 over a diffusion or tap strip."""
        rule = self.kit.rule
        pitch = max(rule("licon_size") + rule("licon_space"), rule("mcon_size") + rule("mcon_space"))
        first, last = self.contact_row(cell, x, y, span, "licon", pitch)
        self.contact_row(cell, x, y, span, "mcon", pitch)
        half = rule("licon_size") / 2
        li_end = rule("li_enclose_licon_end")
        li_length = max(last - first + 2 * (half + li_end), rule("li_area") / rule("li_width"))
        self.box(cell, "li", db.DBox(x - li_length / 2, y - half, x + li_length / 2, y + half))
        metal_half = rule("mcon_size") / 2 + rule("metal1_enclose_mcon")
        metal_end = rule("mcon_size") / 2 + rule("metal1_enclose_mcon_end")
        metal_length = max(last - first + 2 * metal_end, rule("metal1_area") / (2 * metal_half))
        return self.metal(cell, 1, db.DBox(x - metal_length / 2, y - metal_half, x + metal_length / 2, y + metal_half))

    def mos(self, cell: db.Cell, kind: str, width: float, length: float, x: float, y: float) -> Terminals:
        rule = self.kit.rule
        self.kit.check_size(kind, width, length)

        # Stretch the diffusion for a contact row each side
        reach = max(rule("diff_extend_poly"),
                    rule("licon_space_gate") + rule("licon_size") + rule("diff_enclose_licon_end"))
        diffusion = self.box(cell, "diff", db.DBox(x - width / 2, y - length / 2 - reach,
                                                   x + width / 2, y + length / 2 + reach))
        self.implant(cell, kind, diffusion)

        # Draw the gate
        overhang = rule("poly_extend_diff")
        gate = self.poly(cell, db.DBox(x - width / 2 - overhang, y - length / 2,
                                       x + width / 2 + overhang, y + length / 2))

        # Land source and drain
        offset = length / 2 + rule("licon_space_gate") + rule("licon_size") / 2
        span = width - 2 * rule("diff_enclose_licon")
        source = self.landing(cell, x, y - offset, span)
        drain = self.landing(cell, x, y + offset, span)
        return Terminals(gate=gate, source=source, drain=drain, diffusion=diffusion)

    def poly(self, cell: db.Cell, box: db.DBox) -> db.DBox:
        return self.box(cell, "poly", box)

    def poly_contact(self, cell: db.Cell, x: float, y: float) -> tuple[db.DBox, db.DBox]:
        rule = self.kit.rule
        half = rule("licon_size") / 2
        self.box(cell, "licon", db.DBox(x - half, y - half, x + half, y + half))
        side, end = rule("poly_enclose_licon"), rule("poly_enclose_licon_end")
        pad = self.poly(cell, db.DBox(x - half - end, y - half - side, x + half + end, y + half + side))
        npc = rule("npc_enclose_licon")
        self.box(cell, "npc", db.DBox(x - half - npc, y - half - npc, x + half + npc, y + half + npc))
        li_end = rule("li_enclose_licon_end")
        self.box(cell, "li", db.DBox(x - half - li_end, y - half, x + half + li_end, y + half))
        self.box(cell, "mcon", db.DBox(x - half, y - half, x + half, y + half))
        metal_half = half + rule("metal1_enclose_mcon")
        metal_length = max(2 * (half + rule("metal1_enclose_mcon_end")), rule("metal1_area") / (2 * metal_half))
        metal = self.metal(cell, 1, db.DBox(x - metal_length / 2, y - metal_half, x + metal_length / 2, y + metal_half))
        return pad, metal

    def implant(self, cell: db.Cell, kind: str, box: db.DBox) -> None:
        enclose = self.kit.rule("implant_enclose_diff")
        self.implant_band(cell, kind, box, box.left - enclose, box.right + enclose)

    def implant_band(self, cell: db.Cell, kind: str, box: db.DBox, left: float, right: float) -> None:
        layer = {"nmos": "nsdm", "pmos": "psdm", "ptap": "psdm", "ntap": "nsdm"}[kind]
        enclose = self.kit.rule("implant_enclose_diff")
        self.box(cell, layer, db.DBox(left, box.bottom - enclose, right, box.top + enclose))

    def tap(self, cell: db.Cell, kind: str, box: db.DBox) -> db.DBox:
        rule = self.kit.rule
        tap = self.box(cell, "tap", box)
        self.implant(cell, kind, tap)
        span = tap.width() - 2 * rule("tap_enclose_licon")
        return self.landing(cell, tap.center().x, tap.center().y, span)

    def well(self, cell: db.Cell, box: db.DBox) -> db.DBox:
        return self.box(cell, "nwell", box)

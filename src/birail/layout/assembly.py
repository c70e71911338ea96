"""Rows, taps, well and ports of a bit-line cell."""
from __future__ import annotations

import klayout.db as db

from ..kits import KitError
from .columns import Columns, Row, draw_row, plan_columns, row_pitch, trial_row
from .drawer import Drawer


def tap_rail(drawer: Drawer, cell: db.Cell, columns: Columns, kind: str, bottom: float) -> tuple[db.DBox, db.DBox]:
    """Draw a tap strip across the cell with a metal1 rail; returns the tap and the rail."""
    rule = drawer.kit.rule
    margin = rule("diff_space") / 2
    tap = db.DBox(margin, bottom, columns.right - margin, bottom + rule("tap_height"))
    metal = drawer.tap(cell, kind, tap)
    drawer.implant_band(cell, kind, tap, 0.0, columns.right)
    rail = drawer.metal(cell, 1, db.DBox(0.0, metal.bottom, columns.right, metal.top))
    return drawer.snapped(tap), rail


def rail_offset(drawer: Drawer, columns: Columns) -> tuple[float, float]:
    """Distances from a tap's bottom edge to its rail's bottom and top."""
    trial_drawer = type(drawer)(drawer.kit, db.Layout())
    tap, rail = tap_rail(trial_drawer, trial_drawer.layout.create_cell("trial"), columns, "ptap", 0.0)
    return rail.bottom - tap.bottom, rail.top - tap.bottom


def draw_bit_line_cell(drawer: Drawer, name: str, role: str, gates: dict[str, str], populated: list[str],
                       width: float, length: float, data: int | None = None, rows: dict[str, int] | None = None,
                       slots: dict[str, int] | None = None, both_columns: bool = False) -> db.Cell:
    """Draw a cell on the array's row template, with its ports labelled.

    Every cell has the same two slots between a substrate tap at the
    bottom and a well tap at the top: an NMOS slot with its gate strip,
    then a PMOS slot in the well with its gate strip. A slot that holds
    no devices still carries its gate strip and the well, so that cells
    of every kind abut in one array row and share its strips and rails.
    A slot may stack several device rows under one strip. Rows fill a
    slot from the top, and cells with the same slots have the same height.
    """
    rule = drawer.kit.rule
    snap = drawer.kit.snap
    rows = rows if rows is not None else {kind: 1 for kind in populated}
    slots = slots if slots is not None else {"nmos": 1, "pmos": 1}
    for kind in ("nmos", "pmos"):
        if not 0 <= rows.get(kind, 0) <= slots.get(kind, 0):
            raise KitError(f"cell {name} asks for {rows.get(kind, 0)} {kind} rows in a slot of "
                           f"{slots.get(kind, 0)}")
    cell = drawer.layout.create_cell(name)
    columns = max((plan_columns(drawer, kind, width, length) for kind in ("nmos", "pmos")), key=lambda c: c.right)

    # Draw the bottom tap
    bottom_tap, bottom_rail = tap_rail(drawer, cell, columns, "ptap", 0.0)
    drawer.pin(cell, 1, "VSS", bottom_rail)

    # Seat the NMOS slot above the substrate tap
    trial_n = trial_row(drawer, columns, "nmos", width, length, role, data, both_columns)
    gate_n = snap(max(bottom_tap.top + rule("diff_space_tap") - trial_n.diffusion_bottom,
                      bottom_rail.top + rule("metal1_space") - trial_n.metal_bottom))
    pitch_n = row_pitch(drawer, trial_n)
    top_n = gate_n + (slots["nmos"] - 1) * pitch_n

    # Lift the PMOS slot clear of the NMOS slot
    trial_p = trial_row(drawer, columns, "pmos", width, length, role, data, both_columns)
    gate_p = snap(max(top_n + trial_n.strip.top + rule("metal1_space") - trial_p.metal_bottom,
                      top_n + trial_n.diffusion_top + rule("nwell_space_ndiff") + rule("nwell_enclose_pdiff")
                      - trial_p.diffusion_bottom))
    pitch_p = row_pitch(drawer, trial_p)
    top_p = gate_p + (slots["pmos"] - 1) * pitch_p

    # Draw devices or bare gate strips
    drawn: dict[str, Row] = {}
    for kind, first, pitch, trial in (("nmos", gate_n, pitch_n, trial_n), ("pmos", gate_p, pitch_p, trial_p)):
        top_gate = first + (slots[kind] - 1) * pitch
        count = rows.get(kind, 0)
        if count:
            stack = [draw_row(drawer, cell, columns, kind, width, length, top_gate - index * pitch, role, data,
                              both_columns, contact=index == 0)
                     for index in range(count)]

            # Join each lower gate to the row above
            half = rule("poly_width") / 2
            for lower, upper in zip(stack[1:], stack[:-1]):
                drawer.poly(cell, db.DBox(columns.middle - half, lower.gate.bottom,
                                          columns.middle + half, upper.gate.top))

            # Cover every row of the slot with one implant band
            span = db.DBox(0.0, first + trial.diffusion_bottom, columns.right, top_gate + trial.diffusion_top)
            drawer.implant_band(cell, kind, span, 0.0, columns.right)
            drawn[kind] = stack[0]
            strip = stack[0].strip
        else:
            strip = drawer.metal(cell, 1, trial.strip.moved(0.0, top_gate))
        drawer.pin(cell, 1, gates[kind], strip)

    # Draw the top tap
    rail_bottom, _ = rail_offset(drawer, columns)
    top_bottom = max(top_p + trial_p.strip.top + rule("metal1_space") - rail_bottom,
                     top_p + trial_p.diffusion_top + rule("diff_space_tap"),
                     top_p + trial_p.contact_pad.top + rule("poly_pad_space_diff"))
    top_tap, top_rail = tap_rail(drawer, cell, columns, "ntap", snap(top_bottom))
    drawer.pin(cell, 1, "VDD", top_rail)

    # Cover the PMOS slot and well tap with n-well
    enclose = rule("nwell_enclose_pdiff")
    enclose_tap = rule("nwell_enclose_ntap")
    well = db.DBox(min(0.0, min(box.left for box in trial_p.diffusion) - enclose, top_tap.left - enclose_tap),
                   gate_p + trial_p.diffusion_bottom - enclose,
                   max(columns.right, max(box.right for box in trial_p.diffusion) + enclose,
                       top_tap.right + enclose_tap),
                   top_tap.top + enclose_tap)
    drawer.well(cell, well)

    # Run the bit lines full height
    top = top_tap.top
    half = columns.line_width / 2
    for net, x in (("BL", columns.bit_line), ("BLB", columns.bit_line_bar)):
        line = drawer.metal(cell, 2, db.DBox(x - half, 0.0, x + half, top))
        drawer.pin(cell, 2, net, line)

    # Leave the links at the NMOS slot's lower landing
    if role == "pair":
        link_y = gate_n + trial_n.lower
        wire = rule("metal2_width") / 2
        up = drawer.metal(cell, 2, db.DBox(0.0, link_y - wire, columns.device_a + half, link_y + wire))
        drawer.pin(cell, 2, "UP", up)
        down = drawer.metal(cell, 2, db.DBox(columns.device_b - half, link_y - wire, columns.right, link_y + wire))
        drawer.pin(cell, 2, "DN", down)
        lowers = [row.lower for row in drawn.values()]
        uppers = [row.upper for row in drawn.values()]
        if max(lowers) > link_y:
            drawer.metal(cell, 2, db.DBox(columns.device_a - half, link_y - wire,
                                          columns.device_a + half, max(lowers)))
        drawer.metal(cell, 2, db.DBox(columns.device_b - half, link_y - wire, columns.device_b + half, max(uppers)))

    drawer.box(cell, "boundary", db.DBox(0.0, 0.0, columns.right, top))
    return cell

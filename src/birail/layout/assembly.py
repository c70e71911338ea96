"""Rows, taps, well and ports of a bit-line cell."""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from .columns import Columns, Row, draw_row, plan_columns, trial_row
from .drawer import Drawer


@dataclass
class RowPlan:
    kind: str
    gate: str
    role: str
    data: int | None = None


def tap_rail(drawer: Drawer, cell: db.Cell, columns: Columns, kind: str, bottom: float) -> tuple[db.DBox, db.DBox]:
    """Draw a tap strip across the cell with a metal1 rail; returns the tap and the rail."""
    rule = drawer.kit.rule
    margin = rule("diff_space") / 2
    tap = db.DBox(margin, bottom, columns.right - margin, bottom + rule("tap_height"))
    metal = drawer.tap(cell, kind, tap)
    rail = drawer.metal(cell, 1, db.DBox(0.0, metal.bottom, columns.right, metal.top))
    return drawer.snapped(tap), rail


def rail_offset(drawer: Drawer, columns: Columns) -> tuple[float, float]:
    """Distances from a tap's bottom edge to its rail's bottom and top."""
    trial_drawer = type(drawer)(drawer.kit, db.Layout())
    tap, rail = tap_rail(trial_drawer, trial_drawer.layout.create_cell("trial"), columns, "ptap", 0.0)
    return rail.bottom - tap.bottom, rail.top - tap.bottom


def draw_bit_line_cell(drawer: Drawer, name: str, rows: list[RowPlan], width: float, length: float) -> db.Cell:
    """Draw a cell of one or two device rows between taps, with its ports labelled."""
    rule = drawer.kit.rule
    snap = drawer.kit.snap
    cell = drawer.layout.create_cell(name)
    columns = max((plan_columns(drawer, row.kind, width, length) for row in rows), key=lambda c: c.right)
    body = {"nmos": ("ptap", "VSS"), "pmos": ("ntap", "VDD")}

    # Bottom tap
    tap_kind, body_net = body[rows[0].kind]
    bottom_tap, bottom_rail = tap_rail(drawer, cell, columns, tap_kind, 0.0)
    drawer.pin(cell, 1, body_net, bottom_rail)

    # Device rows
    drawn: list[Row] = []
    for plan in rows:
        trial = trial_row(drawer, columns, plan.kind, width, length, plan.role, plan.data)
        if not drawn:
            gate_y = max(bottom_tap.top + rule("diff_space_tap") - trial.diffusion_bottom,
                         bottom_rail.top + rule("metal1_space") - trial.metal_bottom)
        else:
            below = drawn[-1]
            gate_y = max(below.strip.top + rule("metal1_space") - trial.metal_bottom,
                         below.diffusion_top + rule("nwell_space_ndiff") + rule("nwell_enclose_pdiff")
                         - trial.diffusion_bottom)
        row = draw_row(drawer, cell, columns, plan.kind, width, length, snap(gate_y), plan.role, plan.data)
        drawer.pin(cell, 1, plan.gate, row.strip)
        drawn.append(row)

    # Top tap of a two-row cell
    top_tap = None
    if len(rows) > 1:
        rail_bottom, _ = rail_offset(drawer, columns)
        tap_kind, body_net = body[rows[-1].kind]
        bottom = max(drawn[-1].strip.top + rule("metal1_space") - rail_bottom,
                     drawn[-1].diffusion_top + rule("diff_space_tap"),
                     drawn[-1].contact_pad.top + rule("poly_pad_space_diff"))
        top_tap, top_rail = tap_rail(drawer, cell, columns, tap_kind, snap(bottom))
        drawer.pin(cell, 1, body_net, top_rail)

    # Well over the PMOS rows and their tap
    pmos_rows = [row for row, plan in zip(drawn, rows) if plan.kind == "pmos"]
    if pmos_rows:
        enclose = rule("nwell_enclose_pdiff")
        ntap = top_tap if top_tap is not None else bottom_tap
        boxes = [box.enlarged(enclose, enclose) for row in pmos_rows for box in row.diffusion]
        boxes.append(ntap.enlarged(rule("nwell_enclose_ntap"), rule("nwell_enclose_ntap")))
        well = db.DBox()
        for box in boxes:
            well += box
        if rows[0].kind == "nmos":
            well.bottom = max(well.bottom, drawn[0].diffusion_top + rule("nwell_space_ndiff"))
        drawer.well(cell, db.DBox(min(well.left, 0.0), well.bottom, max(well.right, columns.right), well.top))

    # Bit lines over the whole height
    top = max(drawn[-1].strip.top, top_tap.top if top_tap is not None else 0.0)
    half = columns.line_width / 2
    for net, x in (("BL", columns.bit_line), ("BLB", columns.bit_line_bar)):
        line = drawer.metal(cell, 2, db.DBox(x - half, 0.0, x + half, top))
        drawer.pin(cell, 2, net, line)

    # Links to the pairs above and below
    if rows[0].role == "pair":
        link_y = drawn[0].lower
        wire = rule("metal2_width") / 2
        up = drawer.metal(cell, 2, db.DBox(0.0, link_y - wire, columns.device_a, link_y + wire))
        if len(drawn) > 1:
            drawer.metal(cell, 2, db.DBox(columns.device_a - half, link_y, columns.device_a + half,
                                          max(row.lower for row in drawn)))
        drawer.pin(cell, 2, "UP", up)
        down = drawer.metal(cell, 2, db.DBox(columns.device_b, link_y - wire, columns.right, link_y + wire))
        drawer.metal(cell, 2, db.DBox(columns.device_b - half, link_y, columns.device_b + half,
                                      max(row.upper for row in drawn)))
        drawer.pin(cell, 2, "DN", down)

    drawer.box(cell, "boundary", db.DBox(0.0, 0.0, columns.right, top))
    return cell

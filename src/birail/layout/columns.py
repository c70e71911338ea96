"""Column layout of cell pairs and equalizers."""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as db

from .drawer import Drawer


@dataclass
class Columns:
    """Horizontal positions shared by every cell that sits on a bit-line pair."""

    device_a: float
    bit_line: float
    bit_line_bar: float
    device_b: float
    right: float
    line_width: float

    @property
    def middle(self) -> float:
        return (self.bit_line + self.bit_line_bar) / 2


@dataclass
class Row:
    """What a drawn device row leaves for the cell around it."""

    lower: float
    upper: float
    strip: db.DBox
    contact_pad: db.DBox
    diffusion: list[db.DBox] = field(default_factory=list)
    metal_bottom: float = 0.0
    metal_top: float = 0.0
    diffusion_bottom: float = 0.0
    diffusion_top: float = 0.0
    gate: db.DBox | None = None


def plan_columns(drawer: Drawer, kind: str, width: float, length: float) -> Columns:
    """Place the two device columns and the bit lines as close as the rules allow."""
    rule = drawer.kit.rule
    trial_drawer = type(drawer)(drawer.kit, db.Layout())
    trial = trial_drawer.mos(trial_drawer.layout.create_cell("trial"), kind, width, length, 0.0, 0.0)

    # Fit a via across the bit line
    via = rule("via1_size")
    line_width = max(rule("metal2_width"), via + 2 * rule("metal2_enclose_via1"))
    metal1_pad = via / 2 + rule("metal1_enclose_via1_end")
    landing = trial.drain.width() / 2

    # Place device A half a poly space in
    left_reach = -trial.gate.left
    device_a = drawer.kit.snap(left_reach + rule("poly_space") / 2)

    # Clear device A in both metals
    reach = max(landing + rule("metal1_space") + metal1_pad,
                via / 2 + rule("metal2_enclose_via1") + rule("metal2_space") + line_width / 2)
    bit_line = drawer.kit.snap(device_a + reach)
    bit_line_bar = drawer.kit.snap(bit_line + line_width + rule("metal2_space"))
    device_b = drawer.kit.snap(bit_line_bar + reach)
    right = drawer.kit.snap(device_b + left_reach + rule("poly_space") / 2)
    return Columns(device_a, bit_line, bit_line_bar, device_b, right, line_width)


def draw_row(drawer: Drawer, cell: db.Cell, columns: Columns, kind: str, width: float, length: float,
             gate_y: float, role: str, data: int | None = None, both_columns: bool = False,
             contact: bool = True, strip_span: tuple[float, float] | None = None,
             strip_gap: float | None = None) -> Row:
    """Draw one row of devices, their stubs to the bit lines and the gate strip.

    An equalizer row holds device A alone across the two lines, or devices
    A and B side by side. A row drawn without its contact leaves its gate
    for a row above to reach, and has no strip. The strip runs from the
    cell's left edge to the columns' right edge unless a span is given, and
    one first-metal space above the upper stubs unless a gap is given.
    """
    rule = drawer.kit.rule
    via_half = rule("via1_size") / 2
    metal1_pad = via_half + rule("metal1_enclose_via1_end")

    # Draw the devices
    device_a = drawer.mos(cell, kind, width, length, columns.device_a, gate_y)
    devices = [device_a]
    if role == "pair" or both_columns:
        devices.append(drawer.mos(cell, kind, width, length, columns.device_b, gate_y))
    lower_y = device_a.source.center().y
    upper_y = device_a.drain.center().y

    # Run each stub under both bit lines, so that data 1 and data 0 differ in via1 alone.
    stub_half = max(device_a.drain.height() / 2, via_half + rule("metal1_enclose_via1"))
    upper_right = devices[1].drain.right if role != "pair" and both_columns else columns.bit_line_bar + metal1_pad
    upper_stub = db.DBox(device_a.drain.left, upper_y - stub_half, upper_right, upper_y + stub_half)
    drawer.metal(cell, 1, upper_stub)
    if role == "pair":
        lower_stub = db.DBox(columns.bit_line - metal1_pad, lower_y - stub_half,
                             devices[1].source.right, lower_y + stub_half)
    elif both_columns:
        lower_stub = db.DBox(device_a.source.left, lower_y - stub_half,
                             devices[1].source.right, lower_y + stub_half)
    else:
        lower_stub = db.DBox(device_a.source.left, lower_y - stub_half,
                             columns.bit_line_bar + metal1_pad, lower_y + stub_half)
    drawer.metal(cell, 1, lower_stub)
    for x in (columns.bit_line, columns.bit_line_bar):
        drawer.via1_pads(cell, x, upper_y)
        drawer.via1_pads(cell, x, lower_y)

    # Cut the data vias
    if role == "pair":
        high, low = (columns.bit_line, columns.bit_line_bar) if data == 1 else (columns.bit_line_bar, columns.bit_line)
        drawer.via1_cut(cell, high, upper_y)
        drawer.via1_cut(cell, low, lower_y)
    else:
        drawer.via1_cut(cell, columns.bit_line, upper_y)
        drawer.via1_cut(cell, columns.bit_line_bar, lower_y)

    # Cut the link vias
    if role == "pair":
        drawer.via1(cell, columns.device_a, lower_y)
        drawer.via1(cell, columns.device_b, upper_y)

    # Take the gate poly up to its contact
    poly_width = rule("poly_width")
    last_gate = devices[-1].gate
    drawer.poly(cell, db.DBox(device_a.gate.right - poly_width, device_a.gate.bottom,
                              max(last_gate.left + poly_width, columns.middle + poly_width / 2), device_a.gate.top))
    diffusion = [device.diffusion for device in devices]
    metal_bottom = min(lower_stub.bottom, device_a.source.bottom)
    metal_top = max(upper_stub.top, device_a.drain.top)
    if not contact:
        return Row(lower=lower_y, upper=upper_y, strip=db.DBox(), contact_pad=db.DBox(), diffusion=diffusion,
                   metal_bottom=metal_bottom, metal_top=metal_top,
                   diffusion_bottom=min(box.bottom for box in diffusion),
                   diffusion_top=max(box.top for box in diffusion), gate=device_a.gate)
    trial_drawer = type(drawer)(drawer.kit, db.Layout())
    _, contact_metal = trial_drawer.poly_contact(trial_drawer.layout.create_cell("trial"), 0.0, 0.0)
    gap = rule("metal1_space") if strip_gap is None else strip_gap
    contact_y = drawer.kit.snap(upper_stub.top + gap - contact_metal.bottom)
    drawer.poly(cell, db.DBox(columns.middle - poly_width / 2, device_a.gate.bottom,
                              columns.middle + poly_width / 2, contact_y))
    contact_pad, _ = drawer.poly_contact(cell, columns.middle, contact_y)
    left, right = strip_span if strip_span is not None else (0.0, columns.right)
    strip = drawer.metal(cell, 1, db.DBox(left, contact_y + contact_metal.bottom,
                                          right, contact_y + contact_metal.top))

    return Row(lower=lower_y, upper=upper_y, strip=strip, contact_pad=contact_pad, diffusion=diffusion,
               metal_bottom=metal_bottom, metal_top=metal_top,
               diffusion_bottom=min(box.bottom for box in diffusion),
               diffusion_top=max(box.top for box in diffusion), gate=device_a.gate)


def trial_row(drawer: Drawer, columns: Columns, kind: str, width: float, length: float,
              role: str, data: int | None = None, both_columns: bool = False,
              strip_gap: float | None = None) -> Row:
    """Draw a row at gate height zero in a scratch layout, to learn its extents."""
    trial_drawer = type(drawer)(drawer.kit, db.Layout())
    return draw_row(trial_drawer, trial_drawer.layout.create_cell("trial"), columns, kind, width, length,
                    0.0, role, data, both_columns, strip_gap=strip_gap)


def row_pitch(drawer: Drawer, trial: Row) -> float:
    """Least distance between the gates of two rows stacked in one slot."""
    rule = drawer.kit.rule
    least = max(trial.diffusion_top - trial.diffusion_bottom + rule("diff_space"),
                trial.metal_top - trial.metal_bottom + rule("metal1_space"))
    grid = drawer.kit.grid
    return round(math.ceil(least / grid - 1e-9) * grid, 6)

"""Pass multiplexer on the array's columns."""
from __future__ import annotations

from dataclasses import dataclass, replace

import klayout.db as db

from ..kits import KitError
from .assembly import rail_offset, tap_rail
from .columns import Columns, Row, draw_row, plan_columns, trial_row
from .drawer import Drawer


@dataclass(frozen=True)
class MultiplexerRow:
    """One device row: its kind, and the gate of each column, or None where the column is empty."""

    kind: str
    gates: tuple[str | None, ...]


def shifted(columns: Columns, offset: float) -> Columns:
    """The same columns moved right by offset."""
    return Columns(columns.device_a + offset, columns.bit_line + offset, columns.bit_line_bar + offset,
                   columns.device_b + offset, columns.right + offset, columns.line_width)


def draw_multiplexer(drawer: Drawer, name: str, pairs: tuple[int, ...], rows: list[MultiplexerRow],
                     width: float, length: float) -> db.Cell:
    """Draw the multiplexer on the row template, one pair a column.

    The cell holds the substrate tap with the VSS rail at the bottom, the
    NMOS slot, the PMOS slot in the n-well, a VDD shield and the OUTP and
    OUTN buses on first metal, and the well tap with the VDD rail at the
    top. Each device row is a cell-pair row of data 1, so device A joins BL
    to OUTP and device B joins BLB to OUTN. The bit lines enter at the bottom edge,
    where the array's bottom row meets the cell mirrored onto its VSS rail.
    Each column's gate strip ends half a space short of the column's
    edges, so that the two selects of a row stay apart and the cell can
    stand beside another multiplexer.
    """
    rule = drawer.kit.rule
    snap = drawer.kit.snap
    kinds = [row.kind for row in rows]
    if len(set(kinds)) != len(kinds) or not set(kinds) <= {"nmos", "pmos"}:
        raise KitError(f"multiplexer {name} needs at most one NMOS and one PMOS row, got {kinds}")
    if any(len(row.gates) != len(pairs) for row in rows):
        raise KitError(f"multiplexer {name} has {len(pairs)} columns, and every row needs a gate entry for each")
    cell = drawer.layout.create_cell(name)
    columns = max((plan_columns(drawer, kind, width, length) for kind in ("nmos", "pmos")), key=lambda c: c.right)
    pitch = columns.right
    right = snap(pitch * len(pairs))
    wide = replace(columns, right=right)
    placed = [shifted(columns, index * pitch) for index in range(len(pairs))]
    edge_gap = rule("metal1_space") / 2

    # Hold each gate strip three spaces above its row's upper landings
    # Device B's upper landing is OUTN and device A's lower landing OUTP, so
    # OUTN lies nearer the strip. At one space OUTN carried 0.08 fF (SKY130)
    # and 0.12 fF (SG13G2) more to each select than OUTP, and at three
    # spaces about 0.045 and 0.035 fF.
    strip_gap = 3 * rule("metal1_space")

    # Draw the bottom tap
    bottom_tap, bottom_rail = tap_rail(drawer, cell, wide, "ptap", 0.0)
    drawer.pin(cell, 1, "VSS", bottom_rail)

    # Seat the NMOS slot above the substrate tap
    trial_n = trial_row(drawer, columns, "nmos", width, length, "pair", 1, strip_gap=strip_gap)
    gate_n = snap(max(bottom_tap.top + rule("diff_space_tap") - trial_n.diffusion_bottom,
                      bottom_rail.top + rule("metal1_space") - trial_n.metal_bottom))

    # Lift the PMOS slot clear of the NMOS slot
    trial_p = trial_row(drawer, columns, "pmos", width, length, "pair", 1, strip_gap=strip_gap)
    gate_p = snap(max(gate_n + trial_n.strip.top + rule("metal1_space") - trial_p.metal_bottom,
                      gate_n + trial_n.diffusion_top + rule("nwell_space_ndiff") + rule("nwell_enclose_pdiff")
                      - trial_p.diffusion_bottom))
    gates_y = {"nmos": gate_n, "pmos": gate_p}
    trials = {"nmos": trial_n, "pmos": trial_p}

    # Draw each row's devices, column by column
    drawn: dict[int, list[Row]] = {index: [] for index in range(len(pairs))}
    for row in sorted(rows, key=lambda row: gates_y[row.kind]):
        gate_y = gates_y[row.kind]
        for index, gate in enumerate(row.gates):
            if gate is None:
                continue
            left = index * pitch + edge_gap
            done = draw_row(drawer, cell, placed[index], row.kind, width, length, gate_y, "pair", 1,
                            strip_span=(left, left + pitch - 2 * edge_gap), strip_gap=strip_gap)
            drawer.pin(cell, 1, gate, done.strip)
            drawn[index].append(done)
        trial = trials[row.kind]
        span = db.DBox(0.0, gate_y + trial.diffusion_bottom, right, gate_y + trial.diffusion_top)
        drawer.implant_band(cell, row.kind, span, 0.0, right)
    for index, pair in enumerate(pairs):
        if not drawn[index]:
            raise KitError(f"multiplexer {name} has no device on pair {pair}")

    # Stack a VDD shield and the output buses over the PMOS slot
    # The shield keeps the select strips off OUTP, so that a select edge
    # couples into both outputs alike and each bus has VDD on one side and
    # the other bus on the other.
    via_half = rule("via1_size") / 2
    bus = max(rule("metal1_width"), 2 * (via_half + rule("metal1_enclose_via1")))
    shield = snap(gate_p + trial_p.strip.top + rule("metal1_space") + bus / 2)
    bus_p = snap(shield + bus + rule("metal1_space"))
    bus_n = snap(bus_p + bus + rule("metal1_space"))
    for net, middle in (("VDD", shield), ("OUTP", bus_p), ("OUTN", bus_n)):
        line = drawer.metal(cell, 1, db.DBox(edge_gap, middle - bus / 2, right - edge_gap, middle + bus / 2))
        if net != "VDD":
            drawer.pin(cell, 1, net, line)

    # Draw the top tap, with room under the rail for the shield ties' via pads
    rail_bottom, rail_top = rail_offset(drawer, columns)
    pad_below = min(rail_bottom, (rail_bottom + rail_top) / 2 - bus / 2)
    top_bottom = max(bus_n + bus / 2 + rule("metal1_space") - pad_below,
                     gate_p + trial_p.diffusion_top + rule("diff_space_tap"),
                     gate_p + trial_p.contact_pad.top + rule("poly_pad_space_diff"))
    top_tap, top_rail = tap_rail(drawer, cell, wide, "ntap", snap(top_bottom))
    drawer.pin(cell, 1, "VDD", top_rail)

    # Cover the PMOS slot and well tap with n-well
    enclose = rule("nwell_enclose_pdiff")
    enclose_tap = rule("nwell_enclose_ntap")
    diffusion = [box.moved(index * pitch, 0.0) for index in range(len(pairs)) for box in trial_p.diffusion]
    well = db.DBox(min(0.0, min(box.left for box in diffusion) - enclose, top_tap.left - enclose_tap),
                   gate_p + trial_p.diffusion_bottom - enclose,
                   max(right, max(box.right for box in diffusion) + enclose, top_tap.right + enclose_tap),
                   top_tap.top + enclose_tap)
    drawer.well(cell, well)

    # Bring the bit lines in from the bottom edge to the top device row
    line_half = columns.line_width / 2
    pad_end = via_half + rule("metal2_enclose_via1_end")
    for index, pair in enumerate(pairs):
        top_row = max(drawn[index], key=lambda done: done.upper)
        for net, x in ((f"BL{pair}", placed[index].bit_line), (f"BLB{pair}", placed[index].bit_line_bar)):
            line = drawer.metal(cell, 2, db.DBox(x - line_half, 0.0, x + line_half, top_row.upper + pad_end))
            drawer.pin(cell, 2, net, line)

    # Drop each column's outputs to their buses
    drop_half = via_half + rule("metal2_enclose_via1")
    for index in range(len(pairs)):
        lowest = min(drawn[index], key=lambda done: done.lower)
        for x, start, middle in ((placed[index].device_a, lowest.lower, bus_p),
                                 (placed[index].device_b, lowest.upper, bus_n)):
            drawer.metal(cell, 2, db.DBox(x - drop_half, start - pad_end, x + drop_half, middle + pad_end))
            drawer.via1(cell, x, middle)

    # Tie the shield to the VDD rail in each column
    for columns_here in placed:
        x = columns_here.middle
        drawer.metal(cell, 2, db.DBox(x - drop_half, shield - pad_end, x + drop_half, top_rail.center().y + pad_end))
        drawer.via1(cell, x, shield)
        drawer.via1(cell, x, top_rail.center().y)

    drawer.box(cell, "boundary", db.DBox(0.0, 0.0, right, top_tap.top))
    return cell

"""Device rows in guard rings, under a channel of tracks."""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as db

from ..kits import KitError
from .drawer import Drawer
from .guard_ring import draw_guard_ring


@dataclass(frozen=True)
class Device:
    """One transistor of a row, with the nets of its landings below and above the gate."""

    name: str
    kind: str
    width: float
    length: float
    bottom: str
    gate: str
    top: str
    low_threshold: bool = False
    mirrored: bool = False


@dataclass
class Placed:
    device: Device
    x: float
    gate: db.DBox
    bottom: db.DBox
    top: db.DBox
    diffusion: db.DBox
    contact: db.DBox


@dataclass
class Stub:
    """A second-metal wire from a terminal up to its net's track in the channel."""

    net: str
    x: float
    y: float


@dataclass
class DeviceRow:
    devices: list[Placed] = field(default_factory=list)
    stubs: list[Stub] = field(default_factory=list)


def layer_names(drawer: Drawer) -> dict[str, str]:
    """The kit's names of the diffusion and poly layers."""
    layers = drawer.kit.layers
    return {"diff": "diff" if "diff" in layers else "activ", "poly": "poly" if "poly" in layers else "gatpoly"}


def track_width(drawer: Drawer) -> float:
    rule = drawer.kit.rule
    return max(rule("metal1_width"), rule("via1_size") + 2 * rule("metal1_enclose_via1"))


def shape_extents(drawer: Drawer, draw) -> dict[tuple[int, int], db.DBox]:
    """Each layer's extent of what draw puts into a scratch cell."""
    scratch = type(drawer)(drawer.kit, db.Layout())
    cell = scratch.layout.create_cell("trial")
    draw(scratch, cell)
    extents = {}
    for index in scratch.layout.layer_indexes():
        box = cell.dbbox_per_layer(index)
        if not box.empty():
            info = scratch.layout.get_info(index)
            extents[(info.layer, info.datatype)] = box
    return extents


def stub_offset(drawer: Drawer, width: float) -> float:
    """Distance from a device's centre to the stub of each landing.

    The stubs sit a quarter of the width either side of the centre, or
    further out on a narrow device, so that the two stubs and their vias
    keep the second-metal space between them.
    """
    grid = drawer.kit.grid
    quarter = round(round(width / 4 / grid) * grid, 6)
    least = line_half(drawer) + drawer.kit.rule("metal2_space") / 2
    return max(quarter, round(math.ceil(round(least / grid, 6)) * grid, 6))


def contact_offset(drawer: Drawer, device: Device) -> float:
    """Distance from a device's centre to its gate contact, clear of its landings and their stub vias."""
    kit, rule = drawer.kit, drawer.kit.rule
    names = layer_names(drawer)
    side = 1 if device.mirrored else -1

    def draw_transistor(scratch, cell):
        terminals = scratch.mos(cell, device.kind, device.width, device.length, 0.0, 0.0)
        offset = stub_offset(drawer, device.width)
        scratch.via1(cell, side * offset, terminals.source.center().y)
        scratch.via1(cell, -side * offset, terminals.drain.center().y)

    transistor = shape_extents(drawer, draw_transistor)
    contact = shape_extents(drawer, lambda scratch, cell: gate_contact(scratch, cell, 0.0, 0.0, side))

    def reach(layer, space: float) -> float:
        if device.mirrored:
            return space + transistor[layer].right - contact[layer].left
        return space + contact[layer].right - transistor[layer].left

    # Keep the pad off the diffusion and its metals off the landings
    diffusion, poly = kit.layer(names["diff"]), kit.layer(names["poly"])
    space = rule("poly_pad_space_pdiff" if device.kind == "pmos" else "poly_pad_space_diff")
    offset = space + (transistor[diffusion].right - contact[poly].left if device.mirrored
                      else contact[poly].right - transistor[diffusion].left)
    clearances = {"metal1": rule("metal1_space")}
    if "li" in kit.layers:
        clearances["li"] = rule("li_space")
    for name, clearance in clearances.items():
        offset = max(offset, reach(kit.layer(name), clearance))
    return kit.snap(offset)


def gate_contact(drawer: Drawer, cell: db.Cell, x: float, y: float, side: int = -1) -> db.DBox:
    """Draw a poly contact with a via on it; returns the poly pad.

    The first-metal pad grows away from the device, to the left for a
    contact on the device's left (side -1) and to the right for one on its
    right, until it meets the kit's least area.
    """
    rule = drawer.kit.rule
    pad, metal = drawer.poly_contact(cell, x, y)
    via_metal, _ = drawer.via1(cell, x, y)
    height = via_metal.height()
    left, right = min(metal.left, via_metal.left), max(metal.right, via_metal.right)
    width = max(right - left, rule("metal1_area") / height)
    if side < 0:
        drawer.metal(cell, 1, db.DBox(right - width, y - height / 2, right, y + height / 2))
    else:
        drawer.metal(cell, 1, db.DBox(left, y - height / 2, left + width, y + height / 2))
    return pad


def draw_device(drawer: Drawer, cell: db.Cell, device: Device, x: float, gate_y: float) -> Placed:
    """Draw a transistor with its gate contact on the left, or on the right when mirrored."""
    rule = drawer.kit.rule
    terminals = drawer.mos(cell, device.kind, device.width, device.length, x, gate_y)

    # Take the gate out to its contact
    gate = terminals.gate
    if device.mirrored:
        contact_x = drawer.kit.snap(x + contact_offset(drawer, device))
        pad = gate_contact(drawer, cell, contact_x, gate_y, 1)
        drawer.poly(cell, db.DBox(gate.right - rule("poly_width"), gate.bottom, pad.right, gate.top))
    else:
        contact_x = drawer.kit.snap(x - contact_offset(drawer, device))
        pad = gate_contact(drawer, cell, contact_x, gate_y, -1)
        drawer.poly(cell, db.DBox(pad.left, gate.bottom, gate.left + rule("poly_width"), gate.top))
    return Placed(device, x, gate, terminals.source, terminals.drain, terminals.diffusion,
                  db.DBox(contact_x, gate_y, contact_x, gate_y))


def stub_positions(drawer: Drawer, placed: Placed) -> tuple[float, float]:
    """The x of the stubs on the landings below and above the gate, mirrored with the device."""
    offset = stub_offset(drawer, placed.device.width)
    if placed.device.mirrored:
        return placed.x + offset, placed.x - offset
    return placed.x - offset, placed.x + offset


def layer_extents(drawer: Drawer, device: Device) -> dict[tuple[int, int], db.DBox]:
    """Each layer's extent of a device drawn at the origin, with its stub vias."""
    def draw(scratch, cell):
        placed = draw_device(scratch, cell, device, 0.0, 0.0)
        ys = (placed.bottom.center().y, placed.top.center().y)
        for x, y in zip(stub_positions(scratch, placed), ys):
            scratch.via1(cell, x, y)
    return shape_extents(drawer, draw)


def spacing_rules(drawer: Drawer) -> dict[tuple[int, int], float]:
    """Least spacing between neighbouring devices on each layer that matters."""
    kit, rule = drawer.kit, drawer.kit.rule
    names = layer_names(drawer)
    spaces = {
        kit.layer(names["diff"]): rule("diff_space"),
        kit.layer(names["poly"]): rule("poly_space"),
        kit.layer("metal1"): rule("metal1_space"),
        kit.layer("metal2"): rule("metal2_space"),
    }
    if "li" in kit.layers:
        spaces[kit.layer("li")] = rule("li_space")
    if "npc" in kit.layers:
        spaces[kit.layer("npc")] = rule("npc_space")
    return spaces


def draw_device_row(drawer: Drawer, cell: db.Cell, devices: list[Device], left: float, gate_y: float,
                    rail: str) -> DeviceRow:
    """Place devices left to right as close as each layer allows, and note their stubs."""
    spaces = spacing_rules(drawer)
    row = DeviceRow()
    edges: dict[tuple[int, int], float] = {}
    for device in devices:
        extents = layer_extents(drawer, device)

        # Find the least centre that clears the previous device
        x = left - min(box.left for box in extents.values())
        for layer, box in extents.items():
            if layer in edges and layer in spaces:
                x = max(x, edges[layer] + spaces[layer] - box.left)
        x = drawer.kit.snap(x)
        placed = draw_device(drawer, cell, device, x, gate_y)
        for layer, box in extents.items():
            edges[layer] = max(edges.get(layer, -1e9), box.right + x)
        row.devices.append(placed)

        # Note the stubs of every landing off the rail, and of the gate
        bottom_x, top_x = stub_positions(drawer, placed)
        for net, stub_x, landing in ((device.bottom, bottom_x, placed.bottom), (device.top, top_x, placed.top)):
            if net != rail:
                drawer.via1(cell, stub_x, landing.center().y)
                row.stubs.append(Stub(net, stub_x, landing.center().y))
        row.stubs.append(Stub(device.gate, placed.contact.left, gate_y))
    return row


def row_box(drawer: Drawer, cell: db.Cell) -> db.DBox:
    """Extent of every mask shape drawn so far in a cell."""
    box = db.DBox()
    for index in drawer.layout.layer_indexes():
        box += cell.dbbox_per_layer(index)
    return box


def ring_kind(kind: str) -> str:
    return {"nmos": "ptap", "pmos": "ntap"}[kind]


def rail_net(kind: str) -> str:
    return {"nmos": "VSS", "pmos": "VDD"}[kind]


def draw_guarded_rows(drawer: Drawer, name: str, rows: list[list[Device]], ports: list[str],
                      matched: tuple[tuple[str, str], ...] = ()) -> db.Cell:
    """Draw device rows side by side, each in its guard ring, under a channel of first-metal tracks.

    Each row holds devices of one kind. A landing or gate on the row's
    rail ties to its ring, and every other terminal rises on second metal
    across the ring to the track of its net. The two tracks of each
    matched pair of nets run over the same span.
    """
    rule = drawer.kit.rule
    snap = drawer.kit.snap
    cell = drawer.layout.create_cell(name)
    for devices in rows:
        kinds = {device.kind for device in devices}
        if len(kinds) != 1:
            raise KitError(f"a guarded row holds one device kind, got {', '.join(sorted(kinds))}")

    # Draw each row in a scratch cell to learn its extent
    margin = max(rule("diff_space_tap"), rule("metal1_space") + rule("metal1_width"))
    drawn = []
    for devices in rows:
        kind = devices[0].kind
        scratch = drawer.layout.create_cell(f"{name}_{kind}_row")
        row = draw_device_row(drawer, scratch, devices, 0.0, 0.0, rail_net(kind))
        drawn.append((kind, scratch, row))
    height = max(row_box(drawer, scratch).height() for _, scratch, _ in drawn)
    bottom = min(row_box(drawer, scratch).bottom for _, scratch, _ in drawn)

    # Seat each row in its ring, side by side
    rings = []
    stubs: list[Stub] = []
    for kind, scratch, row in drawn:
        extent = row_box(drawer, scratch)
        if rings:
            previous = rings[-1]
            gap = rule("nwell_enclose_ntap") + max(rule("nwell_space_ptap"), rule("nwell_space_ndiff"))
            left = previous.outer.right + gap
            left += rule("tap_height") + margin
        else:
            left = rule("tap_height") + margin
        shift = snap(left - extent.left)
        lift = snap(rule("tap_height") + margin - bottom)
        inner = db.DBox(left - margin, bottom + lift - margin, left + extent.width() + margin,
                        bottom + lift + height + margin)
        ring = draw_guard_ring(drawer, cell, ring_kind(kind), drawer.snapped(inner))
        rings.append(ring)
        cell.insert(db.DCellInstArray(scratch.cell_index(), db.DTrans(shift, lift)))

        # Cover the row with its implant
        diffusion = db.DBox()
        for placed in row.devices:
            diffusion += placed.diffusion.moved(shift, lift)
        enclose = rule("implant_enclose_diff")
        drawer.implant_band(cell, kind, diffusion, diffusion.left - enclose, diffusion.right + enclose)

        # Cover a low-threshold row's gates with the threshold layer
        if any(placed.device.low_threshold for placed in row.devices):
            if not all(placed.device.low_threshold for placed in row.devices):
                raise KitError(f"cell {name} mixes threshold types in one row")
            channels = db.DBox()
            for placed in row.devices:
                gate = placed.gate.moved(shift, lift)
                channels += db.DBox(placed.diffusion.left + shift, gate.bottom, placed.diffusion.right + shift, gate.top)
            enclose = rule("low_threshold_enclose_gate")
            drawer.box(cell, "lvtn", channels.enlarged(enclose, enclose))

        # Tie rail terminals to the ring's centre line
        rail = rail_net(kind)
        ring_bottom = ring.outer.bottom + rule("tap_height") / 2
        ring_top = ring.outer.top - rule("tap_height") / 2
        for placed in row.devices:
            moved_bottom = placed.bottom.moved(shift, lift)
            moved_top = placed.top.moved(shift, lift)
            if placed.device.bottom == rail:
                drawer.metal(cell, 1, db.DBox(moved_bottom.left, ring_bottom, moved_bottom.right, moved_bottom.top))
            if placed.device.top == rail:
                drawer.metal(cell, 1, db.DBox(moved_top.left, moved_top.bottom, moved_top.right, ring_top))
        for stub in row.stubs:
            moved = Stub(stub.net, stub.x + shift, stub.y + lift)
            if stub.net == rail:
                drawer.metal(cell, 2, db.DBox(moved.x - line_half(drawer), moved.y,
                                              moved.x + line_half(drawer), ring_top))
                drawer.via1(cell, moved.x, ring_top)
            else:
                stubs.append(moved)
    cell.flatten(-1, True)

    # Lay one track a net above the rings, each between two shields
    # Every track sees the first ring's rail on both sides, so that the two
    # halves of a differential pair couple alike to the clock and to each other.
    nets = sorted({stub.net for stub in stubs}, key=lambda net: (net not in ports, net))
    half = track_width(drawer) / 2
    shield_half = rule("metal1_width") / 2
    space = rule("metal1_space")
    left, right = rings[0].outer.left, rings[-1].outer.right
    y = max(ring.outer.top for ring in rings) + space + shield_half
    shields = [snap(y)]
    tracks = {}
    partners = {first: second for first, second in matched} | {second: first for first, second in matched}
    for net in nets:
        y = snap(y + shield_half + space + half)
        xs = [stub.x for stub in stubs if stub.net in (net, partners.get(net))]
        reach = rule("via1_size") / 2 + rule("metal1_enclose_via1_end")
        length = max(max(xs) - min(xs) + 2 * reach, rule("metal1_area") / (2 * half))
        middle = (max(xs) + min(xs)) / 2
        track = drawer.metal(cell, 1, db.DBox(middle - length / 2, y - half, middle + length / 2, y + half))
        tracks[net] = track
        if net in ports:
            drawer.pin(cell, 1, net, track)
        y = snap(y + half + space + shield_half)
        shields.append(y)

    # Tie the shields to the first ring over its left side
    tie = rings[0].outer.left + rule("tap_height") / 2
    ring_top = rings[0].outer.top - rule("tap_height") / 2
    for shield in shields:
        drawer.metal(cell, 1, db.DBox(left, shield - shield_half, right, shield + shield_half))
        drawer.via1(cell, tie, shield)
    drawer.metal(cell, 2, db.DBox(tie - line_half(drawer), ring_top, tie + line_half(drawer), shields[-1]))
    drawer.via1(cell, tie, ring_top)

    # Run each stub up to its track
    for stub in stubs:
        y = tracks[stub.net].center().y
        drawer.metal(cell, 2, db.DBox(stub.x - line_half(drawer), stub.y, stub.x + line_half(drawer), y))
        drawer.via1(cell, stub.x, y)

    # Label the rails on their rings
    for ring in rings:
        drawer.pin(cell, 1, rail_net({"ptap": "nmos", "ntap": "pmos"}[ring.kind]), ring.metal[0])

    drawer.box(cell, "boundary", row_box(drawer, cell))
    return cell


def line_half(drawer: Drawer) -> float:
    rule = drawer.kit.rule
    return max(rule("metal2_width"), rule("via1_size") + 2 * rule("metal2_enclose_via1")) / 2

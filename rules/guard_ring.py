"""Guard ring rule."""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from birail.kits import Kit, get_kit

# Layers of each kit by role
# SG13G2 has no tap layer, so its taps are the Activ that no gate crosses.
ROLES = {
    "sky130": {"poly": "poly", "diffusion": "diff", "tap": "tap", "p_implant": "psdm", "n_implant": "nsdm",
               "contacts": ("licon", "mcon")},
    "sg13g2": {"poly": "gatpoly", "diffusion": "activ", "tap": None, "p_implant": "psd", "n_implant": None,
               "contacts": ("cont",)},
}

RING_NAMES = {"ptap": "substrate-tap", "ntap": "n-well-tap"}
RING_OF = {"nmos": "ptap", "pmos": "ntap"}


class RuleError(ValueError):
    """A layout, cell or kit that the rule cannot read."""


@dataclass
class Layers:
    """The merged shapes of one cell that the rule reads."""

    gates: dict[str, db.Region]
    misfits: dict[str, db.Region]
    taps: dict[str, db.Region]
    metal: db.Region
    contacts: dict[str, db.Region]
    reach: int
    dbu: float


def read_cell(path: Path | str, name: str) -> tuple[db.Layout, db.Cell]:
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"layout {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"layout {path} is not a readable GDS file: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        names = ", ".join(sorted(each.name for each in layout.each_cell())) or "none"
        raise RuleError(f"layout {path} has no cell '{name}'; its cells are {names}")
    return layout, cell


def read_layers(kit: Kit, layout: db.Layout, cell: db.Cell) -> Layers:
    if kit.name not in ROLES:
        raise RuleError(f"the guard ring rule has no layers for kit {kit.name}")
    roles = ROLES[kit.name]

    def region(name: str | None) -> db.Region:
        if name is None:
            return db.Region()
        index = layout.find_layer(*kit.layer(name))
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()

    # Split diffusion from tap
    poly, diffusion = region(roles["poly"]), region(roles["diffusion"])
    if roles["tap"] is None:
        tap = diffusion.not_interacting(poly)
        diffusion = diffusion.interacting(poly)
    else:
        tap = region(roles["tap"])

    # Sort gates by well and implant
    well, p_implant = region("nwell"), region(roles["p_implant"])
    gates = (poly & diffusion).merged()
    in_well, outside = gates.overlapping(well), gates.not_overlapping(well)
    gates = {"nmos": outside.not_overlapping(p_implant), "pmos": in_well.overlapping(p_implant)}
    misfits = {"n-type diffusion inside n-well": in_well.not_overlapping(p_implant),
               "p-type diffusion outside n-well": outside.overlapping(p_implant)}

    # Type the taps
    ntap = (tap & well) - p_implant
    if roles["n_implant"] is not None:
        ntap &= region(roles["n_implant"])
    taps = {"ptap": ((tap & p_implant) - well).merged(), "ntap": ntap.merged()}

    contacts = {name: region(name) for name in roles["contacts"]}
    reach = round(kit.rule("tap_height") / layout.dbu)
    return Layers(gates, misfits, taps, region("metal1"), contacts, reach, layout.dbu)


def rings_around(region: db.Region, device: db.Polygon) -> list[db.Polygon]:
    """The polygons of region with a hole that holds device, the tightest first."""
    found = []
    for polygon in region.each():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if not db.Region(device).inside(inside).is_empty():
                found.append(polygon)
                break
    return sorted(found, key=lambda polygon: polygon.bbox().area())


def ring_problem(layers: Layers, device: db.Polygon, kind: str) -> str | None:
    """What keeps device out of a closed, contacted ring of this kind, or None."""
    rings = rings_around(layers.taps[kind], device)
    if not rings:
        other = "ntap" if kind == "ptap" else "ptap"
        found = f", only a {RING_NAMES[other]} ring" if rings_around(layers.taps[other], device) else ""
        return f"no closed {RING_NAMES[kind]} ring around it{found}"
    problems = []
    for ring in rings:
        metal = rings_around((layers.metal & db.Region(ring)).merged(), device)
        if not metal:
            problems.append(f"its {RING_NAMES[kind]} ring has no closed metal1 over its tap")
            continue

        # Grow each contact by a tap height, so that contacts two tap heights apart still join
        covered = db.Region(metal[0])
        missing = [name for name, contacts in layers.contacts.items()
                   if not rings_around((contacts.inside(covered).sized(layers.reach) & covered).merged(), device)]
        if missing:
            problems.append(f"its {RING_NAMES[kind]} ring lacks {' and '.join(missing)} contacts all around")
            continue
        return None
    return problems[0]


def position(layers: Layers, device: db.Polygon) -> str:
    centre = device.bbox().center().to_dtype(layers.dbu)
    return f"({centre.x:.3f}, {centre.y:.3f}) um"


def check_cell(kit: Kit, path: Path | str, name: str) -> tuple[str, list[str]]:
    """A summary of the cell and a line for each device that is not guarded."""
    layout, cell = read_cell(path, name)
    layers = read_layers(kit, layout, cell)
    problems = []
    for kind, gates in layers.gates.items():
        for device in gates.each():
            problem = ring_problem(layers, device, RING_OF[kind])
            if problem:
                problems.append(f"{kind} at {position(layers, device)}: {problem}")
    for misfit, gates in layers.misfits.items():
        problems.extend(f"gate at {position(layers, device)}: {misfit}" for device in gates.each())
    counts = {kind: gates.count() for kind, gates in layers.gates.items()}
    others = sum(gates.count() for gates in layers.misfits.values())
    summary = (f"{kit.name} {name}: {counts['nmos']} nmos, {counts['pmos']} pmos and {others} other gates, "
               f"{len(problems)} not guarded")
    return summary, problems


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="rules/guard_ring.py",
                                     description="Require every transistor of a cell inside a guard ring of its type.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("--kit", required=True)
    args = parser.parse_args(argv)

    # Count any error as a failure, never a pass
    try:
        summary, problems = check_cell(get_kit(args.kit), args.gds, args.cell)
    except Exception as error:
        print(f"error: {error}", file=sys.stderr)
        print("guard ring rule: fail")
        return 2
    print(summary)
    for problem in problems:
        print(f"  {problem}")
    print(f"guard ring rule: {'fail' if problems else 'pass'}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())

"""Build every view of the primitive cells."""
from __future__ import annotations

import argparse
import io
import sys
from pathlib import Path

import hdl21 as h

from .kits import KitError, get_kit
from .primitives import cells


def write_schematic(module, path: Path) -> None:
    text = io.StringIO()
    h.netlist(module, text, fmt="spice")
    path.write_text(text.getvalue())


def build(kit_name: str, out: Path, only: list[str] | None = None) -> list[str]:
    kit = get_kit(kit_name)
    table = cells(kit)
    names = only or list(table)
    for name in names:
        if name not in table:
            raise KitError(f"kit {kit.name} has no cell '{name}'; its cells are {', '.join(table)}")
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "spice").mkdir(parents=True, exist_ok=True)
    for name in names:
        primitive = table[name]
        print(f"building {kit.name} {name}", flush=True)
        primitive.layout(kit, name).write(str(out / "gds" / f"{name}.gds"))
        write_schematic(primitive.schematic(kit, name), out / "spice" / f"{name}.spice")
    return names


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m birail.build", description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        build(args.kit, args.out, args.cells or None)
    except KitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Pass multiplexer netlists and columns."""
from __future__ import annotations

from collections import Counter
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from birail.kits import get_kit
from birail.primitives import INNER_PARALLEL, SIZES, cells
from birail.primitives.array_tile import cell_pins
from birail.primitives.common import drawer_for
from birail.checks.netlist_check import flatten_netlist, read_netlist
from conftest import KITS, ROOT

TYPES = ("pmos", "nmos")

# Devices of each multiplexer as kind, line, gate and output
PASSES = {
    "pmos": [("pmos", "BL1", "SELA_B", "OUTP"), ("pmos", "BLB1", "SELA_B", "OUTN"),
             ("pmos", "BL2", "SELB_B", "OUTP"), ("pmos", "BLB2", "SELB_B", "OUTN")],
    "nmos": [("nmos", "BL3", "SELB", "OUTP"), ("nmos", "BLB3", "SELB", "OUTN"),
             ("nmos", "BL4", "SELA", "OUTP"), ("nmos", "BLB4", "SELA", "OUTN")],
}
PARALLEL = {
    "pmos": [("nmos", "BL2", "SELB", "OUTP"), ("nmos", "BLB2", "SELB", "OUTN")],
    "nmos": [("pmos", "BL3", "SELB_B", "OUTP"), ("pmos", "BLB3", "SELB_B", "OUTN")],
}
BODIES = {"nmos": "VSS", "pmos": "VDD"}

# Largest difference in fF between OUTP's and OUTN's capacitance to one select
# Drawn as it is, the extraction gives up to 0.05 fF on SKY130 and 0.04 fF on
# SG13G2. Without the VDD shield OUTP of mux4to2_pmos carries 0.27 fF (SKY130)
# and 0.55 fF (SG13G2) more, and with the strips one space above the landings
# OUTN carried 0.08 to 0.12 fF more.
SELECT_COUPLING_FF = 0.06


def expected(kit_name: str, kind: str) -> Counter:
    table = PASSES[kind] + (PARALLEL[kind] if INNER_PARALLEL[kit_name][kind] else [])
    return Counter(table)


def found(devices) -> Counter:
    """Each device as kind, line, gate and output, or as its raw nets where it joins no line and output."""
    table = Counter()
    for device in devices:
        lines = sorted(net for net in device.channel if net.startswith("BL"))
        outputs = sorted(net for net in device.channel if net.startswith("OUT"))
        if len(lines) == 1 and len(outputs) == 1 and device.body == BODIES[device.kind]:
            table[(device.kind, lines[0], device.gate, outputs[0])] += 1
        else:
            table[(device.kind, device.drain, device.gate, device.source, device.body)] += 1
    return table


def compare(kit_name: str, kind: str, devices) -> None:
    have, want = found(devices), expected(kit_name, kind)
    for entry in sorted(have - want):
        print(f"  unexpected {entry}")
    for entry in sorted(want - have):
        print(f"  missing {entry}")
    assert have == want


def extracted(kit_name: str, name: str) -> Path:
    """The extracted netlist of a built cell, which make extracted writes."""
    path = ROOT / "build" / kit_name / "extracted" / f"{name}.spice"
    print(f"\n{kit_name} {name} extracted by signoff, from {path}")
    if not path.is_file():
        pytest.fail(f"no extracted netlist at {path}; run make extracted")
    return path


# Check the built views

@pytest.mark.parametrize("kind", TYPES)
@pytest.mark.parametrize("kit_name", KITS)
def test_built_schematic_joins_each_line_to_its_output(built, kit_name, kind):
    kit = get_kit(kit_name)
    name = f"mux4to2_{kind}"
    print(f"\n{kit_name} {name} schematic, parallel inner devices: {INNER_PARALLEL[kit_name][kind]}")
    devices = read_netlist(built.spice(kit_name, name), kit)
    for device in devices:
        print(f"  {device.name} {device.model} d={device.drain} g={device.gate} s={device.source} "
              f"w={device.width} l={device.length}")
    compare(kit_name, kind, devices)
    sizes = SIZES[kit_name]["cell"]
    assert all((device.width, device.length) == (sizes.width, sizes.length) for device in devices)


@pytest.mark.parametrize("kind", TYPES)
@pytest.mark.parametrize("kit_name", KITS)
def test_extracted_layout_joins_each_line_to_its_output(kit_name, kind):
    name = f"mux4to2_{kind}"
    path = extracted(kit_name, name)
    devices = flatten_netlist(path.read_text(), get_kit(kit_name), name, str(path), parasitics=True)
    print(f"  {len(devices)} devices")
    compare(kit_name, kind, devices)


def coupling(path: Path) -> dict[frozenset[str], float]:
    """The capacitance in fF between each two nets of an extracted netlist."""
    table: dict[frozenset[str], float] = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        if len(words) != 4:
            pytest.fail(f"{path} line {number}: cannot read capacitor '{line}'")
        nets = frozenset(words[1:3])
        table[nets] = table.get(nets, 0.0) + float(words[3]) * 1e15
    return table


@pytest.mark.parametrize("kind", TYPES)
@pytest.mark.parametrize("kit_name", KITS)
def test_extracted_outputs_couple_alike_to_each_select(kit_name, kind):
    name = f"mux4to2_{kind}"
    path = extracted(kit_name, name)
    print(f"  OUTP and OUTN to each select, at most {SELECT_COUPLING_FF} fF apart")
    table = coupling(path)
    selects = cells(get_kit(kit_name))[name].selects
    differences = []
    for select in selects:
        outp, outn = (table.get(frozenset((output, select)), 0.0) for output in ("OUTP", "OUTN"))
        print(f"  {select}: OUTP {outp:.3f} fF, OUTN {outn:.3f} fF")
        differences.append(abs(outp - outn))
    assert max(differences) <= SELECT_COUPLING_FF


@pytest.mark.parametrize("kit_name", KITS)
def test_swapped_select_found(built, kit_name):
    kit = get_kit(kit_name)
    devices = read_netlist(built.spice(kit_name, "mux4to2_pmos"), kit)
    print(f"\n{kit_name} mux4to2_pmos with the gates of the first two devices exchanged must differ")
    first, second = next(d for d in devices if d.gate == "SELA_B"), next(d for d in devices if d.gate == "SELB_B")
    changed = [replace(d, gate=second.gate) if d is first else replace(d, gate=first.gate) if d is second else d
               for d in devices]
    with pytest.raises(AssertionError):
        compare(kit_name, "pmos", changed)


# Check the columns against the array

def line_pins(kit_name: str, path: Path, name: str) -> dict[str, float]:
    """The x centre of each bit-line pin of a built cell, in um."""
    layout = db.Layout()
    layout.read(str(path))
    drawer = drawer_for(get_kit(kit_name), layout)
    return {port: round(box.center().x, 4) for port, (_, box) in cell_pins(drawer, layout.cell(name)).items()
            if port.startswith("BL")}


@pytest.mark.parametrize("kit_name", KITS)
def test_bit_lines_run_straight_in(built, kit_name):
    tile = line_pins(kit_name, built.gds(kit_name, "array_tile"), "array_tile")
    pmos = line_pins(kit_name, built.gds(kit_name, "mux4to2_pmos"), "mux4to2_pmos")
    nmos = line_pins(kit_name, built.gds(kit_name, "mux4to2_nmos"), "mux4to2_nmos")

    # Place the NMOS multiplexer beside the PMOS one, under pairs 3 and 4
    layout = db.Layout()
    layout.read(str(built.gds(kit_name, "mux4to2_pmos")))
    drawer = drawer_for(get_kit(kit_name), layout)
    width = layout.cell("mux4to2_pmos").dbbox_per_layer(drawer.index("boundary")).width()
    placed = pmos | {port: round(x + width, 4) for port, x in nmos.items()}
    print(f"\n{kit_name} bit-line pins, array tile against the two multiplexers side by side")
    for port in sorted(tile):
        print(f"  {port}: tile {tile[port]} um, multiplexer {placed.get(port)} um")
    assert placed == tile

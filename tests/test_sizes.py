"""Device size limits of both kits."""
from __future__ import annotations

import os
import subprocess
import sys

import klayout.db as db
import pytest

from birail.kits import KitError, get_kit
from birail.primitives.common import drawer_for
from conftest import KITS

# Least width and length in um of each kit's core devices
LEAST = {
    "sky130": {"width": 0.42, "length": 0.15},
    "sg13g2": {"width": 0.15, "length": 0.13},
}
STEP = 0.005
KINDS = ["nmos", "pmos"]


def sizes_at(kit_name: str, what: str, value: float) -> tuple[float, float]:
    """Width and length with one of them set to value and the other at its least."""
    width, length = LEAST[kit_name]["width"], LEAST[kit_name]["length"]
    return (value, length) if what == "width" else (width, value)


def draw(kit_name: str, kind: str, width: float, length: float) -> tuple[db.Layout, db.Cell]:
    """A layout holding one drawn transistor, and its cell."""
    layout = db.Layout()
    drawer = drawer_for(get_kit(kit_name), layout)
    cell = layout.create_cell("device")
    drawer.mos(cell, kind, width, length, 0.0, 0.0)
    return layout, cell


# Check the kit tables

@pytest.mark.parametrize("kit_name", KITS)
def test_kit_holds_the_rule_minimums(kit_name):
    kit = get_kit(kit_name)
    print(f"\n{kit_name}: least widths {kit.minimum_width}, least lengths {kit.minimum_length}")
    for kind in KINDS:
        assert kit.minimum_width[kind] == LEAST[kit_name]["width"]
        assert kit.minimum_length[kind] == LEAST[kit_name]["length"]


# Step across each limit

def drawn_area(kit_name: str, kind: str, width: float, length: float) -> float:
    _, cell = draw(kit_name, kind, width, length)
    return cell.dbbox().area()


ENTRIES = {
    "size check": lambda kit_name, kind, width, length: get_kit(kit_name).check_size(kind, width, length),
    "schematic device": lambda kit_name, kind, width, length: get_kit(kit_name).mos(kind, width, length),
    "drawn device": drawn_area,
}


@pytest.mark.parametrize("entry", list(ENTRIES))
@pytest.mark.parametrize("what", ["width", "length"])
@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("kit_name", KITS)
def test_size_at_its_limit(kit_name, kind, what, entry):
    least = LEAST[kit_name][what]
    past = round(least - STEP, 3)
    make = ENTRIES[entry]
    print(f"\n{kit_name} {kind} {entry}: {what} {past} um is refused and {least} um taken")

    # Pass just inside
    made = make(kit_name, kind, *sizes_at(kit_name, what, least))
    if entry == "drawn device":
        print(f"  {least} um: {made:.3f} um2 drawn")
        assert made > 0

    # Fail just past
    with pytest.raises(KitError) as caught:
        make(kit_name, kind, *sizes_at(kit_name, what, past))
    print(f"  {caught.value}")
    assert f"{kind} {what} {past} um is under the kit minimum {least} um" in str(caught.value)


# Refuse a broken PCell

@pytest.mark.parametrize("kind", KINDS)
def test_broken_pcell_refused(kind):
    # Use 0.255 um, which the PCell draws without contacts; 0.26 um is a whole step of 10 nm
    kit = get_kit("sg13g2")
    length = LEAST["sg13g2"]["length"]
    print(f"\nsg13g2 {kind}: width 0.255 um is refused as a broken PCell and 0.26 um drawn whole")
    with pytest.raises(KitError) as caught:
        draw("sg13g2", kind, 0.255, length)
    print(f"  {caught.value}")
    assert "broken device" in str(caught.value)

    # Count the contacts of the whole device
    layout, cell = draw("sg13g2", kind, 0.26, length)
    contacts = cell.shapes(layout.layer(*kit.layer("cont"))).size()
    print(f"  0.26 um: {contacts} contacts")
    assert contacts >= 2


# Check low-threshold devices

def test_low_threshold_length_at_its_limit():
    kit = get_kit("sky130")
    least = kit.low_threshold_length["pmos"]
    print(f"\nsky130 low-threshold pmos: least length {least} um, one grid step under it refused")
    assert least == 0.35
    kit.check_size("pmos", 1.0, least, low_threshold=True)
    with pytest.raises(KitError, match="under the kit minimum 0.35"):
        kit.check_size("pmos", 1.0, round(least - STEP, 3), low_threshold=True)
    assert kit.device("pmos", low_threshold=True) == "sky130_fd_pr__pfet_01v8_lvt"


@pytest.mark.parametrize("kit_name,kind", [("sky130", "nmos"), ("sg13g2", "nmos"), ("sg13g2", "pmos")])
def test_missing_low_threshold_device_is_refused(kit_name, kind):
    print(f"\n{kit_name}: no low-threshold {kind}")
    with pytest.raises(KitError, match="no low-threshold"):
        get_kit(kit_name).mos(kind, 1.0, 0.5, low_threshold=True)


# Load the PCells beside another process

def test_pcells_load_in_a_temporary_folder_of_their_own(tmp_path):
    # Block the names that the kit's preprocessor writes in the shared folder
    # Another process loading the PCells at the same time would delete such a
    # file under this process, so the load must not use the shared folder.
    for name in ("via_stack_code_pre.py", "nmos_code_pre.py", "pmos_code_pre.py"):
        (tmp_path / name).mkdir()
    script = ("from birail.kits import get_kit\n"
              "from birail.layout.sg13g2 import load_pcells\n"
              "load_pcells(get_kit('sg13g2'))\n"
              "print('loaded')\n")
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=120,
                            env=dict(os.environ, TMPDIR=str(tmp_path)))
    print(f"\nsg13g2 PCells with the shared temporary names blocked: {result.stdout.strip() or result.stderr[-300:]}")
    assert result.returncode == 0 and "loaded" in result.stdout

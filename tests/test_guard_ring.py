"""Guard ring cell and the guard ring rule."""
from __future__ import annotations

import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from birail.kits import KitError, get_kit
from birail.layout.guard_ring import draw_guard_ring
from birail.primitives.common import drawer_for
from birail.primitives.guard_ring import GuardRing
from conftest import KITS

RULE = Path(__file__).resolve().parents[1] / "rules" / "guard_ring.py"
RING_OF = {"nmos": "ptap", "pmos": "ntap"}
OTHER = {"ptap": "ntap", "ntap": "ptap"}
DEVICES = ["nmos", "pmos"]

# Clear space in um between a device's shapes and its ring
MARGIN = 0.5


def load_rule():
    spec = importlib.util.spec_from_file_location("guard_ring_rule", RULE)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


rule = load_rule()


def run_rule(path: Path, cell: str, kit_name: str) -> subprocess.CompletedProcess:
    result = subprocess.run([sys.executable, str(RULE), str(path), cell, "--kit", kit_name],
                            capture_output=True, text=True, timeout=300)
    for line in (result.stdout + result.stderr).strip().splitlines():
        print(f"  {line}")
    print(f"  exit {result.returncode}")
    return result


def tap_layer(kit_name: str) -> str:
    return "tap" if "tap" in get_kit(kit_name).layers else "activ"


def cut(layout: db.Layout, cell: db.Cell, kit_name: str, layer: str, gap: db.DBox) -> None:
    """Remove gap from every shape of one layer of a flat cell."""
    index = layout.layer(*get_kit(kit_name).layer(layer))
    remains = db.Region(cell.shapes(index)) - db.Region(gap.to_itype(layout.dbu))
    cell.shapes(index).clear()
    cell.shapes(index).insert(remains)


def write_trial(tmp_path: Path, kit_name: str, device: str, ring_kind: str | None, beside: bool = False,
                cut_layers: tuple[str, ...] = (), whole_side: bool = False) -> Path:
    """Write one transistor of twice the least width, in a ring or beside one.

    cut_layers are cut across the ring's left side, by one grid step or,
    with whole_side, along the whole side.
    """
    kit = get_kit(kit_name)
    layout = db.Layout()
    drawer = drawer_for(kit, layout)
    cell = layout.create_cell("trial")
    terminals = drawer.mos(cell, device, 2 * kit.minimum_width[device], kit.minimum_length[device], 0.0, 0.0)
    if device == "pmos":
        enclose = kit.rule("nwell_enclose_pdiff")
        drawer.well(cell, terminals.diffusion.enlarged(enclose, enclose))

    # Ring the device, or draw the ring to its right
    inner = cell.dbbox().enlarged(MARGIN, MARGIN)
    if beside:
        inner = inner.moved(inner.width() + 2 * MARGIN + 2 * kit.rule("tap_height"), 0.0)
    if ring_kind is not None:
        ring = draw_guard_ring(drawer, cell, ring_kind, inner)
        step = kit.grid
        middle = kit.snap(ring.inner.center().y)
        gap = db.DBox(ring.outer.left - step, middle, ring.inner.left + step, middle + step)
        if whole_side:
            gap = db.DBox(ring.outer.left - step, ring.inner.bottom, ring.inner.left + step, ring.inner.top)
        for layer in cut_layers:
            cut(layout, cell, kit_name, layer, gap)

    path = tmp_path / f"{kit_name}_{device}.gds"
    layout.write(str(path))
    return path


def contact_layers(kit_name: str) -> tuple[str, ...]:
    return tuple(rule.ROLES[kit_name]["contacts"])


def assert_fails(result: subprocess.CompletedProcess, device: str, *words: str) -> None:
    lines = result.stdout.splitlines()
    assert result.returncode == 1
    assert lines[-1] == "guard ring rule: fail"
    offending = [line for line in lines if line.strip().startswith(f"{device} at (")
                 or line.strip().startswith("gate at (")]
    assert len(offending) == 1
    for word in words:
        assert word in offending[0]


# Judge rings around one device

@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("kit_name", KITS)
def test_intact_ring_passes(tmp_path, kit_name, device):
    print(f"\n{kit_name}: {device} inside an intact {RING_OF[device]} ring")
    result = run_rule(write_trial(tmp_path, kit_name, device, RING_OF[device]), "trial", kit_name)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "guard ring rule: pass"
    assert f"1 {device}" in result.stdout


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("kit_name", KITS)
def test_gap_in_tap_fails(tmp_path, kit_name, device):
    print(f"\n{kit_name}: {device} inside a {RING_OF[device]} ring whose tap has a gap of one grid step")
    path = write_trial(tmp_path, kit_name, device, RING_OF[device], cut_layers=(tap_layer(kit_name),))
    assert_fails(run_rule(path, "trial", kit_name), device, "no closed")


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("kit_name", KITS)
def test_gap_in_metal_fails(tmp_path, kit_name, device):
    print(f"\n{kit_name}: {device} inside a {RING_OF[device]} ring whose metal1 has a gap of one grid step")
    path = write_trial(tmp_path, kit_name, device, RING_OF[device], cut_layers=("metal1",))
    assert_fails(run_rule(path, "trial", kit_name), device, "no closed metal1")


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("kit_name", KITS)
def test_side_without_contacts_fails(tmp_path, kit_name, device):
    print(f"\n{kit_name}: {device} inside a {RING_OF[device]} ring with no contacts on one side")
    path = write_trial(tmp_path, kit_name, device, RING_OF[device], cut_layers=contact_layers(kit_name),
                       whole_side=True)
    assert_fails(run_rule(path, "trial", kit_name), device, "contacts all around")


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("kit_name", KITS)
def test_wrong_ring_fails(tmp_path, kit_name, device):
    wrong = OTHER[RING_OF[device]]
    print(f"\n{kit_name}: {device} inside an intact {wrong} ring")
    # An n-well ring's well turns the NMOS into n-type diffusion in n-well
    reason = {"nmos": "n-type diffusion inside n-well", "pmos": "only a substrate-tap ring"}[device]
    assert_fails(run_rule(write_trial(tmp_path, kit_name, device, wrong), "trial", kit_name), device, reason)


@pytest.mark.parametrize("device", DEVICES)
@pytest.mark.parametrize("kit_name", KITS)
def test_device_outside_ring_fails(tmp_path, kit_name, device):
    print(f"\n{kit_name}: {device} beside an intact {RING_OF[device]} ring")
    path = write_trial(tmp_path, kit_name, device, RING_OF[device], beside=True)
    assert_fails(run_rule(path, "trial", kit_name), device, "no closed")


# Refuse inputs that cannot be judged

@pytest.mark.parametrize("kit_name", KITS)
def test_missing_gds_fails(tmp_path, kit_name):
    print(f"\n{kit_name}: a GDS that does not exist")
    missing = tmp_path / "missing.gds"
    result = run_rule(missing, "trial", kit_name)
    assert result.returncode != 0
    assert f"layout {missing} does not exist" in result.stderr
    assert result.stdout.splitlines()[-1] == "guard ring rule: fail"


@pytest.mark.parametrize("kit_name", KITS)
def test_missing_cell_fails(tmp_path, kit_name):
    print(f"\n{kit_name}: a cell that the GDS does not hold")
    result = run_rule(write_trial(tmp_path, kit_name, "nmos", "ptap"), "nocell", kit_name)
    assert result.returncode != 0
    assert "no cell 'nocell'" in result.stderr and "trial" in result.stderr
    assert result.stdout.splitlines()[-1] == "guard ring rule: fail"


def test_unknown_kit_fails(tmp_path):
    print("\nthe rule run with kit nokit")
    result = run_rule(write_trial(tmp_path, "sky130", "nmos", "ptap"), "trial", "nokit")
    assert result.returncode != 0
    assert "unknown kit 'nokit'" in result.stderr
    assert result.stdout.splitlines()[-1] == "guard ring rule: fail"


# Check the guard ring cell

@pytest.mark.parametrize("kind,port", [("ptap", "VSS"), ("ntap", "VDD")])
@pytest.mark.parametrize("kit_name", KITS)
def test_cell_schematic(kit_name, kind, port):
    kit = get_kit(kit_name)
    primitive = GuardRing(kind=kind)
    print(f"\n{kit_name}: {kind} guard ring schematic has one {primitive.device_kind} with its body on {port}")
    module = primitive.schematic(kit, "guard_ring")
    assert list(module.ports) == ["D", "G", "S", port]
    assert list(module.instances) == ["guarded"]


@pytest.mark.parametrize("kind,port", [("ptap", "VSS"), ("ntap", "VDD")])
@pytest.mark.parametrize("kit_name", KITS)
def test_cell_layout(tmp_path, kit_name, kind, port):
    kit = get_kit(kit_name)
    primitive = GuardRing(kind=kind)
    print(f"\n{kit_name}: {kind} guard ring around a {primitive.device.width} by {primitive.device.length} um "
          f"{primitive.device_kind}, flat, labelled and closed per the rule")
    path = tmp_path / "guard_ring.gds"
    primitive.layout(kit, "guard_ring").write(str(path))
    layout, cell = rule.read_cell(path, "guard_ring")
    assert [each.name for each in layout.each_cell()] == ["guard_ring"]

    # Frame every layer
    frame = db.Region(cell.begin_shapes_rec(layout.find_layer(*kit.layer("boundary")))).bbox()
    assert frame == cell.bbox()

    # Find every port's label on metal1
    labels = [shape.text for shape in cell.shapes(layout.find_layer(*kit.layer("metal1_label"))).each()]
    assert sorted(text.string for text in labels) == sorted(["D", "G", "S", port])
    metal = db.Region(cell.shapes(layout.find_layer(*kit.layer("metal1"))))
    for label in labels:
        assert metal.interacting(db.Region(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1)))

    result = run_rule(path, "guard_ring", kit_name)
    print(f"  rule: {result.stdout.strip().splitlines()[-1]}")
    assert result.returncode == 0


# Size rings from the kit's rules

@pytest.mark.parametrize("kind", ["ptap", "ntap"])
@pytest.mark.parametrize("kit_name", KITS)
def test_ring_size(kit_name, kind):
    kit = get_kit(kit_name)
    tap = kit.rule("tap_height")
    print(f"\n{kit_name}: {kind} ring {tap} um wide around a clear box, one of whose sides is an odd number of steps")
    drawer = drawer_for(kit, db.Layout())
    cell = drawer.layout.create_cell("trial")
    ring = draw_guard_ring(drawer, cell, kind, db.DBox(1.0, 1.0, 4.0, 2.005))
    print(f"  outer {ring.outer}, inner {ring.inner}, well {ring.well}")
    assert ring.inner == db.DBox(1.0, 1.0, 4.0, 2.01)
    assert ring.outer == ring.inner.enlarged(tap, tap)
    assert db.Region([box.to_itype(0.001) for box in ring.metal]).merged().count() == 1
    if kind == "ntap":
        enclose = kit.rule("nwell_enclose_ntap")
        assert ring.well == ring.outer.enlarged(enclose, enclose)
    else:
        assert ring.well is None
    assert [each.name for each in drawer.layout.each_cell()] == ["trial"]


@pytest.mark.parametrize("kit_name", KITS)
def test_bad_ring_refused(kit_name):
    kit = get_kit(kit_name)
    print(f"\n{kit_name}: a ring of kind 'nwell'")
    drawer = drawer_for(kit, db.Layout())
    with pytest.raises(KitError, match="neither ptap nor ntap"):
        draw_guard_ring(drawer, drawer.layout.create_cell("trial"), "nwell", db.DBox(0, 0, 2, 2))
    with pytest.raises(KitError, match="neither ptap nor ntap"):
        GuardRing(kind="nwell").check(kit)

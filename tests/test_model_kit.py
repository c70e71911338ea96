"""Ladder model on the kits' transistor models."""
from __future__ import annotations

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from birail.kits import get_kit
from birail.model import links
from birail.model.__main__ import main
from birail.model.ladder import ModelError

ROOT = Path(__file__).resolve().parents[1]
BENCH_LINE = 25e-15
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def ngspice(folder: Path, kit_name: str, deck: str) -> str:
    """Run a deck with the kit's compiled models and return its printout."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(get_kit(kit_name).spice_init()) + "\n")
    (folder / "check.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "check.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)\b", log):
        pytest.fail(f"ngspice failed on {folder / 'check.sp'}; see {folder / 'check.log'}")
    return log


def figure(log: str, name: str) -> float:
    found = re.search(rf"(?m)^{name}\s*=\s*({NUMBER})", log)
    assert found, f"the run printed no {name}"
    return float(found[1])


def header(kit_name: str, corner: links.Corner) -> list[str]:
    return [*get_kit(kit_name).model_lines(corner.process), f".temp {corner.temp:g}"]


def test_middle_link_against_link_bench(tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the path")
    print("\nmiddle link of SKY130 at tt against the link bench's transmission-gate link")

    # Run the link bench on the schematic
    done = subprocess.run(["signoff", "sim", "signoff/crrom_sky130.toml", "link", "--corner", "tt", "--schematic",
                           "-j", "1", "--out", str(tmp_path / "bench")], cwd=ROOT, capture_output=True, text=True)
    found = re.search(rf"gate_ns=({NUMBER})", done.stdout)
    assert done.returncode == 0 and found, f"the link bench gave no gate_ns:\n{done.stdout}\n{done.stderr}"
    bench_ns = float(found[1])

    # Take the conductance where the two lines meet, and at the bench's start
    corner = links.read_corner("sky130", "tt")
    vcc = corner.vdd
    figures = {}
    for name, (upper, lower) in (("meeting", (0.505, 0.495)), ("start", (0.625, 0.375))):
        levels = [upper * vcc, lower * vcc]
        ends = [(vcc, levels[0]), (levels[0], levels[1]), (levels[1], 0.0)]
        run = links.run_links("sky130", corner, levels, ends, tmp_path / name, "schematic", rows=1,
                              equalizers=False)
        figures[name] = run
        print(f"  {name}: {run.conductance[1] * 1e6:.2f} uS across {(upper - lower) * vcc:.3f} V")

    # Compare (R C / 2) ln 50 with the bench
    meeting = figures["meeting"]
    line = BENCH_LINE + meeting.lines[1]
    hand_ns = line / (2 * meeting.conductance[1]) * math.log(50) * 1e9
    print(f"  (R C / 2) ln 50 = {hand_ns:.3f} ns with C = {line * 1e15:.2f} fF; the bench gave {bench_ns:.3f} ns")
    assert hand_ns == pytest.approx(bench_ns, rel=0.3)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_middle_link_completeness_against_transient(kit_name, tmp_path):
    print(f"\nf of the middle link of {kit_name} at ss_cold, 12 ns of word line, against a transient")
    result = links.solve(kit_name, "ss_cold", 4, 12, tmp_path / "model")
    group = result.group
    levels, lines = group.levels(), group.lines
    corner = result.corner

    # Share the two lines through the same cells for 12 ns
    upper, lower = levels[1], levels[2]
    deck = "\n".join([
        "Middle link transient", *header(kit_name, corner),
        *(f".include {path}" for path in links.netlist_files(kit_name, 4, "extracted")),
        f"vvdd vdd 0 {corner.vdd}", f"vwl wl 0 pwl(0 0 20p {corner.vdd})", f"vwlb wlb 0 pwl(0 {corner.vdd} 20p 0)",
        f"vpair2 pair2 0 {upper}", f"vpair3 pair3 0 {lower}",
        "xabove pair2 high pair2 node wl wlb 0 vdd cell_pair_link_data1",
        "xbelow low pair3 node pair3 wl wlb 0 vdd cell_pair_link_data1",
        f"chigh high 0 {lines[1]}", f"clow low 0 {lines[2]}",
        f".ic v(high)={upper} v(low)={lower}",
        ".tran 5p 12.04001n 0 10p",
        ".control", "run", "let across = v(high) - v(low)", "meas tran final find across at=12.02n",
        ".endc", ".end", ""])
    log = ngspice(tmp_path / "transient", kit_name, deck)
    simulated = 1 - figure(log, "final") / (upper - lower)

    # Compare with the model's f
    print(f"  model f = {group.completeness[2]:.3f}, transient f = {simulated:.3f}")
    assert group.completeness[2] == pytest.approx(simulated, rel=0.15)


def test_line_capacitance_against_charge(tmp_path):
    print("\nline capacitance of pair 2 of SG13G2 at tt against the charge of a 20 mV step")
    corner = links.read_corner("sg13g2", "tt")
    vcc = corner.vdd
    levels = [0.875 * vcc, 0.625 * vcc, 0.375 * vcc, 0.125 * vcc]
    ends = [(vcc, levels[0]), *zip(levels[:-1], levels[1:]), (levels[-1], 0.0)]
    run = links.run_links("sg13g2", corner, levels, ends, tmp_path / "model")

    # Step the pair's lines 10 mV apart from its level and integrate the charge
    level = levels[1]
    rows = [f"xrow{row} line partner up down 0 vdd 0 vdd cell_pair_link_data1" for row in range(links.ROWS)]
    deck = "\n".join([
        "Line charge", *header("sg13g2", corner),
        *(f".include {path}" for path in links.netlist_files("sg13g2", 4, "extracted")),
        f"vvdd vdd 0 {vcc}", f"vup up 0 {(levels[0] + level) / 2}", f"vdown down 0 {(level + levels[2]) / 2}",
        f"vline line 0 pwl(0 {level} 1n {level} 2n {level + 0.01})",
        f"vpartner partner 0 pwl(0 {level} 1n {level} 2n {level - 0.01})",
        *rows, "xequalize line partner 0 vdd 0 vdd equalizer_pair2",
        ".tran 1p 5n 0 5p",
        ".control", "run", "let drawn = -i(vline)", "meas tran charge integ drawn from=0.5n to=5n",
        "let returned = i(vpartner)", "meas tran partner integ returned from=0.5n to=5n",
        ".endc", ".end", ""])
    log = ngspice(tmp_path / "charge", "sg13g2", deck)
    stepped = figure(log, "charge") / 0.01
    partner = figure(log, "partner") / 0.01

    # Compare with the model's AC figures for the same lines
    model_line, model_partner = (figure(run_log(tmp_path / "model"), name) for name in ("line2", "partner2"))
    print(f"  BL: AC {model_line * 1e15:.2f} fF, charge {stepped * 1e15:.2f} fF")
    print(f"  BLB: AC {model_partner * 1e15:.2f} fF, charge {partner * 1e15:.2f} fF")
    print(f"  pair 2 in the model {run.lines[1] * 1e15:.2f} fF")
    assert model_line == pytest.approx(stepped, rel=0.05)
    assert model_partner == pytest.approx(partner, rel=0.05)
    assert run.lines[1] == pytest.approx((stepped + partner) / 2, rel=0.05)


def run_log(folder: Path) -> str:
    return (folder / "links.log").read_text()


def test_command_prints_each_link(tmp_path, capsys):
    assert main(["--pairs", "4", "--kit", "sg13g2", "--corner", "tt", "--word-line-ns", "12",
                 "--run-folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    print(out)
    for link, devices in enumerate(["VBL to pmos", "pmos to link", "link to link", "link to nmos", "nmos to VSS"]):
        assert re.search(rf"(?m)^{link}\s+{devices}\s+{NUMBER}\s+{NUMBER}$", out), f"no row for link {link}"
    assert "group of 4 pairs at VCC = 1.2 V" in out


def test_ngspice_failure(tmp_path):
    # Give the run netlists that ngspice cannot read
    for folder in ("signoff", "build/sg13g2/extracted"):
        (tmp_path / folder).mkdir(parents=True)
    (tmp_path / "signoff" / "crrom_sg13g2.limits.toml").write_text((ROOT / "signoff" / "crrom_sg13g2.limits.toml")
                                                                    .read_text())
    for name in ("cell_pair_pmos_data1", "cell_pair_link_data1", "cell_pair_nmos_data1", "equalizer_pmos",
                 "equalizer_nmos", "equalizer_pair2", "equalizer_pair3"):
        (tmp_path / "build/sg13g2/extracted" / f"{name}.spice").write_text(f".subckt {name} A B\n")
    print("\nnetlists cut short after their first line")
    with pytest.raises(ModelError, match="ngspice failed"):
        links.solve("sg13g2", "tt", 4, 12, tmp_path / "runs", root=tmp_path)

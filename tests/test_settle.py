"""Link bench settling measure."""
from __future__ import annotations

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from birail.kits.base import ONE_THREAD

DECK = Path(__file__).resolve().parents[1] / "benches" / "link.sp"
LINE = 25e-15
VOLTS = 1.8
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def measure_lines() -> str:
    """The start, run and measure lines of the link bench, as written there."""
    text = DECK.read_text()
    start = re.search(r"(?m)^\.ic .*$", text)
    run = re.search(r"(?m)^\.tran .*$", text)
    control = re.search(r"(?ms)^\.control$.*?^\.endc$", text)
    assert start and run and control, f"{DECK} lacks its .ic, .tran or .control lines"
    return "\n".join([start[0], run[0], control[0]])


def settle(tmp_path: Path, single: str, gate: str, swapped: bool = False) -> dict[str, float]:
    """Run the bench's own measure on two ideal circuits, one in place of each link.

    single and gate are SPICE lines that join single2 to single3 and gate2 to
    gate3. swapped starts the pair 3 lines high and the pair 2 lines low.
    """
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")

    # Write the deck
    lines = measure_lines()
    if swapped:
        lines = lines.replace("0.625*vdd", "LOW").replace("0.375*vdd", "0.625*vdd").replace("LOW", "0.375*vdd")
        print(f"  start: {lines.splitlines()[0]}")
        assert "v(single2)={0.375*vdd}" in lines
    deck = tmp_path / "settle.sp"
    deck.write_text("\n".join([
        "Settling measure on ideal links",
        f".param vdd={VOLTS}",
        single, gate,
        f"csingle2 single2 0 {LINE}", f"csingle3 single3 0 {LINE}",
        f"cgate2 gate2 0 {LINE}", f"cgate3 gate3 0 {LINE}",
        lines, ".end", ""]))

    # Run it on one thread and read its figures
    (tmp_path / ".spiceinit").write_text(ONE_THREAD + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (tmp_path / "settle.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|Fatal)\b(?!: measure)", log):
        pytest.fail(f"ngspice failed on {deck}; see {tmp_path / 'settle.log'}")
    figures = {name: float(value) for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})\s*$", log)}
    print(f"  figures: {figures}")
    return figures


def hand_ns(ohms: float) -> float:
    """Two equal lines through a resistor differ by 1% of their mean after (R C / 2) ln 50."""
    return ohms * LINE / 2 * math.log(50) * 1e9


def test_resistor_against_hand_calculation(tmp_path):
    print("\ntwo 25 fF lines through 10 kohm and 40 kohm")
    figures = settle(tmp_path, "rsingle single2 single3 10k", "rgate gate2 gate3 40k")

    # Compare with (R C / 2) ln 50
    for name, ohms in (("single_ns", 10e3), ("gate_ns", 40e3)):
        expected = hand_ns(ohms)
        print(f"  {name}: {figures[name]:.4f} ns against {expected:.4f} ns from (R C / 2) ln 50")
        assert figures[name] == pytest.approx(expected, rel=0.01)


def test_lines_in_both_orders(tmp_path):
    print("\npair 2 line above pair 3 line, then below it")
    upper = settle(tmp_path, "rsingle single2 single3 10k", "rgate gate2 gate3 40k")
    lower = settle(tmp_path, "rsingle single2 single3 10k", "rgate gate2 gate3 40k", swapped=True)

    # Compare the two orders
    for name in ("single_ns", "gate_ns"):
        print(f"  {name}: {upper[name]:.4f} ns and {lower[name]:.4f} ns")
        assert lower[name] == pytest.approx(upper[name], rel=1e-3)


def test_band_edge(tmp_path):
    # Leave a steady split of 0.99% and 1.01% of the 0.9 V mean
    # A current source between the lines moves no charge off them, so the mean stays.
    inside, outside = 0.0099 * VOLTS / 2 / 10e3, 0.0101 * VOLTS / 2 / 10e3
    print(f"\nsteady split of 0.99% of the mean ({inside * 1e6:.3f} uA through 10 kohm) and of 1.01%")
    figures = settle(tmp_path,
                     f"rsingle single2 single3 10k\nisingle single3 single2 {inside}",
                     f"rgate gate2 gate3 10k\nigate gate3 gate2 {outside}")

    # Compare the inside case with its own hand calculation
    tau = 10e3 * LINE / 2
    start, steady, band = 0.25 * VOLTS, 0.0099 * VOLTS / 2, 0.01 * VOLTS / 2
    expected = tau * math.log((start - steady) / (band - steady)) * 1e9
    print(f"  inside: {figures.get('single_ns')} ns against {expected:.4f} ns from (R C / 2) ln 50")
    assert figures["single_ns"] == pytest.approx(expected, rel=0.01)

    # Expect no figure from the outside case
    print(f"  outside: gate_ns printed: {'gate_ns' in figures}")
    assert "gate_ns" not in figures


def test_split_that_passes_through_and_ends_outside(tmp_path):
    # Drive the split through zero to 1.01% of the mean the other way
    # The ratio crosses the band twice, and only the end decides.
    current = 0.0101 * VOLTS / 2 / 10e3
    print(f"\nsplit driven through zero to -1.01% of the mean by {current * 1e6:.3f} uA")
    figures = settle(tmp_path,
                     f"rsingle single2 single3 10k\nisingle single2 single3 {current}",
                     "rgate gate2 gate3 10k")

    # Expect a figure for the plain resistor only
    print(f"  single_ns printed: {'single_ns' in figures}, gate_ns: {figures.get('gate_ns')}")
    assert "single_ns" not in figures
    assert figures["gate_ns"] == pytest.approx(hand_ns(10e3), rel=0.01)


def test_link_that_never_settles(tmp_path):
    print("\ntwo lines through 1 Gohm, whose time constant is 12.5 us")
    figures = settle(tmp_path, "rsingle single2 single3 1g", "rgate gate2 gate3 10k")

    # Expect no figure rather than a time
    print(f"  single_ns printed: {'single_ns' in figures}")
    assert "single_ns" not in figures
    assert "gate_ns" in figures

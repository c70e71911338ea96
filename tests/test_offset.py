"""Offset bench measure."""
from __future__ import annotations

import os
import re
import subprocess
import time
import tomllib
from pathlib import Path
from string import Template

import numpy as np
import pytest

from birail.kits import get_kit
from birail.kits.base import ONE_THREAD
from birail.measure import offset
from birail.measure.levels import pair_levels
from birail.measure.offset import (BRACKET_MV, EDGE_NS, ENABLE_AT_NS, ENABLES, KINDS, LANES, STEP_NS, STEPS,
                                   WINDOW_NS)
from birail.measure.raw import read_transient

from conftest import bench_command

ROOT = Path(__file__).resolve().parents[1]
LATCH_TEMPLATE = ROOT / "tests" / "cases" / "decision" / "ideal_latch.spice"
LIMITS = ROOT / "signoff" / "crrom_sky130.limits.toml"
EXTRACTED = ROOT / "build" / "sg13g2" / "extracted"
KIT = "sg13g2"
VOLTS = 1.2
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

# One final step of the bisection in mV
FINAL_MV = 2 * BRACKET_MV / 2 ** STEPS

# Control nodes of the ideal latch's picking switches, each on while its first node is above its second
SIDES = {
    "right": {"outp_falls": "INN INP", "outn_falls": "INP INN", "outp_rises": "INP INN", "outn_rises": "INN INP"},
    "none": {"outp_falls": "VSS VSS", "outn_falls": "VSS VSS", "outp_rises": "VSS VSS", "outn_rises": "VSS VSS"},
}

# Monte Carlo sample of the staircase comparisons
# Seed 7 at tt puts the four offsets between -12 and +11 mV, at least 5 mV
# inside the staircase from -26 to +16 mV. The range is no wider, since each
# step of 0.5 mV costs a transient.
SAMPLE_SEED = 7
STAIR_LOW_MV = -26.0
STAIR_HIGH_MV = 16.0
STAIR_MV = 0.5
RESET_NS = 1.0
AGREEMENT_MV = 1.0

# Rail of each type's outputs in reset as a share of VDD, and the greatest departure from it at the end of a reset
OUTPUT_REST = {"nmos": 1.0, "pmos": 0.0}
REST_SHARE = 0.001


def ideal_netlist(sides: str = "right") -> str:
    """Both ideal latches, which move one output the whole of VDD through 10 kohm onto 10 fF."""
    template = Template(LATCH_TEMPLATE.read_text())
    return template.substitute(split="1", ohms="10e3", farads="10e-15", **SIDES[sides])


def extracted_netlist() -> str:
    """Both extracted SG13G2 sense amplifiers in one cells file."""
    files = [EXTRACTED / f"sense_amp_{kind}.spice" for kind in KINDS]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        pytest.fail(f"no extracted netlist at {', '.join(missing)}; run make extracted")
    return "\n".join(path.read_text() for path in files)


def prepare(folder: Path, netlist: str, seed: int | None = None) -> dict[str, str]:
    """Header, cells and start-up file as signoff writes them, and the variables it sets.

    With a seed, the header loads the kit's typical models with mismatch and
    draws that sample. Without one, the cells need no models.
    """
    folder.mkdir(parents=True, exist_ok=True)
    kit = get_kit(KIT)
    header = [f".lib {kit.pdk_root / kit.models} mos_tt_mismatch"] if seed is not None else []
    header += [f".option seed={1 if seed is None else seed}", ".temp 27", f".param vdd={VOLTS}"]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    (folder / "cells.spice").write_text(netlist)
    start = folder / "start"
    start.mkdir(exist_ok=True)
    (start / ".spiceinit").write_text("\n".join(kit.spice_init() if seed is not None else [ONE_THREAD]) + "\n")
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": f"{VOLTS:g}", "SIGNOFF_DIR": str(folder),
            "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
            "SPICE_USERINIT_DIR": str(start)}


def command(settings: dict[str, str], raw: Path | None = None) -> tuple[int, dict[str, float], list[str]]:
    """Exit code, figures and other lines of the bench's command."""
    return bench_command("birail.measure.offset", ["--kit", KIT, *(["--raw", str(raw)] if raw else [])], settings)


def ngspice(folder: Path, deck: str, name: str = "check") -> str:
    """Run a deck in a prepared folder, with its start-up file, and return the printout."""
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder / "start"), "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)\b", log):
        pytest.fail(f"ngspice failed on {folder / name}.sp; see {folder / name}.log")
    return log


def bench_deck(settings: dict[str, str]) -> str:
    return offset.deck(KIT, settings["SIGNOFF_CORNER"], VOLTS, Path(settings["SIGNOFF_HEADER"]),
                       Path(settings["SIGNOFF_NETLIST"]))


def replace_line(text: str, pattern: str, lines: str) -> str:
    """Swap the one deck line that matches pattern for lines."""
    changed, count = re.subn(rf"(?m)^{pattern}$", lines.replace("\\", "\\\\"), text)
    if count != 1:
        pytest.fail(f"the bench deck has {count} lines matching {pattern!r}, not one")
    return changed


def planted(text: str, shifts_mv: dict[str, float]) -> str:
    """The deck with an ideal source in series with the INP of each lane named, raising it by the shift."""
    # Raise the latch's INP by s, which moves its flip to INP - INN = -s
    for name, shift_mv in shifts_mv.items():
        text = replace_line(text, rf"vinp_{name} {name}_inp {name}_common 0",
                            f"vinp_{name} {name}_driven {name}_common 0\n"
                            f"vplant_{name} {name}_inp {name}_driven {shift_mv * 1e-3:.9g}")
    return text


def planted_run(folder: Path, shifts_mv: dict[str, float]) -> tuple[int, dict[str, float], list[str]]:
    """Figures of the ideal latches with the series sources, run here and measured from the raw file."""
    settings = prepare(folder, ideal_netlist())
    ngspice(folder, planted(bench_deck(settings), shifts_mv))
    return command(settings, raw=folder / offset.RAW_NAME)


def offset_limits() -> tuple[float, float]:
    """Least and greatest NMOS offset in mV that the SKY130 specification allows."""
    with LIMITS.open("rb") as handle:
        rows = [row for row in tomllib.load(handle)["spec"] if row["name"] == "offset_nmos"]
    assert len(rows) == 1, f"{LIMITS} has {len(rows)} offset_nmos rows"
    return float(rows[0]["min"]), float(rows[0]["max"])


def good_raw(folder: Path) -> tuple[dict[str, str], Path]:
    """Settings and raw file of a passing run of the ideal latches."""
    settings = prepare(folder, ideal_netlist())
    code, figures, said = command(settings)
    assert code == 0 and not said and figures
    return settings, folder / offset.RAW_NAME


# Plant offsets in the ideal latch

@pytest.mark.parametrize("sign", [1, -1])
def test_planted_offsets_found_within_one_step(sign, tmp_path):
    shifts_mv = {lane.name: sign * value for lane, value in zip(LANES, (12.3, -7.1, 25.0, -3.3))}
    print(f"\nideal latches with INP raised by {', '.join(f'{value:+g} mV' for value in shifts_mv.values())}")
    code, figures, said = planted_run(tmp_path, shifts_mv)
    assert code == 0 and not said
    assert figures["step_mv"] == pytest.approx(FINAL_MV, abs=1e-4)

    # Expect each flip where INP - INN cancels the source
    levels = pair_levels(KIT, "tt")
    for lane in LANES:
        expected = -shifts_mv[lane.name]
        value = figures[f"{lane.name}_mv"]
        print(f"  {lane.name}: {value:+.3f} mV against {expected:+.3f} mV")
        assert value == pytest.approx(expected, abs=FINAL_MV)
        assert figures[f"{lane.name}_common_mode_v"] == pytest.approx(levels[lane.pair - 1] * VOLTS, abs=1e-4)

    # Expect each type's larger offset, with its sign and pair
    for kind in KINDS:
        lanes = [lane for lane in LANES if lane.kind == kind]
        worst = max(lanes, key=lambda lane: abs(shifts_mv[lane.name]))
        print(f"  {kind}: {figures[f'{kind}_mv']:+.3f} mV at pair {figures[f'{kind}_worst_pair']:g}")
        assert figures[f"{kind}_mv"] == pytest.approx(-shifts_mv[worst.name], abs=FINAL_MV)
        assert figures[f"{kind}_worst_pair"] == worst.pair


def test_larger_offset_in_both_orders():
    print("\nlarger of two unequal offsets, given either way round")
    cases = [({"nmos_pair1": 0.012, "nmos_pair2": -0.030}, ("nmos_pair2", -0.030)),
             ({"nmos_pair2": -0.030, "nmos_pair1": 0.012}, ("nmos_pair2", -0.030)),
             ({"pmos_pair3": -0.004, "pmos_pair4": 0.021}, ("pmos_pair4", 0.021)),
             ({"pmos_pair4": 0.021, "pmos_pair3": -0.004}, ("pmos_pair4", 0.021))]
    for offsets, expected in cases:
        found = offset.larger(offsets)
        print(f"  {offsets} gives {found}")
        assert found == expected

    # Keep the first of two equal magnitudes, and refuse none
    assert offset.larger({"nmos_pair1": -0.010, "nmos_pair2": 0.010}) == ("nmos_pair1", -0.010)
    with pytest.raises(offset.MeasureError, match="no offsets"):
        offset.larger({})


@pytest.mark.parametrize("bound, margin_mv", [("max", 0.5), ("max", -0.5), ("min", 0.5), ("min", -0.5)])
def test_offset_either_side_of_the_limit(bound, margin_mv, tmp_path):
    least, greatest = offset_limits()
    limit = greatest if bound == "max" else least
    direction = 1 if bound == "max" else -1
    target = limit + direction * margin_mv
    print(f"\nNMOS offset of {target:+g} mV, {'past' if margin_mv > 0 else 'inside'} the {bound} of {limit:+g} mV, "
          f"at pair 2 beside a smaller one at pair 1")

    # Plant the offset at pair 2 and a third of it at pair 1
    code, figures, said = planted_run(tmp_path, {"nmos_pair1": -target / 3, "nmos_pair2": -target})
    assert code == 0 and not said
    value = figures["nmos_mv"]
    print(f"  nmos_mv {value:+.3f} mV at pair {figures['nmos_worst_pair']:g}")
    assert figures["nmos_worst_pair"] == 2
    assert value == pytest.approx(target, abs=FINAL_MV)
    if margin_mv > 0:
        assert value * direction > limit * direction
    else:
        assert least < value < greatest


# Refuse runs and raw files that give no offset

def test_latch_that_never_decides(tmp_path):
    print("\nideal latches whose outputs both stay at rest")
    code, figures, said = command(prepare(tmp_path, ideal_netlist("none")))
    assert code != 0 and not figures
    for lane in LANES:
        assert any(line.startswith(f"offset: {lane.name} never decides") for line in said)
    assert all(line.startswith("offset: ") for line in said)


def test_missing_raw_file(tmp_path):
    print("\nno raw file")
    settings = prepare(tmp_path, ideal_netlist())
    code, figures, said = command(settings, raw=tmp_path / offset.RAW_NAME)
    assert code != 0 and not figures
    assert len(said) == 1 and said[0].startswith("offset: no raw file")


def test_raw_file_cut_short(tmp_path):
    print("\nraw file of a passing run without its last three lines")
    settings, raw = good_raw(tmp_path / "run")
    lines = raw.read_text().splitlines(keepends=True)
    cut = tmp_path / offset.RAW_NAME
    cut.write_text("".join(lines[:-3]))
    print(f"  cut from {len(lines)} to {len(lines) - 3} lines")
    code, figures, said = command(settings, raw=cut)
    assert code != 0 and not figures
    assert len(said) == 1 and said[0].startswith("offset: ") and "numbers" in said[0]


def test_raw_file_without_its_last_points(tmp_path):
    print("\nraw file of a passing run without its last two points, its header agreeing")
    settings, raw = good_raw(tmp_path / "run")
    text = raw.read_text()
    rows = int(re.search(r"(?m)^No\. Points:\s*(\d+)$", text)[1])

    # Cut before the point numbered rows - 2
    header, values = text.split("\nValues:\n", 1)
    end = re.search(rf"(?m)^ *{rows - 2}\t", values).start()
    header = re.sub(r"(?m)^(No\. Points:\s*)\d+$", rf"\g<1>{rows - 2}", header)
    cut = tmp_path / offset.RAW_NAME
    cut.write_text(header + "\nValues:\n" + values[:end])
    print(f"  cut from {rows} to {rows - 2} points")
    code, figures, said = command(settings, raw=cut)
    assert code != 0 and not figures
    assert said and all(line.startswith("offset: ") for line in said)
    for lane in LANES:
        assert any(line.startswith(f"offset: {lane.name} holds {STEPS} steps") for line in said)


@pytest.mark.parametrize("word", ["garbled", "nan"])
def test_garbled_raw_file(word, tmp_path):
    print(f"\nraw file of a passing run with one value replaced by {word}")
    settings, raw = good_raw(tmp_path / "run")
    header, values = raw.read_text().split("\nValues:\n", 1)

    # Replace the split of the first lane at step 5
    # Each point takes a line for each vector and a blank line after them.
    lines = values.splitlines(keepends=True)
    names = re.findall(r"(?m)^\t\d+\t(\S+)\t", header)
    name = f"{LANES[0].name}_split"
    row = 5 * (len(names) + 1) + names.index(name)
    print(f"  line {row} was {lines[row].strip()}")
    assert float(lines[row]) == offset.read_table(raw)[name][5]
    lines[row] = re.sub(NUMBER, word, lines[row])
    garbled = tmp_path / offset.RAW_NAME
    garbled.write_text(header + "\nValues:\n" + "".join(lines))
    code, figures, said = command(settings, raw=garbled)
    assert code != 0 and not figures
    assert len(said) == 1 and said[0].startswith("offset: ")


def test_corner_without_levels(tmp_path):
    print("\nrun at slow_hot, a corner the level table lacks")
    settings = prepare(tmp_path, ideal_netlist()) | {"SIGNOFF_CORNER": "slow_hot"}
    code, figures, said = command(settings)
    assert code != 0 and not figures
    assert len(said) == 1
    assert said[0].startswith(f"offset: the ladder model gives no pair levels for {KIT} at slow_hot, ")
    assert not (tmp_path / offset.DECK_NAME).exists()


# Compare the bisection with a staircase on one Monte Carlo sample

def staircase_deck(text: str) -> tuple[str, np.ndarray, np.ndarray, np.ndarray]:
    """The bench deck that decides once a cycle on a rising staircase, its inputs, decision and reset ends.

    Each cycle enables the latches for the bench's window and then resets
    them. The inputs step during the reset, half the difference on each
    source as the bench drives them.
    """
    count = round((STAIR_HIGH_MV - STAIR_LOW_MV) / STAIR_MV) + 1
    inputs = np.linspace(STAIR_LOW_MV, STAIR_HIGH_MV, count) * 1e-3
    period = WINDOW_NS + EDGE_NS + RESET_NS
    enabled = ENABLE_AT_NS + period * np.arange(count)
    decided = enabled + WINDOW_NS
    stop = decided[-1] + EDGE_NS

    # Enable once a cycle
    for kind in KINDS:
        enable, rest_share = ENABLES[kind]
        rest, active = rest_share * VOLTS, (1 - rest_share) * VOLTS
        text = replace_line(text, rf"v{enable} {enable} 0 pwl\(.*\)",
                            f"v{enable} {enable} 0 pulse({rest:g} {active:g} {ENABLE_AT_NS:g}n {EDGE_NS:g}n "
                            f"{EDGE_NS:g}n {WINDOW_NS - EDGE_NS:.9g}n {period:.9g}n)")

    # Step each input halfway through the reset
    corners = [(0.0, inputs[0])]
    for index in range(1, count):
        moved = decided[index - 1] + EDGE_NS + RESET_NS / 2
        corners += [(moved, inputs[index - 1]), (moved + EDGE_NS, inputs[index])]
    for lane in LANES:
        for source, nodes in (("vinp", f"{lane.name}_inp {lane.name}_common"),
                              ("vinn", f"{lane.name}_common {lane.name}_inn")):
            points = "\n".join(f"+ {at:.9g}n {value / 2:.9g}" for at, value in corners)
            text = replace_line(text, rf"{source}_{lane.name} {nodes} 0",
                                f"{source}_{lane.name} {nodes} pwl(\n{points} )")

    # Run one transient in place of the bisection
    found = re.search(r"(?m)^(\*.*\n)?\.tran ", text)
    if found is None:
        pytest.fail("the bench deck has no .tran line")
    text = text[:found.start()]
    saved = " ".join(staircase_vectors())
    text += "\n".join(["", ".control", f"save {saved}", f"tran {STEP_NS:g}n {stop:g}n 0 {STEP_NS:g}n",
                       "write staircase.raw", ".endc", ".end", ""])
    return text, inputs, decided * 1e-9, enabled * 1e-9


def staircase_vectors() -> list[str]:
    """Outputs, enables and the tail node inside each latch."""
    return ([f"v({lane.name}_{side})" for lane in LANES for side in ("outp", "outn")]
            + [f"v({ENABLES[kind][0]})" for kind in KINDS] + [f"v(x{lane.name}.tail)" for lane in LANES])


def staircase_flip(inputs: np.ndarray, sides: np.ndarray) -> float:
    """Input in V midway across the single flip of a rising staircase, minus then plus."""
    changes = np.flatnonzero(np.diff(sides) != 0)
    if len(changes) != 1 or sides[0] >= 0 or sides[-1] < 0:
        described = ", ".join(f"{inputs[index + 1] * 1e3:+.1f} mV" for index in changes) or "none"
        pytest.fail(f"the staircase from {inputs[0] * 1e3:+g} to {inputs[-1] * 1e3:+g} mV should flip once, "
                    f"from minus to plus, but starts {sides[0]:+d}, ends {sides[-1]:+d} and changes at {described}")
    return (inputs[changes[0]] + inputs[changes[0] + 1]) / 2


def test_bisection_against_staircase(tmp_path):
    print(f"\n{KIT} extracted latches at tt, Monte Carlo seed {SAMPLE_SEED}, bisection against a staircase "
          f"of {STAIR_MV:g} mV from {STAIR_LOW_MV:+g} to {STAIR_HIGH_MV:+g} mV")
    settings = prepare(tmp_path, extracted_netlist(), seed=SAMPLE_SEED)
    start = time.monotonic()
    code, figures, said = command(settings)
    print(f"  bench took {time.monotonic() - start:.1f} s")
    assert code == 0 and not said

    # Run the staircase on the same sample
    text, inputs, decided, rested = staircase_deck(bench_deck(settings))
    start = time.monotonic()
    ngspice(tmp_path, text, "staircase")
    print(f"  staircase of {len(inputs)} cycles took {time.monotonic() - start:.1f} s")
    moments, waves = read_transient(tmp_path / "staircase.raw", staircase_vectors())

    # Check that each decision falls in an enable window and each reset ends at rest
    for kind in KINDS:
        enable, rest_share = ENABLES[kind]
        wave = waves[f"v({enable})"]
        assert np.allclose(np.interp(decided, moments, wave), (1 - rest_share) * VOLTS)
        assert np.allclose(np.interp(rested, moments, wave), rest_share * VOLTS)
    for lane in LANES:
        rail = OUTPUT_REST[lane.kind] * VOLTS
        for side in ("outp", "outn"):
            worst = np.max(np.abs(np.interp(rested[1:], moments, waves[f"v({lane.name}_{side})"]) - rail))
            print(f"  {lane.name} {side} ends each reset within {worst * 1e3:.3f} mV of {rail:g} V")
            assert worst < REST_SHARE * VOLTS

    # Find the flip of each lane
    # The tail node between the input pair and its switch keeps charging long
    # after the outputs are back at their rail, so print where it starts the
    # bench's decisions and the staircase's, as a lead when the two disagree.
    results = {}
    for lane in LANES:
        split = (np.interp(decided, moments, waves[f"v({lane.name}_outp)"])
                 - np.interp(decided, moments, waves[f"v({lane.name}_outn)"]))
        bisected = figures[f"{lane.name}_mv"]
        stepped = staircase_flip(inputs, np.where(split >= 0, 1, -1)) * 1e3
        results[lane.name] = (bisected, stepped)
        tail = waves[f"v(x{lane.name}.tail)"]
        ends = np.interp(rested[1:], moments, tail)
        print(f"  {lane.name}: bisection {bisected:+.3f} mV, staircase {stepped:+.3f} mV, tail at {tail[0]:.3f} V "
              f"at the operating point as in the bench, {ends.min():.3f} to {ends.max():.3f} V after each reset")

    # Compare each flip with its bisection
    apart = {name: abs(bisected - stepped) for name, (bisected, stepped) in results.items()}
    assert max(apart.values()) <= AGREEMENT_MV, \
        f"bisection and staircase differ by more than {AGREEMENT_MV:g} mV: " + \
        ", ".join(f"{name} by {value:.3f} mV" for name, value in apart.items() if value > AGREEMENT_MV)


# Compare the bisection with a staircase of rested decisions

def rested_staircase_deck(text: str, inputs: np.ndarray) -> str:
    """The bench deck with its bisection swapped for one decision on each input, each from the operating point."""
    found = re.search(r"(?m)^\.control$", text)
    if found is None:
        pytest.fail("the bench deck has no control block")
    lines = [".control", "save " + " ".join(f"v({lane.name}_{side})" for lane in LANES for side in ("outp", "outn")),
             "setplot new", "set table = $curplot", f"let count = {len(inputs)}", "let step_number = vector(count)"]
    for lane in LANES:
        lines += [f"let {lane.name}_input = 0 * vector(count)", f"let {lane.name}_split = 0 * vector(count)"]

    # Step every lane together, one transient a step
    lines += ["let index = 0", "while index < count",
              f"  let now = {inputs[0]:.9g} + index * {inputs[1] - inputs[0]:.9g}"]
    for lane in LANES:
        lines += [f"  alter vinp_{lane.name} dc = now / 2", f"  alter vinn_{lane.name} dc = now / 2"]
    lines += [f"  tran {STEP_NS:g}n {offset.STOP_NS:g}n 0 {STEP_NS:g}n", "  set step_plot = $curplot",
              "  let last = length(time) - 1"]
    for lane in LANES:
        lines.append(f"  let {lane.name}_end = v({lane.name}_outp)[last] - v({lane.name}_outn)[last]")
    lines.append("  setplot $table")
    for lane in LANES:
        lines += [f"  let {lane.name}_input[index] = now", f"  let {lane.name}_split[index] = {{$step_plot}}.{lane.name}_end"]
    lines += ["  destroy $step_plot", "  let index = index + 1", "end", "set filetype=ascii",
              f"write staircase.raw {' '.join(offset.vectors())}", ".endc", ".end", ""]
    return text[:found.start()] + "\n".join(lines)


def test_bisection_against_rested_staircase(tmp_path):
    count = round((STAIR_HIGH_MV - STAIR_LOW_MV) / STAIR_MV) + 1
    inputs = np.linspace(STAIR_LOW_MV, STAIR_HIGH_MV, count) * 1e-3
    print(f"\n{KIT} extracted latches at tt, Monte Carlo seed {SAMPLE_SEED}, bisection against {count} rested "
          f"decisions {STAIR_MV:g} mV apart from {STAIR_LOW_MV:+g} to {STAIR_HIGH_MV:+g} mV")
    settings = prepare(tmp_path, extracted_netlist(), seed=SAMPLE_SEED)
    code, figures, said = command(settings)
    assert code == 0 and not said

    # Decide once on each step, each transient from the operating point as in the bench
    start = time.monotonic()
    ngspice(tmp_path, rested_staircase_deck(bench_deck(settings), inputs), "rested")
    print(f"  staircase took {time.monotonic() - start:.1f} s")
    table = offset.read_table(tmp_path / "staircase.raw")

    # Compare each lane's flip with its bisection
    apart = {}
    for lane in LANES:
        assert np.allclose(table[f"{lane.name}_input"], inputs, atol=1e-9)
        sides = np.where(table[f"{lane.name}_split"] >= 0, 1, -1)
        stepped = staircase_flip(inputs, sides) * 1e3
        bisected = figures[f"{lane.name}_mv"]
        apart[lane.name] = abs(bisected - stepped)
        print(f"  {lane.name}: bisection {bisected:+.3f} mV, rested staircase {stepped:+.3f} mV")
    assert max(apart.values()) <= AGREEMENT_MV, \
        f"bisection and rested staircase differ by more than {AGREEMENT_MV:g} mV: " + \
        ", ".join(f"{name} by {value:.3f} mV" for name, value in apart.items() if value > AGREEMENT_MV)

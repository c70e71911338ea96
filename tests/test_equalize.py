"""Equalize bench measure."""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from pathlib import Path
from string import Template

import pytest

from birail.kits import get_kit
from birail.kits.base import ONE_THREAD
from birail.measure.equalize import CASES, EQUALIZE_NS, RESIDUE_LIMIT_MV
from birail.model import links

from conftest import bench_command

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "equalize.sp"
CASE_FOLDER = ROOT / "tests" / "cases" / "equalize"
LINE = 25e-15
VOLTS = 1.8
SPLIT = 0.25 * VOLTS
CLOSING_NS = 0.025
SWITCH_OHMS = 1.0
ROWS = 16
AC_HERTZ = 1e6
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def ngspice(folder: Path, deck: str, kit_name: str | None = None) -> str:
    """Run a deck on one thread in its own folder and return its printout."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")

    start = get_kit(kit_name).spice_init() if kit_name else [ONE_THREAD]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(start) + "\n")
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)\b", log):
        pytest.fail(f"ngspice failed on {folder / 'deck.sp'}; see {folder / 'deck.log'}")
    return log


def bench_lines(stop_ns: float | None = None) -> str:
    """The equalize edge, presets, run and write lines of the bench, as written there."""
    text = DECK.read_text()
    edge = re.findall(r"(?m)^veqb? .*$", text)
    presets = re.findall(r"(?m)^\.ic .*$", text)
    run = re.search(r"(?m)^\.tran .*$", text)
    control = re.search(r"(?ms)^\.control$.*?^\.endc$", text)
    assert len(edge) == 2 and len(presets) == len(CASES) and run and control, \
        f"{DECK} lacks its equalize sources, .ic, .tran or .control lines"
    tran = run[0]

    # Stop the run early when asked
    if stop_ns is not None:
        words = tran.split()
        words[2] = f"{stop_ns:g}n"
        tran = " ".join(words)
    return "\n".join([*edge, *presets, tran, control[0]])


def measure(raw: Path) -> tuple[int, dict[str, float], list[str]]:
    """Exit code, figures and other lines of the measure command on a raw file."""
    return bench_command("birail.measure.equalize", [str(raw)], {})


def ideal_raw(folder: Path, pair2_ohms: float, pair3_ohms: float, gate: str = "eq",
              stop_ns: float | None = None, unwritten: str | None = None) -> Path:
    """Raw file of the bench's run on ideal pairs, each a resistor through a switch."""
    template = Template((CASE_FOLDER / "ideal.sp").read_text())
    circuit = template.substitute(gate=gate, pair2_ohms=f"{pair2_ohms:.9g}", pair3_ohms=f"{pair3_ohms:.9g}")
    lines = bench_lines(stop_ns)

    # Leave a vector out of the written file when asked
    if unwritten is not None:
        write = re.search(r"(?m)^write .*$", lines)
        assert write and f" {unwritten}" in write[0], f"the bench writes no {unwritten}"
        lines = lines.replace(write[0], write[0].replace(f" {unwritten}", ""))
    ngspice(folder, "\n".join([circuit, f".param vdd={VOLTS}", lines, ".end", ""]))
    raw = folder / "equalize.raw"
    assert raw.is_file(), f"the ideal run wrote no {raw}"
    return raw


def ohms_for(residue_mv: float) -> float:
    """Resistor that leaves a residue after the equalize time, closing 25 ps into the edge."""
    tau_ns = (EQUALIZE_NS - CLOSING_NS) / math.log(SPLIT * 1e3 / residue_mv)
    return 2 * tau_ns * 1e-9 / LINE - SWITCH_OHMS


def hand_residue(ohms: float) -> float:
    tau_ns = (ohms + SWITCH_OHMS) * LINE / 2 * 1e9
    return SPLIT * 1e3 * math.exp(-(EQUALIZE_NS - CLOSING_NS) / tau_ns)


def test_residue_either_side_of_the_limit(tmp_path):
    under, over = 0.98 * RESIDUE_LIMIT_MV, 1.02 * RESIDUE_LIMIT_MV
    print(f"\npair 2 left {under:.2f} mV and pair 3 {over:.2f} mV after {EQUALIZE_NS:g} ns, BL high and low")
    pair2_ohms, pair3_ohms = ohms_for(under), ohms_for(over)
    code, figures, said = measure(ideal_raw(tmp_path, pair2_ohms, pair3_ohms))

    # Compare each residue with its hand value
    for case in CASES:
        expected = hand_residue(pair2_ohms if case.startswith("pair2") else pair3_ohms)
        print(f"  {case}: {figures[f'{case}_residue_mv']:.4f} mV against {expected:.4f} mV by hand")
        assert figures[f"{case}_residue_mv"] == pytest.approx(expected, rel=0.005)
    assert figures["largest_residue_mv"] == pytest.approx(over, rel=0.005)

    # Expect a failure that names each case of pair 3 alone
    assert code != 0
    for case in CASES:
        named = any(line.startswith(f"equalize: {case} leaves") for line in said)
        assert named == case.startswith("pair3"), f"{case} named: {named}"


def test_time_constant_against_hand_value(tmp_path):
    print("\npairs through 40 kohm and 80 kohm, lines of 25 fF")
    code, figures, said = measure(ideal_raw(tmp_path, 40e3, 80e3))

    # Compare with R C / 2
    assert code == 0
    for pair, ohms in ((2, 40e3), (3, 80e3)):
        expected = (ohms + SWITCH_OHMS) * LINE / 2 * 1e9
        value = figures[f"pair{pair}_time_constant_ns"]
        print(f"  pair {pair}: {value:.4f} ns against R C / 2 = {expected:.4f} ns")
        assert value == pytest.approx(expected, rel=0.01)


def test_pair_that_never_equalizes(tmp_path):
    print("\nswitches whose gate stays at ground")
    code, figures, said = measure(ideal_raw(tmp_path, 40e3, 40e3, gate="0"))

    # Expect the full split and no time constant
    assert code != 0
    for case in CASES:
        assert figures[f"{case}_residue_mv"] == pytest.approx(SPLIT * 1e3, rel=1e-3)
        assert any(line.startswith(f"equalize: {case} gives no time constant") for line in said)
    assert not [name for name in figures if "time_constant" in name]


def test_missing_raw_file(tmp_path):
    print("\nno raw file")
    code, figures, said = measure(tmp_path / "equalize.raw")
    assert code != 0 and not figures
    assert len(said) == 1 and said[0].startswith("equalize: no raw file")


def test_run_cut_short(tmp_path):
    stop_ns = 0.8 * EQUALIZE_NS
    print(f"\nrun stopped at {stop_ns:g} ns")
    code, figures, said = measure(ideal_raw(tmp_path, 40e3, 40e3, stop_ns=stop_ns))
    assert code != 0 and not figures
    assert len(said) == 1 and f"before the {EQUALIZE_NS:g} ns" in said[0]


def test_raw_file_without_a_line(tmp_path):
    print("\nraw file without v(pair3_low_blb)")
    code, figures, said = measure(ideal_raw(tmp_path, 40e3, 40e3, unwritten="v(pair3_low_blb)"))
    assert code != 0 and not figures
    assert len(said) == 1 and said[0].endswith("lacks v(pair3_low_blb)")


def test_garbled_header():
    print("\nraw file with a broken variable list and text for its points")
    # Keep the file under another extension, since the repository ignores raw files
    code, figures, said = measure(CASE_FOLDER / "garbled_raw.txt")
    assert code != 0 and not figures
    assert len(said) == 1 and said[0].startswith("equalize: cannot read")


def test_raw_file_cut_between_points(tmp_path):
    raw = ideal_raw(tmp_path / "run", 40e3, 40e3)

    # Keep the header and the first thousand points
    # A cut between two points leaves only whole points, which a reader could
    # take for a shorter run.
    data = raw.read_bytes()
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    point = 8 * (1 + 2 * len(CASES))
    cut = tmp_path / "equalize.raw"
    cut.write_bytes(data[:start + 1000 * point])
    print(f"\nraw file cut from {len(data)} to {cut.stat().st_size} bytes, between two points")
    code, figures, said = measure(cut)
    assert code != 0 and not figures
    assert len(said) == 1 and said[0].startswith("equalize: ")


# Tests of the built cells, which need make cells, and the GDS for the extracted view

def built_cells(kit_name: str, names: list[str]) -> list[Path]:
    """Schematic netlists of built cells, whose GDS signoff extracts."""
    files = [ROOT / "build" / kit_name / "spice" / f"{name}.spice" for name in names]
    drawn = [ROOT / "build" / kit_name / "gds" / f"{name}.gds" for name in names]
    missing = [str(path) for path in files + drawn if not path.is_file()]
    if missing:
        pytest.fail(f"no built cell at {', '.join(missing)}; run make extracted")
    return files


def bench(kit_name: str, corner: str, folder: Path, schematic: bool) -> dict[str, float]:
    """Figures of one signoff run of the equalize bench."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on the path")
    command = ["signoff", "sim", f"signoff/crrom_{kit_name}.toml", "equalize", "--corner", corner,
               *(["--schematic"] if schematic else []), "-j", "1", "--out", str(folder)]
    print(f"  {' '.join(command)}")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    found = re.search(r"(?m)^equalize [^:]*: (.*)$", done.stdout)
    figures = dict(re.findall(rf"(\w+)=({NUMBER})", found[1])) if found else {}
    assert done.returncode == 0 and figures, f"the equalize bench failed or gave no figures:\n{done.stdout}\n{done.stderr}"
    return {name: float(value) for name, value in figures.items()}


def test_built_pair2_time_constant_against_hand_value(tmp_path):
    corner = links.read_corner("sky130", "ss_cold")
    vcc, level = corner.vdd, 0.625 * corner.vdd
    print(f"\nSKY130 pair 2 equalizer at ss_cold, schematic, level {level:.4f} V")
    files = built_cells("sky130", ["cell_pair_link_data1", "equalizer_pair2"])
    figures = bench("sky130", "ss_cold", tmp_path / "bench", schematic=True)

    # Write the resistance and capacitance deck
    # The equalizer is on in both runs, as it is in the tail of the decay.
    cards = ["Pair 2 equalizer resistance and line capacitance", *get_kit("sky130").model_lines(corner.process),
             *(f".include {path}" for path in files), f".temp {corner.temp:g}",
             f"vvdd vdd 0 {vcc:.6g}", f"veq eq 0 {vcc:.6g}", "veqb eqb 0 0",
             "vwloff wloff 0 0", f"vwlboff wlboff 0 {vcc:.6g}",
             f"vup up 0 {0.75 * vcc:.9g}", f"vdown down 0 {0.5 * vcc:.9g}",
             f"vplus plus 0 {level + 1e-3:.9g}", f"vminus minus 0 {level - 1e-3:.9g}",
             "xswitch plus minus eq eqb 0 vdd equalizer_pair2",
             f"vline line 0 dc {level:.9g} ac 1", f"vpartner partner 0 dc {level:.9g} ac 1 180"]
    cards += [f"xrow{row} line partner up down wloff wlboff 0 vdd cell_pair_link_data1" for row in range(ROWS)]
    cards += ["xequalize line partner eq eqb 0 vdd equalizer_pair2",
              ".control", "op", "let switch_ohms = 2e-3/(-i(vplus))", "print switch_ohms",
              f"ac lin 1 {AC_HERTZ:g} {AC_HERTZ:g}",
              f"let line_farads = -imag(i(vline))/(2*pi*{AC_HERTZ:g})",
              f"let partner_farads = imag(i(vpartner))/(2*pi*{AC_HERTZ:g})",
              "print line_farads partner_farads", ".endc", ".end", ""]
    log = ngspice(tmp_path / "hand", "\n".join(cards), "sky130")

    # Read R and C
    values = {name: float(value) for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", log)}
    missing = [name for name in ("switch_ohms", "line_farads", "partner_farads") if name not in values]
    assert not missing, f"the hand run printed no {', '.join(missing)}; see {tmp_path / 'hand' / 'deck.log'}"
    ohms = values["switch_ohms"]
    line = (values["line_farads"] + values["partner_farads"]) / 2
    assert ohms > 0 and line > 0, f"R = {ohms:g} ohm and C = {line:g} F must both be positive"

    # Compare R C / 2 with the bench
    hand_ns = ohms * line / 2 * 1e9
    bench_ns = figures["pair2_time_constant_ns"]
    print(f"  R = {ohms / 1e3:.3f} kohm, C = {line * 1e15:.2f} fF a line, R C / 2 = {hand_ns:.4f} ns; "
          f"the bench gave {bench_ns:.4f} ns")
    assert bench_ns == pytest.approx(hand_ns, rel=0.25)


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_built_extracted_residues_under_limit(kit_name, tmp_path):
    print(f"\n{kit_name} at ss_cold, extracted")
    built_cells(kit_name, ["cell_pair_link_data1", "equalizer_pair2", "equalizer_pair3"])
    figures = bench(kit_name, "ss_cold", tmp_path, schematic=False)

    # Check every case against the limit
    for case in CASES:
        value = figures[f"{case}_residue_mv"]
        print(f"  {case}: {value:.4f} mV after {EQUALIZE_NS:g} ns, limit {RESIDUE_LIMIT_MV:g} mV")
        assert value < RESIDUE_LIMIT_MV

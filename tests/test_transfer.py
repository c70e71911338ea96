"""Transfer bench measure."""
from __future__ import annotations

import math
import re
import resource
import time
from collections.abc import Callable
from dataclasses import dataclass, replace
from pathlib import Path
from string import Template

import numpy as np
import pytest

from birail.kits import get_kit
from birail.measure import transfer
from birail.measure.transfer import (AC_HERTZ, AC_VOLTS, EDGE_NS, LINE_FARADS, SELECT_AT_NS, SETTLED_SHARE,
                                     SPLIT_SHARE, STEP_NS, STOP_NS, TYPES, WINDOW_NS)
from birail.primitives import cells

from conftest import bench_command, bench_in_process, signoff_settings

ROOT = Path(__file__).resolve().parents[1]
CASE_FOLDER = ROOT / "tests" / "cases" / "transfer"
EXTRACTED = ROOT / "build" / "sky130" / "extracted"
KIT = "sky130"
VOLTS = 1.8
OHMS = 10e3
GROUND_FARADS = 8e-15
COUPLING_FARADS = 1e-15
HAND_SHARE_TOLERANCE = 0.05
SIGN_SHARE_TOLERANCE = 0.02

# Select edges of the deck in ns
ON_NS = SELECT_AT_NS + EDGE_NS / 2
CLOSING_NS = SELECT_AT_NS + WINDOW_NS
CLOSED_NS = CLOSING_NS + EDGE_NS


@dataclass(frozen=True)
class Shape:
    """The figures that a case of a written raw file is drawn to give.

    points, when given, draws INP - INN as shares of its end value at times
    in ns, in place of the straight rise that reaches 90% at settle_ns.
    """

    share: float = 0.6
    settle_ns: float = 0.3
    split_change_mv: float = -80.0
    injection_mv: float = 20.0
    injection_differential_mv: float = 3.0
    points: tuple[tuple[float, float], ...] | None = None


# Two cases, the first worse in every figure, and two that share the worst figures between them
WORSE = Shape(0.55, 0.40, -95.0, 25.0, -6.0)
BETTER = Shape(0.60, 0.30, -80.0, -20.0, 3.0)
LEAST_SHARE = Shape(0.55, 0.30, -80.0, -20.0, 3.0)
THE_REST = Shape(0.60, 0.40, -95.0, 25.0, -6.0)
WORST = {"share": 0.55, "settle_ns": 0.40, "split_change_mv": -95.0, "injection_mv": 25.0,
         "injection_differential_mv": -6.0}


def prepare(folder: Path, netlist: str, models: bool = False, corner: str = "tt") -> dict[str, str]:
    return signoff_settings(folder, netlist, KIT, VOLTS, models, corner)


def command(settings: dict[str, str], kind: str, raw: Path | None = None,
            input_raw: Path | None = None) -> tuple[int, dict[str, float], list[str]]:
    """Exit code, figures and other lines of the bench's command, run in this process."""
    arguments = ["--kit", KIT, "--type", kind]
    if raw is not None:
        arguments += ["--raw", str(raw)]
    if input_raw is not None:
        arguments += ["--input-raw", str(input_raw)]
    return bench_in_process(transfer.main, arguments, settings)


def ideal_netlist() -> str:
    template = Template((CASE_FOLDER / "ideal_cells.spice").read_text())
    return template.substitute(ohms=f"{OHMS:g}", ground_farads=f"{GROUND_FARADS:g}",
                               coupling_farads=f"{COUPLING_FARADS:g}")


def extracted_netlist() -> str:
    """The extracted PMOS multiplexer and NMOS-type latch of SKY130 in one cells file."""
    files = [EXTRACTED / "mux4to2_pmos.spice", EXTRACTED / "sense_amp_nmos.spice"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        pytest.fail(f"no extracted netlist at {', '.join(missing)}; run make extracted")
    return "\n".join(path.read_text() for path in files)


def multiplexer(kind: str):
    return transfer.multiplexer(KIT, TYPES[kind])


def write_raw(path: Path, kind: str, header: str, columns: list[tuple[str, str, list[str]]]) -> Path:
    """An ngspice text raw file of named columns, each given as its type and its values as text."""
    lines = [f"Title: written {kind} transfer run", "Date: ", f"Plotname: {header}",
             f"Flags: {'complex' if header == 'AC Analysis' else 'real'}",
             f"No. Variables: {len(columns)}", f"No. Points: {len(columns[0][2])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{unit}" for index, (name, unit, _) in enumerate(columns)]
    lines.append("Values:")
    for point in range(len(columns[0][2])):
        lines.append(f" {point}\t{columns[0][2][point]}")
        lines += [f"\t{values[point]}" for _, _, values in columns[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def written_raw(path: Path, kind: str, shapes: dict[str, Shape] | None = None, stop_ns: float = STOP_NS,
                left_out: str | None = None, edit: Callable[[dict[str, np.ndarray]], None] | None = None) -> Path:
    """A transient raw file of every case, each drawn to give the figures of its shape.

    edit, when given, changes the waves by name before they are written.
    """
    shapes = shapes or {}
    mux = multiplexer(kind)
    levels = transfer.level_sets(KIT)
    moments = np.linspace(0.0, stop_ns, round(stop_ns / STEP_NS) + 1)
    waves = {"v(select_on)": np.interp(moments, [0.0, SELECT_AT_NS, SELECT_AT_NS + EDGE_NS, CLOSING_NS, CLOSED_NS],
                                       [0.0, 0.0, VOLTS, VOLTS, 0.0])}

    # Move the lines and inputs during the window, then jump across the off edge
    moving = np.interp(moments, [ON_NS, ON_NS + 0.3], [0.0, 1.0])
    kick = np.clip((moments - CLOSING_NS) / EDGE_NS, 0.0, 1.0)
    for case in transfer.cases(mux):
        shape = shapes.get(case.name, Shape())
        split = case.sign * SPLIT_SHARE * VOLTS
        line = levels[case.levels][case.pair - 1] * VOLTS
        start = levels[case.levels][transfer.other_pair(mux, case.pair) - 1] * VOLTS
        corners = shape.points or ((0.0, 0.0), (ON_NS, 0.0), (ON_NS + shape.settle_ns / SETTLED_SHARE, 1.0))
        rise = np.interp(moments, [at for at, _ in corners], [share for _, share in corners])
        difference = shape.share * split * rise + case.sign * shape.injection_differential_mv * 1e-3 * kick
        common = start + (line - start) * moving + shape.injection_mv * 1e-3 * kick
        lines = split + case.sign * shape.split_change_mv * 1e-3 * moving
        waves |= {f"v({case.name}_inp)": common + difference / 2, f"v({case.name}_inn)": common - difference / 2,
                  f"v({case.name}_bl{case.pair})": line + lines / 2,
                  f"v({case.name}_blb{case.pair})": line - lines / 2}
    waves.pop(left_out, None)
    if edit is not None:
        edit(waves)
    columns = [("time", "time", [f"{value * 1e-9:.15e}" for value in moments])]
    columns += [(name, "voltage", [f"{value:.15e}" for value in values]) for name, values in waves.items()]
    return write_raw(path, kind, "Transient Analysis", columns)


def written_input_raw(path: Path, kind: str, farads: dict[int, float], left_out: str | None = None) -> Path:
    """An AC raw file whose input sources each carry the current of a capacitor driven at +0.5 V."""
    mux = multiplexer(kind)
    columns = [("frequency", "frequency", [f"{AC_HERTZ:.15e},0.000000000000000e+00"])]
    for pair in mux.pairs:
        name = f"i(vinp_pair{pair})"
        if name == left_out:
            continue
        # Give the current that ngspice gives, into the source from its positive node
        current = -2 * math.pi * AC_HERTZ * farads[pair] * AC_VOLTS
        columns.append((name, "current", [f"0.000000000000000e+00,{current:.15e}"]))
    return write_raw(path, kind, "AC Analysis", columns)


def ideal_raw(folder: Path, kind: str) -> tuple[dict[str, str], Path]:
    """Settings and transient raw file of a passing run of the bench on the ideal cells."""
    settings = prepare(folder, ideal_netlist())
    code, figures, said = command(settings, kind)
    assert code == 0 and not said and figures
    return settings, folder / transfer.RAW_NAME


def processor_seconds() -> float:
    """Processor time of every finished child process and its own children."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def case_names(kind: str) -> list[str]:
    return [case.name for case in transfer.cases(multiplexer(kind))]


def pair_names(kind: str) -> list[str]:
    return [f"{levels}_pair{pair}" for levels in ("complete", "model") for pair in multiplexer(kind).pairs]


# Measure raw files written here

@pytest.mark.parametrize("kind", sorted(TYPES))
def test_settle_time_found_within_a_time_step(kind, tmp_path):
    print(f"\n{kind} multiplexer, INP - INN stepping from 89.9% to 90.1% of its end value at a known time "
          f"in each case, both split signs")
    names = case_names(kind)
    steps = {name: ON_NS + 0.2 + 0.1 * index + 0.0023 for index, name in enumerate(names)}
    shapes = {name: Shape(points=((0.0, 0.0), (ON_NS, 0.0), (ON_NS + 0.1, 0.899), (moment, 0.899),
                                  (moment + STEP_NS, 0.901), (moment + 0.5, 1.0)))
              for name, moment in steps.items()}
    code, figures, said = command(prepare(tmp_path, ""), kind, raw=written_raw(tmp_path / "written.raw", kind, shapes))
    assert code == 0 and not said

    # Expect each time within the step across 90%, and the other figures as drawn
    for name, moment in steps.items():
        value = figures[f"{name}_settle_ns"]
        print(f"  {name}: {value:.4f} ns, crossing between {moment - ON_NS:.4f} and {moment + STEP_NS - ON_NS:.4f} ns")
        assert moment - ON_NS - 1e-4 <= value <= moment + STEP_NS - ON_NS + 1e-4
        assert figures[f"{name}_share"] == pytest.approx(Shape.share, abs=1e-4)
        assert figures[f"{name}_split_change_mv"] == pytest.approx(Shape.split_change_mv, abs=1e-3)
        assert figures[f"{name}_injection_mv"] == pytest.approx(Shape.injection_mv, abs=1e-3)
        assert figures[f"{name}_injection_differential_mv"] == pytest.approx(Shape.injection_differential_mv, abs=1e-3)
    assert not [name for name in figures if name.startswith("pair") and name.endswith("_input_ff")]


@pytest.mark.parametrize("kind", sorted(TYPES))
def test_worst_sign_in_both_orders(kind, tmp_path):
    print(f"\n{kind} multiplexer, unequal signs with the worse one first and last")
    complete_first, complete_second, model_first, model_second = pair_names(kind)
    shapes = {f"{complete_first}_plus": WORSE, f"{complete_first}_minus": BETTER,
              f"{complete_second}_plus": BETTER, f"{complete_second}_minus": WORSE,
              f"{model_first}_plus": LEAST_SHARE, f"{model_first}_minus": THE_REST,
              f"{model_second}_plus": THE_REST, f"{model_second}_minus": LEAST_SHARE}
    code, figures, said = command(prepare(tmp_path, ""), kind, raw=written_raw(tmp_path / "written.raw", kind, shapes))
    assert code == 0 and not said

    # Expect each case as drawn and each pair's worst
    for name, shape in shapes.items():
        for figure in WORST:
            assert figures[f"{name}_{figure}"] == pytest.approx(getattr(shape, figure), abs=1e-3)
    for pair in pair_names(kind):
        found = {figure: figures[f"{pair}_{figure}"] for figure in WORST}
        print(f"  {pair}: {found}")
        for figure, expected in WORST.items():
            assert found[figure] == pytest.approx(expected, abs=1e-3)


def test_larger_injection_keeps_its_sign():
    print("\nlarger of two injections, given either way round")
    for first, second, expected in ((3.0, -5.0, -5.0), (-5.0, 3.0, -5.0), (4.0, -2.0, 4.0), (-2.0, 4.0, 4.0),
                                    (3.0, -3.0, 3.0)):
        print(f"  {first:+g} and {second:+g} give {transfer.larger(first, second):+g}")
        assert transfer.larger(first, second) == expected


def test_window_that_ends_before_the_inputs_settle(tmp_path):
    print("\npmos multiplexer whose complete_pair2_minus inputs still rise at the end of the window")
    shapes = {"complete_pair2_minus": Shape(points=((0.0, 0.0), (ON_NS, 0.0), (CLOSING_NS, 1.0)))}
    code, figures, said = command(prepare(tmp_path, ""), "pmos",
                                  raw=written_raw(tmp_path / "written.raw", "pmos", shapes))

    # Expect the clear line, no settle time for the case or its pair, and every other figure
    assert code != 0
    assert len(said) == 1
    assert said[0].startswith("transfer: complete_pair2_minus has not settled by the end of the 2 ns window: ")
    assert "moves 13.12 mV over its last 0.2 ns, 10.1% of its end value of -129.6 mV" in said[0]
    assert "complete_pair2_minus_settle_ns" not in figures and "complete_pair2_settle_ns" not in figures
    for name in ("share", "split_change_mv", "injection_mv", "injection_differential_mv"):
        assert f"complete_pair2_minus_{name}" in figures and f"complete_pair2_{name}" in figures
    settled = [name for name in case_names("pmos") if name != "complete_pair2_minus"]
    assert all(f"{name}_settle_ns" in figures for name in settled)
    assert all(f"{pair}_settle_ns" in figures for pair in pair_names("pmos") if pair != "complete_pair2")


def test_end_of_window_either_side_of_the_settling_limit(tmp_path):
    moves = {"model_pair3_plus": 0.011, "model_pair3_minus": 0.009}
    print(f"\nnmos multiplexer whose model_pair3 inputs rise {moves['model_pair3_plus']:.1%} and "
          f"{moves['model_pair3_minus']:.1%} of their end value over the last 0.2 ns")
    shapes = {name: Shape(points=((0.0, 0.0), (ON_NS, 0.0), (ON_NS + 0.5, 1 - move), (CLOSING_NS - 0.2, 1 - move),
                                  (CLOSING_NS, 1.0)))
              for name, move in moves.items()}
    code, figures, said = command(prepare(tmp_path, ""), "nmos",
                                  raw=written_raw(tmp_path / "written.raw", "nmos", shapes))

    # Expect the case past 1% alone to fail
    assert code != 0
    assert len(said) == 1 and said[0].startswith("transfer: model_pair3_plus has not settled")
    assert "1.1% of its end value" in said[0]
    assert "model_pair3_plus_settle_ns" not in figures and "model_pair3_settle_ns" not in figures
    expected = 0.5 * SETTLED_SHARE / (1 - moves["model_pair3_minus"])
    print(f"  model_pair3_minus: {figures['model_pair3_minus_settle_ns']:.4f} ns against {expected:.4f} ns")
    assert figures["model_pair3_minus_settle_ns"] == pytest.approx(expected, abs=1e-4)


def test_inputs_that_end_on_the_wrong_side(tmp_path):
    print("\npmos multiplexer whose complete_pair1_plus inputs end below each other")
    shapes = {"complete_pair1_plus": Shape(share=-0.3)}
    code, figures, said = command(prepare(tmp_path, ""), "pmos",
                                  raw=written_raw(tmp_path / "written.raw", "pmos", shapes))
    assert code != 0
    assert said == ["transfer: complete_pair1_plus ends its window with INP - INN of -64.8 mV from a line split "
                    "of +216.0 mV, the other sign"]
    assert figures["complete_pair1_plus_share"] == pytest.approx(-0.3, abs=1e-4)
    assert figures["complete_pair1_share"] == pytest.approx(-0.3, abs=1e-4)
    assert "complete_pair1_plus_settle_ns" not in figures and "complete_pair1_settle_ns" not in figures


def test_inputs_past_the_settling_level_before_the_select(tmp_path):
    print("\npmos multiplexer whose model_pair1_minus inputs reach their end value before the select turns on")
    shapes = {"model_pair1_minus": Shape(points=((0.0, 0.0), (SELECT_AT_NS - 0.2, 1.0)))}
    code, figures, said = command(prepare(tmp_path, ""), "pmos",
                                  raw=written_raw(tmp_path / "written.raw", "pmos", shapes))
    assert code != 0
    assert said == ["transfer: model_pair1_minus has INP - INN past 90% of its end value already as the select "
                    "turns on"]
    assert "model_pair1_minus_settle_ns" not in figures and "model_pair1_settle_ns" not in figures
    assert figures["model_pair1_minus_share"] == pytest.approx(Shape.share, abs=1e-4)


# Refuse raw files and runs that give no figures

def test_lines_split_the_other_way(tmp_path):
    print("\nwritten raw file whose complete_pair3_plus lines start with BLB high")

    def swapped(waves: dict[str, np.ndarray]) -> None:
        names = ("v(complete_pair3_plus_bl3)", "v(complete_pair3_plus_blb3)")
        waves[names[0]], waves[names[1]] = waves[names[1]], waves[names[0]]

    raw = written_raw(tmp_path / transfer.RAW_NAME, "nmos", edit=swapped)
    code, figures, said = command(prepare(tmp_path, ""), "nmos", raw=raw)
    assert code != 0 and not figures
    assert said == ["transfer: complete_pair3_plus starts with BL - BLB of -216.0 mV, the other sign from its "
                    "name, so the run is not the bench's"]


def test_select_that_never_turns_off(tmp_path):
    print("\nwritten raw file whose select stays on to the end")

    def held(waves: dict[str, np.ndarray]) -> None:
        select = waves["v(select_on)"]
        waves["v(select_on)"] = np.where(np.arange(len(select)) > np.argmax(select), VOLTS, select)

    raw = written_raw(tmp_path / transfer.RAW_NAME, "pmos", edit=held)
    code, figures, said = command(prepare(tmp_path, ""), "pmos", raw=raw)
    assert code != 0 and not figures
    assert said == ["transfer: the select never passes VDD/2 both ways, so the run has no window"]


def test_missing_raw_file(tmp_path):
    print("\nno raw file")
    code, figures, said = command(prepare(tmp_path, ""), "pmos", raw=tmp_path / transfer.RAW_NAME)
    assert code != 0 and not figures
    assert len(said) == 1 and said[0].startswith("transfer: no raw file")


def test_raw_file_cut_short(tmp_path):
    print("\nwritten raw file without its last three lines")
    raw = written_raw(tmp_path / "written.raw", "pmos")
    lines = raw.read_text().splitlines(keepends=True)
    cut = tmp_path / transfer.RAW_NAME
    cut.write_text("".join(lines[:-3]))
    print(f"  cut from {len(lines)} to {len(lines) - 3} lines")
    code, figures, said = command(prepare(tmp_path, ""), "pmos", raw=cut)
    assert code != 0 and not figures
    assert len(said) == 1 and said[0].startswith("transfer: ")


def test_raw_file_cut_between_points(tmp_path):
    print("\nraw file of a passing run on the ideal cells, cut between two points")
    settings, raw = ideal_raw(tmp_path / "run", "nmos")

    # Keep the header and the first hundred points
    data = raw.read_bytes()
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    point = 8 * (1 + len(transfer.vectors(multiplexer("nmos"))))
    cut = tmp_path / transfer.RAW_NAME
    cut.write_bytes(data[:start + 100 * point])
    print(f"  cut from {len(data)} to {cut.stat().st_size} bytes")
    code, figures, said = command(settings, "nmos", raw=cut)
    assert code != 0 and not figures
    assert len(said) == 1 and said[0].startswith("transfer: ")


@pytest.mark.parametrize("word", ["garbled", "nan"])
def test_garbled_raw_file(word, tmp_path):
    print(f"\nwritten raw file with one value of INP replaced by {word}")
    raw = written_raw(tmp_path / "written.raw", "pmos")
    header, values = raw.read_text().split("\nValues:\n", 1)

    # Replace the INP of the first case at point 300
    # Each point takes a line for each vector and a blank line after them.
    names = re.findall(r"(?m)^\t\d+\t(\S+)\t", header)
    row = 300 * (len(names) + 1) + names.index("v(complete_pair1_plus_inp)")
    lines = values.splitlines(keepends=True)
    print(f"  line {row} was {lines[row].strip()}")
    lines[row] = f"\t{word}\n"
    garbled = tmp_path / transfer.RAW_NAME
    garbled.write_text(header + "\nValues:\n" + "".join(lines))
    code, figures, said = command(prepare(tmp_path, ""), "pmos", raw=garbled)
    assert code != 0 and not figures
    assert len(said) == 1 and said[0].startswith("transfer: ")


def test_raw_file_without_a_vector(tmp_path):
    print("\nwritten raw file without the BLB of model_pair2_minus")
    raw = written_raw(tmp_path / transfer.RAW_NAME, "pmos", left_out="v(model_pair2_minus_blb2)")
    code, figures, said = command(prepare(tmp_path, ""), "pmos", raw=raw)
    assert code != 0 and not figures
    assert said == [f"transfer: {raw} lacks v(model_pair2_minus_blb2)"]


def test_run_stopped_early(tmp_path):
    stop_ns = CLOSED_NS + 0.1
    print(f"\nwritten raw file that stops at {stop_ns:g} ns, before the injection is read")
    raw = written_raw(tmp_path / transfer.RAW_NAME, "nmos", stop_ns=stop_ns)
    code, figures, said = command(prepare(tmp_path, ""), "nmos", raw=raw)
    assert code != 0 and not figures
    assert said == [f"transfer: {raw} ends at {stop_ns:.3f} ns, before the end of the run at {STOP_NS:g} ns"]


def test_corner_without_levels(tmp_path):
    print("\nrun at slow_hot, a corner the level table lacks")
    code, figures, said = command(prepare(tmp_path, ideal_netlist(), corner="slow_hot"), "pmos")
    assert code != 0 and not figures
    assert len(said) == 1
    assert said[0].startswith(f"transfer: the ladder model gives no pair levels for {KIT} at slow_hot, ")
    assert not (tmp_path / transfer.DECK_NAME).exists()


def test_netlist_without_the_cells(tmp_path):
    print("\ncells file that lacks the multiplexer and the latch")
    code, figures, said = command(prepare(tmp_path, "* nothing here\n"), "nmos")
    assert code != 0 and not figures
    assert len(said) == 1 and said[0].startswith("transfer: ngspice")


# Measure the input capacitance

def test_input_capacitance_from_a_written_ac_run(tmp_path):
    farads = {1: 12.5e-15, 2: 20.25e-15}
    print(f"\nwritten AC raw file of {farads[1] * 1e15:g} and {farads[2] * 1e15:g} fF")
    raw = written_raw(tmp_path / "written.raw", "pmos")
    code, figures, said = command(prepare(tmp_path, ""), "pmos", raw=raw,
                                  input_raw=written_input_raw(tmp_path / "input.raw", "pmos", farads))
    assert code == 0 and not said
    for pair, value in farads.items():
        print(f"  pair {pair}: {figures[f'pair{pair}_input_ff']:.3f} fF")
        assert figures[f"pair{pair}_input_ff"] == pytest.approx(value * 1e15, abs=1e-3)


def test_input_capacitance_of_the_wrong_sign(tmp_path):
    print("\nwritten AC raw file whose pair 4 source carries the current of a negative capacitor")
    raw = written_raw(tmp_path / "written.raw", "nmos")
    code, figures, said = command(prepare(tmp_path, ""), "nmos", raw=raw,
                                  input_raw=written_input_raw(tmp_path / "input.raw", "nmos", {3: 10e-15, 4: -10e-15}))
    assert code != 0
    assert said == ["transfer: pair 4 input capacitance is -10.000 fF, not positive"]
    assert figures["pair3_input_ff"] == pytest.approx(10.0, abs=1e-3)


@pytest.mark.parametrize("flaw", ["missing", "vector", "garbled"])
def test_ac_raw_file_that_gives_no_capacitance(flaw, tmp_path):
    print(f"\nAC raw file: {flaw}")
    raw = written_raw(tmp_path / "written.raw", "pmos")
    given = tmp_path / "input.raw"
    if flaw == "vector":
        written_input_raw(given, "pmos", {1: 10e-15, 2: 10e-15}, left_out="i(vinp_pair2)")
    elif flaw == "garbled":
        text = written_input_raw(given, "pmos", {1: 10e-15, 2: 10e-15}).read_text()
        given.write_text(text.replace("0.000000000000000e+00,-", "garbled,-", 1))
    code, figures, said = command(prepare(tmp_path, ""), "pmos", raw=raw, input_raw=given)
    assert code != 0 and not figures
    assert len(said) == 1 and said[0].startswith("transfer: ")
    if flaw == "missing":
        assert said[0] == f"transfer: no raw file at {given}"


def test_input_raw_goes_with_a_transient_raw(tmp_path):
    print("\nAC raw file given without a transient one")
    code, figures, said = command(prepare(tmp_path, ""), "pmos", input_raw=tmp_path / "input.raw")
    assert code != 0 and not figures
    assert any("--input-raw goes with --raw" in line for line in said)


# Check the decks

def test_select_nets_with_a_parallel_inner_device():
    print("\nselect nets of both multiplexers with a parallel device of the other type on the inner pair")
    kit = get_kit(KIT)
    for kind, inner, outer, extra in (("pmos", 2, 1, "SELB"), ("nmos", 3, 4, "SELB_B")):
        mux = replace(cells(kit)[f"mux4to2_{kind}"], inner_parallel=True)
        assert extra in mux.ports
        for pair in (inner, outer):
            line = transfer.multiplexer_line(mux, f"mux4to2_{kind}", "case", pair).split()[1:-1]
            nets = dict(zip(mux.ports, line))
            print(f"  {kind} pair {pair}: {' '.join(f'{port}={net}' for port, net in nets.items() if 'SEL' in port)}")
            step_a = "SELA" if kind == "nmos" else "SELA_B"
            step_b = "SELB" if kind == "nmos" else "SELB_B"
            on = pair == inner
            assert nets[step_b] == f"select_{'on' if on else 'off'}{'_b' if kind == 'pmos' else ''}"
            assert nets[step_a] == f"select_{'off' if on else 'on'}{'_b' if kind == 'pmos' else ''}"
            assert nets[extra] == f"select_{'on' if on else 'off'}{'_b' if kind == 'nmos' else ''}"
        lines = transfer.multiplexer_line(mux, f"mux4to2_{kind}", "case", None).split()[1:-1]
        assert all(net.startswith("select_off") for port, net in zip(mux.ports, lines) if port.startswith("SEL"))

    # Refuse a select that names no step
    with pytest.raises(transfer.MeasureError, match="port SELC_B is none that the bench can drive"):
        transfer.select_net("SELC_B", mux, 3)


@pytest.mark.parametrize("kind", sorted(TYPES))
def test_deck_presets_and_timing(kind, tmp_path):
    settings = prepare(tmp_path, "")
    text = transfer.deck(KIT, TYPES[kind], "tt", VOLTS, Path(settings["SIGNOFF_HEADER"]),
                         Path(settings["SIGNOFF_NETLIST"]))
    mux, latch = multiplexer(kind), TYPES[kind].latch
    print(f"\n{kind} deck of {len(text.splitlines())} lines")

    # Check the step, the short's release and the select window
    assert re.search(rf"(?m)^\.tran {STEP_NS:g}n {STOP_NS:g}n 0 {STEP_NS:g}n$", text)
    closed, opened = VOLTS * (1 - latch.short_open), VOLTS * latch.short_open
    assert re.search(rf"(?m)^v{latch.short} {latch.short} 0 pwl\(0n {closed:g} 0.3n {closed:g} 0.35n {opened:g}\)$",
                     text)
    assert re.search(rf"(?m)^v{latch.enable} {latch.enable} 0 {VOLTS * latch.enable_rest:g}$", text)
    assert f"vselect_on select_on 0 pwl(0n 0 0.6n 0 0.65n {VOLTS:g} 2.6n {VOLTS:g} 2.65n 0)" in text

    # Check each case's lines, caps and presets
    levels = transfer.level_sets(KIT)
    half = SPLIT_SHARE * VOLTS / 2
    for case in transfer.cases(mux):
        start = levels[case.levels][transfer.other_pair(mux, case.pair) - 1] * VOLTS
        presets = re.search(rf"(?m)^\.ic (.*v\({case.name}_inp\).*)$", text)
        assert presets, f"no .ic line for {case.name}"
        found = dict(re.findall(r"v\((\w+)\)=(\S+)", presets[1]))
        for pair in mux.pairs:
            middle = levels[case.levels][pair - 1] * VOLTS
            assert float(found[f"{case.name}_bl{pair}"]) == pytest.approx(middle + case.sign * half, abs=1e-6)
            assert float(found[f"{case.name}_blb{pair}"]) == pytest.approx(middle - case.sign * half, abs=1e-6)
            for side in ("bl", "blb"):
                assert f"c{case.name}_{side}{pair} {case.name}_{side}{pair} 0 {LINE_FARADS:g}" in text
        assert float(found[f"{case.name}_inp"]) == pytest.approx(start, abs=1e-6)
        assert float(found[f"{case.name}_inn"]) == pytest.approx(start, abs=1e-6)
        assert re.search(rf"(?m)^x{case.name}_latch {case.name}_inp {case.name}_inn {latch.short} {latch.enable} "
                         rf"{case.name}_outp {case.name}_outn vdd 0 {latch.cell}$", text)
    print(f"  model levels {levels['model']}, complete levels {levels['complete']}")
    assert levels["complete"] == (0.875, 0.625, 0.375, 0.125)


# Run the bench

@pytest.mark.parametrize("kind", sorted(TYPES))
def test_ideal_cells_against_hand_values(kind, tmp_path):
    inputs = GROUND_FARADS + 2 * COUPLING_FARADS
    print(f"\nideal {kind} multiplexer of {OHMS / 1e3:g} kohm switches into {GROUND_FARADS * 1e15:g} fF inputs "
          f"{COUPLING_FARADS * 1e15:g} fF apart")
    code, figures, said = command(prepare(tmp_path, ideal_netlist()), kind)
    assert code == 0 and not said

    # Compare with C_line / (C_line + C_in) and R C_series ln 10
    share = LINE_FARADS / (LINE_FARADS + inputs)
    settle_ns = OHMS * LINE_FARADS * inputs / (LINE_FARADS + inputs) * math.log(10) * 1e9
    change_mv = -SPLIT_SHARE * VOLTS * (1 - share) * 1e3
    for pair in multiplexer(kind).pairs:
        print(f"  pair {pair}: {figures[f'pair{pair}_input_ff']:.3f} fF against {inputs * 1e15:.3f} fF")
        assert figures[f"pair{pair}_input_ff"] == pytest.approx(inputs * 1e15, rel=1e-3)
    for name in case_names(kind):
        print(f"  {name}: share {figures[f'{name}_share']:.4f} against {share:.4f}, settle "
              f"{figures[f'{name}_settle_ns']:.4f} ns against {settle_ns:.4f} ns, split change "
              f"{figures[f'{name}_split_change_mv']:.2f} mV against {change_mv:.2f} mV")
        assert figures[f"{name}_share"] == pytest.approx(share, rel=1e-3)
        assert figures[f"{name}_settle_ns"] == pytest.approx(settle_ns, rel=0.02)
        assert figures[f"{name}_split_change_mv"] == pytest.approx(change_mv, rel=2e-3)
        assert abs(figures[f"{name}_injection_mv"]) < 0.01
        assert abs(figures[f"{name}_injection_differential_mv"]) < 0.01


@pytest.fixture(scope="module")
def extracted_run(tmp_path_factory) -> tuple[int, dict[str, float], list[str]]:
    """One run of the bench on the extracted SKY130 PMOS multiplexer and NMOS-type latch at tt."""
    print("\nsky130 extracted mux4to2_pmos into sense_amp_nmos at tt")
    settings = prepare(tmp_path_factory.mktemp("extracted"), extracted_netlist(), models=True)
    start, used = time.monotonic(), processor_seconds()
    code, figures, said = bench_command("birail.measure.transfer", ["--kit", KIT, "--type", "pmos"], settings)
    seconds = processor_seconds() - used
    print(f"  bench took {time.monotonic() - start:.1f} s, {seconds:.1f} s of processor time")
    return code, figures, said


def test_extracted_sky130_pmos_multiplexer_at_tt(extracted_run):
    code, figures, said = extracted_run
    assert code == 0 and not said

    # Expect every case passed the right way round and settled
    for name in case_names("pmos"):
        print(f"  {name}: share {figures[f'{name}_share']:.4f}, settle {figures[f'{name}_settle_ns']:.4f} ns")
        assert figures[f"{name}_share"] > 0

    # Compare the share with C_line / (C_line + C_in)
    # Take the mean of the two signs, since the release of the latch's input
    # short leaves a differential of a few millivolts of one sign on the
    # inputs, which adds to one sign's share and takes from the other's.
    inputs = figures["pair1_input_ff"] * 1e-15
    expected = LINE_FARADS / (LINE_FARADS + inputs)
    value = (figures["complete_pair1_plus_share"] + figures["complete_pair1_minus_share"]) / 2
    print(f"  complete_pair1 mean share {value:.4f} against {expected:.4f} from {inputs * 1e15:.3f} fF by hand")
    assert value == pytest.approx(expected, rel=HAND_SHARE_TOLERANCE)


@pytest.mark.xfail(reason="listed miss: the input short's gate couples more to INP than to INN in the extracted "
                          "sense amplifiers, so its release leaves a differential on the inputs",
                   strict=True)
def test_extracted_shares_of_both_signs_agree(extracted_run):
    _, figures, _ = extracted_run
    for pair in pair_names("pmos"):
        plus, minus = figures[f"{pair}_plus_share"], figures[f"{pair}_minus_share"]
        print(f"  {pair}: share {plus:.4f} with BL high, {minus:.4f} with BLB high, "
              f"{abs(plus - minus) / max(plus, minus):.1%} apart")
    for pair in pair_names("pmos"):
        plus, minus = figures[f"{pair}_plus_share"], figures[f"{pair}_minus_share"]
        assert abs(plus - minus) <= SIGN_SHARE_TOLERANCE * max(plus, minus)

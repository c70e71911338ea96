"""Offset bench of the sense amplifiers."""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from birail.kits import known_kits
from birail.measure.bench import corner_and_supply, report, run_files, simulate
from birail.measure.levels import pair_levels
from birail.measure.raw import MeasureError

# Bisection from a bracket of +-900 mV in 14 steps
# The bracket is wide so that a latch far out of balance still gives a
# figure. The SKY130 latch with a quarter-width input device sits near
# +575 mV at ff_hot before mismatch. Each step halves the bracket, which
# leaves a final width of 0.110 mV.
BRACKET_MV = 900.0
STEPS = 14

# Judge the bracket's ends once the outputs stand half of VDD apart
DECIDED_SHARE = 0.5

# Transient of one step in ns
# Near its offset a latch at ss_cold is still parting after 1.5 ns, and the
# sign it shows then moved the figure by up to 2.2 mV. With 3 ns the figure
# stays within one final step of a 5 ns window, and a time step of 40 ps
# within one final step of 20 ps.
EDGE_NS = 0.02
ENABLE_AT_NS = 0.1
WINDOW_NS = 3.0
STEP_NS = 0.04
STOP_NS = ENABLE_AT_NS + WINDOW_NS

# Agreement of the run's own bisection with its replay here, in V
ARITHMETIC_VOLTS = 1e-9

DECK_NAME = "offset.sp"
RAW_NAME = "offset.raw"
LOG_NAME = "offset.log"


@dataclass(frozen=True)
class Lane:
    """One latch at the common mode of one pair."""

    kind: str
    pair: int

    @property
    def name(self) -> str:
        return f"{self.kind}_pair{self.pair}"

    @property
    def cell(self) -> str:
        return f"sense_amp_{self.kind}"


LANES = (Lane("nmos", 1), Lane("nmos", 2), Lane("pmos", 3), Lane("pmos", 4))
KINDS = ("nmos", "pmos")

# Input short and enable of each type, with the enable's rest as a share of VDD
SHORTS = {"nmos": ("shortb", 1.0), "pmos": ("short", 0.0)}
ENABLES = {"nmos": ("sae", 0.0), "pmos": ("saeb", 1.0)}


def vectors() -> list[str]:
    """Step table columns in the raw file."""
    return ["step_number"] + [f"{lane.name}_{column}" for lane in LANES for column in ("input", "split")]


def deck(kit_name: str, corner: str, vdd: float, header: Path, netlist: Path) -> str:
    """The ngspice deck of both latch types at both common modes, with its bisection."""
    common = pair_levels(kit_name, corner)
    lines = [f"Offset of both sense amplifiers on {kit_name} at {corner}",
             f".include {header}", f".include {netlist}", "",
             f"vdd vdd 0 {vdd:.6g}", ""]

    # Hold the shorts open and enable both types at once
    lines.append("* Hold the input shorts open")
    for kind in KINDS:
        short, open_share = SHORTS[kind]
        lines.append(f"v{short} {short} 0 {open_share * vdd:.6g}")
    lines += ["", f"* Enable at {ENABLE_AT_NS:g} ns, edges of {EDGE_NS * 1e3:g} ps"]
    for kind in KINDS:
        enable, rest_share = ENABLES[kind]
        rest, active = rest_share * vdd, (1 - rest_share) * vdd
        lines.append(f"v{enable} {enable} 0 pwl(0 {rest:.6g} {ENABLE_AT_NS:g}n {rest:.6g} "
                     f"{ENABLE_AT_NS + EDGE_NS:g}n {active:.6g})")
    lines.append("")

    # Add one latch for each lane
    # Each input sits half the difference from the common mode, so that
    # the bisection moves both by altering two sources.
    lines += ["* Drive the inputs from ideal sources", ""]
    for lane in LANES:
        middle = common[lane.pair - 1] * vdd
        short, _ = SHORTS[lane.kind]
        enable, _ = ENABLES[lane.kind]
        lines += [f"* Pair {lane.pair} level {middle:.4f} V",
                  f"vcommon_{lane.name} {lane.name}_common 0 {middle:.6f}",
                  f"vinp_{lane.name} {lane.name}_inp {lane.name}_common 0",
                  f"vinn_{lane.name} {lane.name}_common {lane.name}_inn 0",
                  f"x{lane.name} {lane.name}_inp {lane.name}_inn {short} {enable} {lane.name}_outp "
                  f"{lane.name}_outn vdd 0 {lane.cell}", ""]
    lines += [f"* Run each step {STOP_NS:g} ns with a time step of at most {STEP_NS * 1e3:g} ps",
              f".tran {STEP_NS:g}n {STOP_NS:g}n 0 {STEP_NS:g}n", ""]
    return "\n".join(lines + control()) + "\n"


def control() -> list[str]:
    """The control block that bisects every lane at once and writes the step table."""
    count = STEPS + 2
    bracket = BRACKET_MV * 1e-3
    saved = " ".join(f"v({lane.name}_{side})" for lane in LANES for side in ("outp", "outn"))
    lines = [".control", f"save {saved}", "",
             "* Keep the step table in a plot of its own",
             "setplot new", "set table = $curplot", f"let count = {count}", "let step_number = vector(count)"]
    for lane in LANES:
        lines += [f"let {lane.name}_input = 0 * vector(count)", f"let {lane.name}_split = 0 * vector(count)",
                  f"let {lane.name}_low = {-bracket:g}", f"let {lane.name}_high = {bracket:g}"]

    # Try both ends of the bracket, then halve it
    lines += ["", "let index = 0", "while index < count"]
    for lane in LANES:
        lines += [f"  let {lane.name}_now = ({lane.name}_low + {lane.name}_high) / 2",
                  "  if index = 0", f"    let {lane.name}_now = {lane.name}_low", "  end",
                  "  if index = 1", f"    let {lane.name}_now = {lane.name}_high", "  end",
                  f"  alter vinp_{lane.name} dc = {lane.name}_now / 2",
                  f"  alter vinn_{lane.name} dc = {lane.name}_now / 2"]
    lines += ["  tran " + f"{STEP_NS:g}n {STOP_NS:g}n 0 {STEP_NS:g}n",
              "  set step_plot = $curplot",
              "  let last = length(time) - 1"]
    for lane in LANES:
        lines.append(f"  let {lane.name}_end = v({lane.name}_outp)[last] - v({lane.name}_outn)[last]")
    lines.append("  setplot $table")
    for lane in LANES:
        lines += [f"  let {lane.name}_last = {{$step_plot}}.{lane.name}_end",
                  f"  let {lane.name}_input[index] = {lane.name}_now",
                  f"  let {lane.name}_split[index] = {lane.name}_last",
                  "  if index > 1",
                  f"    if {lane.name}_last >= 0",
                  f"      let {lane.name}_high = {lane.name}_now",
                  "    else",
                  f"      let {lane.name}_low = {lane.name}_now",
                  "    end",
                  "  end"]
    lines += ["  destroy $step_plot", "  let index = index + 1", "end", "",
              "* Write the table as text",
              "set filetype=ascii", f"write {RAW_NAME} {' '.join(vectors())}", ".endc", "", ".end"]
    return lines


def read_table(path: Path) -> dict[str, np.ndarray]:
    """Every column of the step table, from ngspice's text raw file."""
    if not path.is_file():
        raise MeasureError(f"no raw file at {path}")
    text = path.read_text(errors="replace")

    # Read the header
    found = re.search(r"(?m)^No\. Variables:\s*(\d+)\s*$", text)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)\s*$", text)
    if found is None or points is None or "\nValues:\n" not in text:
        raise MeasureError(f"{path} is not an ngspice text raw file")
    columns, rows = int(found[1]), int(points[1])
    header, values = text.split("\nValues:\n", 1)
    names = re.findall(r"(?m)^\t\d+\t(\S+)\t", header)
    if len(names) != columns:
        raise MeasureError(f"{path} names {len(names)} vectors, not the {columns} its header gives")
    missing = [name for name in vectors() if name not in names]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")

    # Read the values point by point
    numbers = values.split()
    if len(numbers) != rows * (columns + 1):
        raise MeasureError(f"{path} holds {len(numbers)} numbers, not the {rows * (columns + 1)} of "
                           f"{rows} points of {columns} vectors")
    try:
        table = np.array([float(number) for number in numbers]).reshape(rows, columns + 1)
    except ValueError as error:
        raise MeasureError(f"{path} holds a value that is not a number: {error}") from None
    if not np.all(np.isfinite(table)) or not np.array_equal(table[:, 0], np.arange(rows)):
        raise MeasureError(f"{path} has points out of order or a value that is not a finite number")
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def bisect(inputs: np.ndarray, splits: np.ndarray, vdd: float) -> float:
    """Offset in V from one lane's steps, replaying the run's bisection."""
    bracket = BRACKET_MV * 1e-3
    if len(inputs) != STEPS + 2:
        raise MeasureError(f"holds {len(inputs)} steps, not the {STEPS + 2} of the bisection")

    # Require a whole decision of each sign at the bracket's ends
    decided = DECIDED_SHARE * vdd
    ends = [(inputs[0], splits[0], -bracket, -1), (inputs[1], splits[1], bracket, 1)]
    for given, split, expected, sign in ends:
        if abs(given - expected) > ARITHMETIC_VOLTS:
            raise MeasureError(f"starts at {given * 1e3:+.3f} mV, not at the bracket's end of "
                               f"{expected * 1e3:+g} mV")
        if abs(split) < decided:
            raise MeasureError(f"never decides: at {given * 1e3:+g} mV the outputs stand "
                               f"{split * 1e3:+.1f} mV apart at the end of the window, under half of VDD")
        if split * sign < 0:
            raise MeasureError(f"decides the wrong side at {given * 1e3:+g} mV, OUTP - OUTN is "
                               f"{split * 1e3:+.1f} mV, so the offset lies outside the bracket "
                               f"of +-{BRACKET_MV:g} mV")

    # Halve the bracket as the run did
    low, high = -bracket, bracket
    for index in range(2, len(inputs)):
        middle = (low + high) / 2
        if abs(inputs[index] - middle) > ARITHMETIC_VOLTS:
            raise MeasureError(f"step {index} tries {inputs[index] * 1e3:+.4f} mV, not the middle of the "
                               f"bracket at {middle * 1e3:+.4f} mV")
        if splits[index] >= 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def larger(offsets: dict[str, float]) -> tuple[str, float]:
    """The name and signed value of the offset of larger magnitude, the first of equal ones."""
    if not offsets:
        raise MeasureError("no offsets to compare")
    name = max(offsets, key=lambda key: abs(offsets[key]))
    return name, offsets[name]


def measure(path: Path, corner: str, kit_name: str, vdd: float) -> list[tuple[str, str]]:
    """Figures in the order printed, as name and text, or a MeasureError naming every failure."""
    table = read_table(path)
    common = pair_levels(kit_name, corner)

    # Judge every lane before printing anything
    failures, offsets = [], {}
    for lane in LANES:
        try:
            offsets[lane.name] = bisect(table[f"{lane.name}_input"], table[f"{lane.name}_split"], vdd)
        except MeasureError as error:
            failures.append(f"{lane.name} {error}")
    if failures:
        raise MeasureError("\n".join(failures))

    # List each lane, then each type's larger offset
    width = 2 * BRACKET_MV / 2 ** STEPS
    figures = [("step_mv", f"{width:.4f}")]
    for lane in LANES:
        figures.append((f"{lane.name}_common_mode_v", f"{common[lane.pair - 1] * vdd:.4f}"))
        figures.append((f"{lane.name}_mv", f"{offsets[lane.name] * 1e3:.3f}"))
    for kind in KINDS:
        name, value = larger({lane.name: offsets[lane.name] for lane in LANES if lane.kind == kind})
        figures.append((f"{kind}_mv", f"{value * 1e3:.3f}"))
        figures.append((f"{kind}_worst_pair", name[-1]))
    return figures


def run(kit_name: str, raw: Path | None) -> list[tuple[str, str]]:
    """Figures of one corner and sample, from a run of the deck or from a raw file given."""
    corner, vdd = corner_and_supply()
    pair_levels(kit_name, corner)
    if raw is not None:
        return measure(raw, corner, kit_name, vdd)

    # Write the deck and run it
    files = run_files()
    (files.folder / DECK_NAME).write_text(deck(kit_name, corner, vdd, files.header, files.netlist))
    return measure(simulate(files.folder, DECK_NAME, RAW_NAME, LOG_NAME), corner, kit_name, vdd)


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m birail.measure.offset",
                                     description="Find the input offset of both latch types at signoff's "
                                                 "corner and sample.")
    parser.add_argument("--kit", required=True, choices=known_kits())
    parser.add_argument("--raw", type=Path, help="measure this raw file instead of running the deck")
    options = parser.parse_args(arguments)
    return report("offset", lambda: run(options.kit, options.raw))


if __name__ == "__main__":
    sys.exit(main())

"""Ladder model command."""
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

from ..kits import KitError, get_kit
from .ladder import Group, ModelError
from .links import ROOT, pair_kinds, solve


def whole(text: str) -> int:
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None


def number(text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"'{text}' is not a finite number")
    return value


def numbers(text: str) -> list[float]:
    return [number(part.strip()) for part in text.split(",")]


def kit_name(text: str) -> str:
    try:
        return get_kit(text).name
    except KitError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def parser() -> argparse.ArgumentParser:
    commands = argparse.ArgumentParser(
        prog="python -m birail.model",
        description="Equalized levels, splits, energy and wake-up of a charge-recycling group.")
    commands.add_argument("--pairs", type=whole, required=True, help="pairs in the group, N")
    commands.add_argument("--vcc", type=number, help="supply in V (default 1; with --kit, the corner's)")
    commands.add_argument("--completeness", type=numbers, metavar="F0,F1,...,FN",
                          help="f of every link, rails up to 2 and inner links up to 1 (default: all complete)")
    commands.add_argument("--line-ff", type=numbers, metavar="C1,...,CN",
                          help="line capacitance of every pair in fF (default: equal lines, or with --kit "
                               "the extracted cells)")
    commands.add_argument("--kit", type=kit_name, help="compute f of every link on this kit's models")
    commands.add_argument("--corner", help="corner of the specification for --kit (default tt)")
    commands.add_argument("--wire-ff", type=number,
                          help="wire in fF to add to every extracted line, with --kit (default 0)")
    commands.add_argument("--word-line-ns", type=number, help="word-line time T in ns, needed with --kit")
    commands.add_argument("--run-folder", type=Path,
                          help="folder for the ngspice runs (default build/model/KIT-CORNER)")
    return commands


def report(group: Group, known_lines: bool) -> list[str]:
    vcc = group.vcc
    levels, splits = group.levels(), group.splits()
    rows = [f"group of {group.pairs} pairs at VCC = {vcc:g} V",
            "pair  level (V)  level (VCC)  split (V)  split (VCC)" + ("  line (fF)" if known_lines else "")]
    for pair in range(group.pairs):
        row = (f"{pair + 1:<4}  {levels[pair]:9.4f}  {levels[pair] / vcc:11.4f}  "
               f"{splits[pair]:9.4f}  {splits[pair] / vcc:11.4f}")
        rows.append(row + (f"  {group.lines[pair] * 1e15:9.2f}" if known_lines else ""))

    # Charge and energy from VBL
    charge = group.vbl_charge()
    rows.append(f"charge from VBL per read: {charge:.4f} C VCC")
    rows.append(f"bit-line energy per read: {group.energy():.4f} C VCC^2")
    if known_lines:
        line = group.mean_line
        rows.append(f"  with C the mean line of {line * 1e15:.2f} fF: {charge * line * vcc * 1e15:.2f} fC and "
                    f"{group.energy() * line * vcc ** 2 * 1e15:.2f} fJ")
    single = group.single_ended_energy()
    rows.append(f"single-ended group of {group.pairs} lines: {single:.4f} C VCC^2 with every line discharged, "
                f"{single / 2:.4f} C VCC^2 with random data")
    rows.append(f"paper's comparison: 1/N = {1 / group.pairs:.4f} C VCC^2 against N = {group.pairs:.4f} C VCC^2")

    # Modes and wake-up
    modes = [abs(value) for value in group.modes()]
    others = ", ".join(f"{value:.4f}" for value in modes[1:]) or "none"
    rows.append(f"slowest mode: {modes[0]:.4f} a read; others: {others}")
    wake = group.wake_up()
    rows.append(f"wake-up: {count(wake.level_reads)} reads until every pair is within 10% of its level "
                f"(slowest mode: {count(wake.level_reads_mode)})")
    rows.append(f"wake-up: {count(wake.split_reads)} reads until every split exceeds 0.6 VCC/(N+1) = "
                f"{group.split_floor():.4f} V (slowest mode: {count(wake.split_reads_mode)})")
    return rows


def count(reads: int | None) -> str:
    return "never" if reads is None else str(reads)


def main(arguments: list[str] | None = None) -> int:
    commands = parser()
    given = commands.parse_args(arguments)
    try:
        if given.kit is None:
            for name in ("corner", "wire_ff", "word_line_ns", "run_folder"):
                if getattr(given, name) is not None:
                    commands.error(f"--{name.replace('_', '-')} needs --kit")
            group = Group.build(given.pairs, 1.0 if given.vcc is None else given.vcc, given.completeness,
                                None if given.line_ff is None else [value * 1e-15 for value in given.line_ff])
            print("\n".join(report(group, given.line_ff is not None)))
            return 0

        # Solve f and the levels together on the kit's models
        if given.completeness is not None:
            commands.error("--completeness and --kit exclude each other, since --kit computes f")
        if given.vcc is not None:
            commands.error("--vcc and --kit exclude each other, since the corner sets VCC")
        if given.word_line_ns is None:
            commands.error("--kit needs --word-line-ns")
        if given.line_ff is not None and len(given.line_ff) != given.pairs:
            raise ModelError(f"{given.pairs} pairs need {given.pairs} line capacitances, "
                             f"got {len(given.line_ff)}")
        if given.line_ff is not None and given.wire_ff is not None:
            commands.error("--line-ff and --wire-ff exclude each other, since --line-ff gives the whole line")
        corner = given.corner or "tt"
        folder = given.run_folder or ROOT / "build" / "model" / f"{given.kit}-{corner}"
        result = solve(given.kit, corner, given.pairs, given.word_line_ns, folder, given.line_ff,
                       wire_ff=given.wire_ff or 0.0)
    except ModelError as error:
        commands.error(str(error))

    # Print every link, then the group
    group = result.group
    kinds = pair_kinds(given.pairs)
    wire = f", {given.wire_ff:g} fF of wire a line" if given.wire_ff else ""
    print(f"{given.kit} at {corner}, word line {given.word_line_ns:g} ns{wire}, solved in {result.runs} runs")
    print("link  devices            conductance (uS)  f")
    for link, (conductance, value) in enumerate(zip(result.conductance, group.completeness)):
        above = kinds[link - 1] if link > 0 else "VBL"
        below = kinds[link] if link < given.pairs else "VSS"
        print(f"{link:<4}  {above + ' to ' + below:<17}  {conductance * 1e6:16.2f}  {value:.4f}")
    print("\n".join(report(group, True)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

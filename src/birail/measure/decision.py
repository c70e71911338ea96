"""Decision bench of the sense amplifiers."""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from birail.kits import known_kits
from birail.measure.bench import corner_and_supply, report, run_files, simulate
from birail.measure.levels import pair_levels
from birail.measure.raw import MeasureError, read_run

INPUT_MV = 40.0
PARTED_SHARE = 0.9
REST_SHARE = 0.1
ENERGY_CORNER = "tt"

# Judge the rest state as the enable leaves its rail
# The reset devices couple the enable edge onto the outputs, which can take
# them a few hundred millivolts past their rail by the middle of the edge.
LEAVING_SHARE = 0.01

# Deck timing in ns
EDGE_NS = 0.02
ENABLE_AT_NS = 0.5
ENABLE_NS = 4.0
RESET_NS = 3.0
STEP_NS = 0.005
STOP_NS = ENABLE_AT_NS + ENABLE_NS + RESET_NS

DECK_NAME = "decision.sp"
RAW_NAME = "decision.raw"
LOG_NAME = "decision.log"


@dataclass(frozen=True)
class LatchType:
    name: str
    cell: str
    pairs: tuple[int, int]
    short: str
    enable: str
    short_open: float
    enable_rest: float
    output_rest: float

    @property
    def enable_rises(self) -> bool:
        return self.enable_rest == 0.0

    def cases(self) -> list[str]:
        return [f"pair{pair}_{sign}" for pair in self.pairs for sign in ("plus", "minus")]


# Ports and rest levels as fractions of VDD
TYPES = {
    "nmos": LatchType("nmos", "sense_amp_nmos", (1, 2), "shortb", "sae",
                      short_open=1.0, enable_rest=0.0, output_rest=1.0),
    "pmos": LatchType("pmos", "sense_amp_pmos", (3, 4), "short", "saeb",
                      short_open=0.0, enable_rest=1.0, output_rest=0.0),
}


def vectors(latch: LatchType) -> list[str]:
    names = [f"v({latch.enable})"]
    for case in latch.cases():
        names += [f"v({case}_{node})" for node in ("inp", "inn", "outp", "outn")]
        names.append(f"i(vsupply_{case})")
    return names


def deck(kit_name: str, latch: LatchType, corner: str, vdd: float, header: Path, netlist: Path) -> str:
    """The ngspice deck of the four cases side by side."""
    common = pair_levels(kit_name, corner)
    enable_level = vdd * (1 - latch.enable_rest)
    rest_level = vdd * latch.enable_rest
    edge = [(0.0, rest_level), (ENABLE_AT_NS, rest_level), (ENABLE_AT_NS + EDGE_NS, enable_level),
            (ENABLE_AT_NS + ENABLE_NS, enable_level), (ENABLE_AT_NS + ENABLE_NS + EDGE_NS, rest_level)]
    points = " ".join(f"{time:g}n {volts:.6g}" for time, volts in edge)
    lines = [f"Decision of {latch.cell} on {kit_name} at {corner}",
             f".include {header}", f".include {netlist}", "",
             "* Hold the input shorts open",
             f"vshort {latch.short} 0 {vdd * latch.short_open:.6g}", "",
             f"* Enable at {ENABLE_AT_NS:g} ns for {ENABLE_NS:g} ns, edges of {EDGE_NS * 1e3:g} ps",
             f"v{latch.enable} {latch.enable} 0 pwl({points})", ""]

    # Add one instance for each case
    lines += ["* Drive the inputs from ideal sources",
              "* This is a bench of the latch alone and not of the block, so ideal",
              "* sources hold the inputs against its kickback. Each case has a supply",
              "* source of its own so that its charge can be told apart.", ""]
    for case in latch.cases():
        pair = int(case[4])
        sign = 1 if case.endswith("plus") else -1
        middle = common[pair - 1] * vdd
        half = sign * INPUT_MV / 2e3
        lines += [f"* Pair {pair} level {middle:.4f} V, INP - INN {sign * INPUT_MV:+g} mV",
                  f"vsupply_{case} {case}_vdd 0 {vdd:.6g}",
                  f"vinp_{case} {case}_inp 0 {middle + half:.6f}",
                  f"vinn_{case} {case}_inn 0 {middle - half:.6f}",
                  f"x{case} {case}_inp {case}_inn {latch.short} {latch.enable} {case}_outp {case}_outn "
                  f"{case}_vdd 0 {latch.cell}", ""]

    # Run one cycle of enable, decision and reset
    saved = " ".join(vectors(latch))
    lines += [f"* Run {STOP_NS:g} ns with a step of at most {STEP_NS * 1e3:g} ps",
              f".tran {STEP_NS:g}n {STOP_NS:g}n 0 {STEP_NS:g}n", "",
              ".control", f"save {saved}", "run", f"write {RAW_NAME} {saved}", ".endc", "", ".end", ""]
    return "\n".join(lines)


def read_waves(path: Path, latch: LatchType) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Time in ns and every saved vector, in volts and amperes."""
    return read_run(path, vectors(latch), STOP_NS, "the reset")


def crossing(time: np.ndarray, values: np.ndarray, level: float, rising: bool, after: float = -np.inf) -> float | None:
    """First time from a start on at which a wave passes a level in one direction."""
    beyond = values >= level if rising else values <= level
    passes = np.flatnonzero(beyond[1:] & ~beyond[:-1]) + 1
    passes = passes[time[passes] >= after]
    if passes.size == 0:
        return None
    index = int(passes[0])

    # Interpolate linearly between the two points
    start, end = values[index - 1], values[index]
    share = (level - start) / (end - start)
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def enable_edges(time: np.ndarray, enable: np.ndarray, vdd: float, rises: bool) -> tuple[float, float, float]:
    """Times in ns at which the enable leaves its rest, passes VDD/2 on, and passes VDD/2 off."""
    leaving = crossing(time, enable, vdd * (LEAVING_SHARE if rises else 1 - LEAVING_SHARE), rises)
    enabled = crossing(time, enable, vdd / 2, rises)
    released = None if enabled is None else crossing(time, enable, vdd / 2, not rises, enabled)
    if leaving is None or enabled is None or released is None:
        raise MeasureError("the enable never passes VDD/2 both ways, so the run has no cycle")
    return leaving, enabled, released


def resting(time: np.ndarray, output: np.ndarray, moment: float, rest: float, vdd: float) -> bool:
    """Whether an output is within a tenth of VDD of its rest level at a moment."""
    return abs(float(np.interp(moment, time, output)) - rest) <= REST_SHARE * vdd


def resolve(time: np.ndarray, split: np.ndarray, vdd: float, enabled: float, released: float) -> tuple[float, int]:
    """Time in ns from the enable edge until |OUTP - OUTN| reaches 90% of VDD, and the sign of the split then."""
    level = PARTED_SHARE * vdd
    found = [(moment, sign) for sign in (1, -1)
             if (moment := crossing(time, sign * split, level, True, enabled)) is not None and moment <= released]
    if not found:
        window = (time >= enabled) & (time <= released)
        largest = float(np.max(np.abs(split[window]))) if window.any() else 0.0
        raise MeasureError(f"never parts: the outputs reach {largest / vdd:.1%} of VDD apart while enabled, "
                           f"short of {PARTED_SHARE:.0%}")
    moment, sign = min(found)
    return moment - enabled, sign


def drawn_charge(time: np.ndarray, current: np.ndarray) -> float:
    """Charge in C that a supply source gives over a run, from time in ns and its current in A."""
    # Turn ngspice's sign round, since a source that delivers current carries a negative one
    return -float(np.trapezoid(current, time * 1e-9))


def measure(path: Path, latch: LatchType, corner: str, vdd: float) -> list[tuple[str, str]]:
    """Figures in the order printed, as name and text, or a MeasureError naming every failure."""
    time, waves = read_waves(path, latch)
    leaving, enabled, released = enable_edges(time, waves[f"v({latch.enable})"], vdd, latch.enable_rises)

    # Judge every case before printing anything
    failures, times, energies, figures = [], {}, {}, []
    for case in latch.cases():
        inp, inn = waves[f"v({case}_inp)"], waves[f"v({case}_inn)"]
        outp, outn = waves[f"v({case}_outp)"], waves[f"v({case}_outn)"]
        rest = latch.output_rest * vdd
        difference = float(np.interp(enabled, time, inp - inn))
        wanted = 1 if case.endswith("plus") else -1
        if difference * wanted <= 0:
            failures.append(f"{case} has INP - INN of {difference * 1e3:+.1f} mV at the enable edge, "
                            f"the other sign from its name")
            continue
        if not all(resting(time, output, leaving, rest, vdd) for output in (outp, outn)):
            failures.append(f"{case} outputs are not at rest at {rest:.3g} V as the enable edge starts")
            continue
        try:
            resolve_ns, side = resolve(time, outp - outn, vdd, enabled, released)
        except MeasureError as error:
            failures.append(f"{case} {error}")
            continue
        if side != wanted:
            failures.append(f"{case} decides the wrong side: OUTP {'above' if side > 0 else 'below'} OUTN "
                            f"with INP - INN at {difference * 1e3:+.1f} mV")
            continue
        if not all(resting(time, output, time[-1], rest, vdd) for output in (outp, outn)):
            failures.append(f"{case} outputs are not back at rest at {rest:.3g} V at the end of the reset")
            continue
        times[case] = resolve_ns
        energies[case] = drawn_charge(time, waves[f"i(vsupply_{case})"]) * vdd * 1e15
    if failures:
        raise MeasureError("\n".join(failures))

    # List the figures of each pair, then the type's
    for pair in latch.pairs:
        cases = [case for case in latch.cases() if case.startswith(f"pair{pair}_")]
        middle = np.interp(enabled, time, (waves[f"v({cases[0]}_inp)"] + waves[f"v({cases[0]}_inn)"]) / 2)
        figures.append((f"{latch.name}_pair{pair}_common_mode_v", f"{middle:.4f}"))
        for case in cases:
            figures.append((f"{latch.name}_{case}_resolve_ns", f"{times[case]:.4f}"))
            figures.append((f"{latch.name}_{case}_correct", "1"))
            if corner == ENERGY_CORNER:
                figures.append((f"{latch.name}_{case}_energy_fj", f"{energies[case]:.3f}"))
    figures.append((f"{latch.name}_slowest_resolve_ns", f"{max(times.values()):.4f}"))
    if corner == ENERGY_CORNER:
        figures.append((f"{latch.name}_energy_fj", f"{max(energies.values()):.3f}"))
    return figures


def run(kit_name: str, latch: LatchType, raw: Path | None) -> list[tuple[str, str]]:
    """Figures of one corner, from a run of the deck or from a raw file given."""
    corner, vdd = corner_and_supply()
    pair_levels(kit_name, corner)
    if raw is not None:
        return measure(raw, latch, corner, vdd)

    # Write the deck and run it
    files = run_files()
    (files.folder / DECK_NAME).write_text(deck(kit_name, latch, corner, vdd, files.header, files.netlist))
    return measure(simulate(files.folder, DECK_NAME, RAW_NAME, LOG_NAME), latch, corner, vdd)


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m birail.measure.decision",
                                     description="Run the decision bench of one latch type at signoff's corner.")
    parser.add_argument("--kit", required=True, choices=known_kits())
    parser.add_argument("--type", required=True, choices=sorted(TYPES))
    parser.add_argument("--raw", type=Path, help="measure this raw file instead of running the deck")
    options = parser.parse_args(arguments)
    return report("decision", lambda: run(options.kit, TYPES[options.type], options.raw))


if __name__ == "__main__":
    sys.exit(main())

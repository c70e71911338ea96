"""Transfer bench of the 4-to-2 pass multiplexers."""
from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from birail.kits import get_kit, known_kits
from birail.measure.bench import corner_and_supply, report, run_files, simulate
from birail.measure.decision import TYPES as LATCHES
from birail.measure.decision import LatchType, crossing
from birail.measure.levels import pair_levels
from birail.measure.raw import MeasureError, open_raw, read_run
from birail.primitives import Multiplexer, cells

# Pairs N of the group and the capacitance of each bit line
PAIRS = 4
LINE_FARADS = 25e-15

# Preset the lines at the specification's differential floor, 0.6 VCC / (N + 1)
SPLIT_SHARE = 0.6 / (PAIRS + 1)

# Judge the settling over the end of the window
SETTLED_SHARE = 0.9
QUIET_NS = 0.2
QUIET_SHARE = 0.01

# Deck timing in ns
EDGE_NS = 0.05
RELEASE_AT_NS = 0.3
SELECT_AT_NS = 0.6
WINDOW_NS = 2.0
AFTER_NS = 0.5
STEP_NS = 0.005
STOP_NS = SELECT_AT_NS + WINDOW_NS + EDGE_NS + AFTER_NS

# Read the injection this long after the select's off edge ends
INJECTION_NS = 0.3

# Drive the inputs in differential mode at one low frequency
AC_HERTZ = 1e6
AC_VOLTS = 0.5

# Take the model's levels from its ss_cold row at every corner
# Only at ss_cold is the middle link left clearly incomplete, which moves
# pairs 2 and 3 apart. That row is the harder test of the inner pairs'
# devices, which pass levels near VCC/2.
MODEL_CORNER = "ss_cold"

DECK_NAME = "transfer.sp"
RAW_NAME = "transfer.raw"
LOG_NAME = "transfer.log"
INPUT_DECK_NAME = "input.sp"
INPUT_RAW_NAME = "input.raw"
INPUT_LOG_NAME = "input.log"


@dataclass(frozen=True)
class Transfer:
    """One multiplexer type and the latch type that it feeds."""

    name: str
    latch: LatchType

    @property
    def cell(self) -> str:
        return f"mux4to2_{self.name}"


TYPES = {"pmos": Transfer("pmos", LATCHES["nmos"]), "nmos": Transfer("nmos", LATCHES["pmos"])}


@dataclass(frozen=True)
class Case:
    """One pair passed from one level set, with BL high or BLB high."""

    levels: str
    pair: int
    sign: int

    @property
    def name(self) -> str:
        return f"{self.levels}_pair{self.pair}_{'plus' if self.sign > 0 else 'minus'}"


def complete_levels() -> tuple[float, ...]:
    """Levels of pairs 1 to 4 of complete sharing, (2N - 2M + 1) / (2N) of VCC."""
    return tuple((2 * PAIRS - 2 * pair + 1) / (2 * PAIRS) for pair in range(1, PAIRS + 1))


def level_sets(kit_name: str) -> dict[str, tuple[float, ...]]:
    return {"complete": complete_levels(), "model": pair_levels(kit_name, MODEL_CORNER)}


def multiplexer(kit_name: str, kind: Transfer) -> Multiplexer:
    found = cells(get_kit(kit_name)).get(kind.cell)
    if not isinstance(found, Multiplexer):
        raise MeasureError(f"{kit_name} has no multiplexer cell {kind.cell}")
    return found


def latch_ports(kit_name: str, kind: Transfer) -> list[str]:
    return cells(get_kit(kit_name))[kind.latch.cell].ports


def cases(mux: Multiplexer) -> list[Case]:
    return [Case(levels, pair, sign) for levels in ("complete", "model") for pair in mux.pairs for sign in (1, -1)]


def other_pair(mux: Multiplexer, pair: int) -> int:
    first, second = mux.pairs
    return second if pair == first else first


def vectors(mux: Multiplexer) -> list[str]:
    names = ["v(select_on)"]
    for case in cases(mux):
        names += [f"v({case.name}_{node})" for node in ("inp", "inn", f"bl{case.pair}", f"blb{case.pair}")]
    return names


def input_vectors(mux: Multiplexer) -> list[str]:
    return [f"i(vinp_pair{pair})" for pair in mux.pairs]


def select_net(port: str, mux: Multiplexer, pair: int | None) -> str:
    """The bench net on a select port, on in the step of the pair passed and off otherwise."""
    found = re.fullmatch(r"SEL([AB])(_B)?", port)
    if found is None:
        raise MeasureError(f"{mux.kind} multiplexer port {port} is none that the bench can drive")
    state = "on" if pair is not None and mux.step(pair) == found[1] else "off"
    return f"select_{state}{'_b' if found[2] else ''}"


def multiplexer_line(mux: Multiplexer, name: str, prefix: str, pair: int | None) -> str:
    """The instance of the multiplexer on a case's lines and inputs."""
    nets = {"OUTP": f"{prefix}_inp", "OUTN": f"{prefix}_inn", "VSS": "0", "VDD": "vdd"}
    for line in mux.pairs:
        nets |= {f"BL{line}": f"{prefix}_bl{line}", f"BLB{line}": f"{prefix}_blb{line}"}
    ports = [nets.get(port) or select_net(port, mux, pair) for port in mux.ports]
    return f"x{prefix}_mux {' '.join(ports)} {name}"


def latch_line(ports: list[str], latch: LatchType, prefix: str) -> str:
    """The instance of the sense amplifier on a case's inputs."""
    nets = {"INP": f"{prefix}_inp", "INN": f"{prefix}_inn", latch.short.upper(): latch.short,
            latch.enable.upper(): latch.enable, "OUTP": f"{prefix}_outp", "OUTN": f"{prefix}_outn",
            "VDD": "vdd", "VSS": "0"}
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise MeasureError(f"{latch.cell} has ports {', '.join(unknown)} that the bench cannot drive")
    return f"x{prefix}_latch {' '.join(nets[port] for port in ports)} {latch.cell}"


def pwl(points: list[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{time:g}n {volts:.6g}" for time, volts in points) + ")"


def deck(kit_name: str, kind: Transfer, corner: str, vdd: float, header: Path, netlist: Path) -> str:
    """The ngspice deck of every case side by side."""
    mux, ports = multiplexer(kit_name, kind), latch_ports(kit_name, kind)
    latch = kind.latch
    levels = level_sets(kit_name)
    closed, opened = vdd * (1 - latch.short_open), vdd * latch.short_open
    off_at = SELECT_AT_NS + WINDOW_NS
    select = [(0.0, 0.0), (SELECT_AT_NS, 0.0), (SELECT_AT_NS + EDGE_NS, vdd), (off_at, vdd), (off_at + EDGE_NS, 0.0)]
    lines = [f"Transfer through {kind.cell} into {latch.cell} on {kit_name} at {corner}",
             f".include {header}", f".include {netlist}", "",
             f"vdd vdd 0 {vdd:.6g}", "",
             f"* Release the input shorts at {RELEASE_AT_NS:g} ns and hold the latches off",
             f"v{latch.short} {latch.short} 0 "
             f"{pwl([(0.0, closed), (RELEASE_AT_NS, closed), (RELEASE_AT_NS + EDGE_NS, opened)])}",
             f"v{latch.enable} {latch.enable} 0 {vdd * latch.enable_rest:.6g}", "",
             f"* Turn each case's select on at {SELECT_AT_NS:g} ns for {WINDOW_NS:g} ns, "
             f"edges of {EDGE_NS * 1e3:g} ps",
             f"vselect_on select_on 0 {pwl(select)}",
             f"vselect_on_b select_on_b 0 {pwl([(time, vdd - volts) for time, volts in select])}",
             "vselect_off select_off 0 0",
             f"vselect_off_b select_off_b 0 {vdd:.6g}", ""]

    # Add one multiplexer and latch for each case
    # The inputs start shorted at the level of the other pair, where the read
    # before leaves them, and both pairs' lines start split the same way.
    half = SPLIT_SHARE * vdd / 2
    for case in cases(mux):
        start = levels[case.levels][other_pair(mux, case.pair) - 1] * vdd
        presets = []
        for pair in mux.pairs:
            middle = levels[case.levels][pair - 1] * vdd
            presets += [f"v({case.name}_bl{pair})={middle + case.sign * half:.6f}",
                        f"v({case.name}_blb{pair})={middle - case.sign * half:.6f}"]
        presets += [f"v({case.name}_inp)={start:.6f}", f"v({case.name}_inn)={start:.6f}"]
        lines += [f"* Pair {case.pair} at {levels[case.levels][case.pair - 1] * vdd:.4f} V, "
                  f"BL - BLB {case.sign * 2 * half * 1e3:+.1f} mV, inputs from {start:.4f} V",
                  multiplexer_line(mux, kind.cell, case.name, case.pair),
                  latch_line(ports, latch, case.name),
                  *(f"c{case.name}_{side}{pair} {case.name}_{side}{pair} 0 {LINE_FARADS:g}"
                    for pair in mux.pairs for side in ("bl", "blb")),
                  f".ic {' '.join(presets)}", ""]

    # Run the window and the injection after it
    saved = " ".join(vectors(mux))
    lines += [f"* Run {STOP_NS:g} ns with a step of at most {STEP_NS * 1e3:g} ps",
              f".tran {STEP_NS:g}n {STOP_NS:g}n 0 {STEP_NS:g}n", "",
              ".control", f"save {saved}", "run", f"write {RAW_NAME} {saved}", ".endc", "", ".end", ""]
    return "\n".join(lines)


def input_deck(kit_name: str, kind: Transfer, corner: str, vdd: float, header: Path, netlist: Path) -> str:
    """The ngspice deck of the latch inputs' capacitance, one multiplexer and latch for each pair."""
    mux, ports = multiplexer(kit_name, kind), latch_ports(kit_name, kind)
    latch = kind.latch
    levels = complete_levels()
    lines = [f"Input capacitance of {latch.cell} behind {kind.cell} on {kit_name} at {corner}",
             f".include {header}", f".include {netlist}", "",
             f"vdd vdd 0 {vdd:.6g}", "",
             "* Hold the shorts open, the latches off and every select off",
             f"v{latch.short} {latch.short} 0 {vdd * latch.short_open:.6g}",
             f"v{latch.enable} {latch.enable} 0 {vdd * latch.enable_rest:.6g}",
             "vselect_off select_off 0 0",
             f"vselect_off_b select_off_b 0 {vdd:.6g}", ""]

    # Drive the inputs apart at each pair's level, with the lines held at theirs
    for pair in mux.pairs:
        prefix = f"pair{pair}"
        middle = levels[pair - 1] * vdd
        lines += [f"* Inputs at pair {pair}'s level of {middle:.4f} V",
                  f"vinp_{prefix} {prefix}_inp 0 dc {middle:.6f} ac {AC_VOLTS:g}",
                  f"vinn_{prefix} {prefix}_inn 0 dc {middle:.6f} ac {-AC_VOLTS:g}",
                  *(f"v{prefix}_{side}{line} {prefix}_{side}{line} 0 {levels[line - 1] * vdd:.6f}"
                    for line in mux.pairs for side in ("bl", "blb")),
                  multiplexer_line(mux, kind.cell, prefix, None),
                  latch_line(ports, latch, prefix), ""]
    saved = " ".join(input_vectors(mux))
    lines += [f".ac lin 1 {AC_HERTZ:g} {AC_HERTZ:g}", "",
              ".control", f"save {saved}", "run", "set filetype=ascii", f"write {INPUT_RAW_NAME} {saved}",
              ".endc", "", ".end", ""]
    return "\n".join(lines)


def read_waves(path: Path, mux: Multiplexer) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Time in ns and every saved vector in volts."""
    return read_run(path, vectors(mux), STOP_NS, "the run")


def window(time: np.ndarray, select: np.ndarray, vdd: float) -> tuple[float, float]:
    """Times in ns at which the select passes VDD/2 on and off."""
    on = crossing(time, select, vdd / 2, True)
    off = None if on is None else crossing(time, select, vdd / 2, False, on)
    if on is None or off is None:
        raise MeasureError("the select never passes VDD/2 both ways, so the run has no window")
    return on, off


def at(time: np.ndarray, wave: np.ndarray, moment: float) -> float:
    return float(np.interp(moment, time, wave))


def departure(time: np.ndarray, wave: np.ndarray, start: float, end: float) -> float:
    """Largest distance in V of a wave from its value at the end of an interval, over that interval."""
    inside = (time > start) & (time < end)
    values = np.concatenate(([at(time, wave, start), at(time, wave, end)], wave[inside]))
    return float(np.max(np.abs(values - at(time, wave, end))))


def larger(first: float, second: float) -> float:
    """The value of larger magnitude with its sign, the first of equal ones."""
    return second if abs(second) > abs(first) else first


def measure(path: Path, mux: Multiplexer, vdd: float) -> tuple[list[tuple[str, str]], list[str]]:
    """Figures in the order printed, as name and text, and a line for each failure."""
    time, waves = read_waves(path, mux)
    on, off = window(time, waves["v(select_on)"], vdd)

    # Take the edges' ends from their middles
    on_start, off_start, off_end = on - EDGE_NS / 2, off - EDGE_NS / 2, off + EDGE_NS / 2

    # Measure every case from its line split as the select starts to turn on
    # The split change and the differential injection are signed by the
    # split, so that a loss of the case's own differential is negative.
    found, failures = {}, []
    for case in cases(mux):
        inp, inn = waves[f"v({case.name}_inp)"], waves[f"v({case.name}_inn)"]
        split = waves[f"v({case.name}_bl{case.pair})"] - waves[f"v({case.name}_blb{case.pair})"]
        difference, common = inp - inn, (inp + inn) / 2
        initial, end = at(time, split, on_start), at(time, difference, off_start)
        if initial * case.sign <= 0:
            raise MeasureError(f"{case.name} starts with BL - BLB of {initial * 1e3:+.1f} mV, the other sign "
                               f"from its name, so the run is not the bench's")
        figures = {"share": end / initial,
                   "split_change_mv": case.sign * (at(time, split, off_start) - initial) * 1e3,
                   "injection_mv": (at(time, common, off_end + INJECTION_NS) - at(time, common, off_start)) * 1e3,
                   "injection_differential_mv":
                       case.sign * (at(time, difference, off_end + INJECTION_NS) - end) * 1e3}
        found[case] = figures
        if end * case.sign <= 0:
            failures.append(f"{case.name} ends its window with INP - INN of {end * 1e3:+.1f} mV from a line split "
                            f"of {initial * 1e3:+.1f} mV, the other sign")
            continue

        # Time the settling unless the end of the window still moves
        moved = departure(time, difference, off_start - QUIET_NS, off_start)
        if moved > QUIET_SHARE * abs(end):
            failures.append(f"{case.name} has not settled by the end of the {WINDOW_NS:g} ns window: INP - INN "
                            f"moves {moved * 1e3:.2f} mV over its last {QUIET_NS:g} ns, {moved / abs(end):.1%} "
                            f"of its end value of {end * 1e3:+.1f} mV, past {QUIET_SHARE:.0%}")
            continue
        reached = crossing(time, case.sign * difference, SETTLED_SHARE * abs(end), True, on)
        if reached is None:
            failures.append(f"{case.name} has INP - INN past {SETTLED_SHARE:.0%} of its end value already as "
                            f"the select turns on")
            continue
        figures["settle_ns"] = reached - on

    # List each case, then its pair's worst
    printed = []
    for case in cases(mux):
        figures = found[case]
        printed.append((f"{case.name}_share", f"{figures['share']:.4f}"))
        if "settle_ns" in figures:
            printed.append((f"{case.name}_settle_ns", f"{figures['settle_ns']:.4f}"))
        for name in ("split_change_mv", "injection_mv", "injection_differential_mv"):
            printed.append((f"{case.name}_{name}", f"{figures[name]:.3f}"))
        if case.sign > 0:
            continue
        pair = f"{case.levels}_pair{case.pair}"
        plus = found[Case(case.levels, case.pair, 1)]
        printed.append((f"{pair}_share", f"{min(plus['share'], figures['share']):.4f}"))
        if "settle_ns" in plus and "settle_ns" in figures:
            printed.append((f"{pair}_settle_ns", f"{max(plus['settle_ns'], figures['settle_ns']):.4f}"))
        printed.append((f"{pair}_split_change_mv",
                        f"{min(plus['split_change_mv'], figures['split_change_mv']):.3f}"))
        printed.append((f"{pair}_injection_mv", f"{larger(plus['injection_mv'], figures['injection_mv']):.3f}"))
        printed.append((f"{pair}_injection_differential_mv",
                        f"{min(plus['injection_differential_mv'], figures['injection_differential_mv']):.3f}"))
    return printed, failures


def read_input(path: Path, mux: Multiplexer) -> dict[str, complex]:
    """Each input source's current at the one frequency of a whole, well-formed AC run."""
    wanted = input_vectors(mux)
    raw = open_raw(path, wanted, "frequency", "AC run")
    try:
        frequency = np.asarray(raw.get_wave("frequency"))
        currents = {name: np.asarray(raw.get_wave(name)) for name in wanted}
        points = int(raw.nPoints)
    except Exception as error:
        raise MeasureError(f"cannot read {path}: {type(error).__name__}: {error}") from None

    # Require the one point of the run
    if points != 1 or any(len(values) != 1 for values in (frequency, *currents.values())):
        raise MeasureError(f"{path} holds {points} points, not the one of the run at {AC_HERTZ:g} Hz")
    if not all(np.all(np.isfinite(values)) for values in (frequency, *currents.values())):
        raise MeasureError(f"{path} holds a value that is not a finite number")
    if not math.isclose(float(np.real(frequency[0])), AC_HERTZ, rel_tol=1e-9):
        raise MeasureError(f"{path} is at {np.real(frequency[0]):g} Hz, not at {AC_HERTZ:g} Hz")
    return {name: complex(values[0]) for name, values in currents.items()}


def input_figures(path: Path, mux: Multiplexer) -> tuple[list[tuple[str, str]], list[str]]:
    """Each pair's input capacitance in fF, and a line for each that is not positive."""
    currents = read_input(path, mux)
    printed, failures = [], []
    for pair in mux.pairs:
        # Turn ngspice's sign round, since a source carries a negative current as it drives its node
        current = -currents[f"i(vinp_pair{pair})"]
        farads = current.imag / (2 * math.pi * AC_HERTZ * AC_VOLTS)
        printed.append((f"pair{pair}_input_ff", f"{farads * 1e15:.3f}"))
        if farads <= 0:
            failures.append(f"pair {pair} input capacitance is {farads * 1e15:.3f} fF, not positive")
    return printed, failures


def run(kit_name: str, kind: Transfer, raw: Path | None,
        input_raw: Path | None) -> tuple[list[tuple[str, str]], list[str]]:
    """Figures of one corner and a line for each failure, from runs of the decks or from raw files given."""
    corner, vdd = corner_and_supply()

    # Refuse a corner that the ladder model lacks
    pair_levels(kit_name, corner)
    mux = multiplexer(kit_name, kind)
    if raw is not None:
        figures, failures = measure(raw, mux, vdd)
        if input_raw is not None:
            more, missed = input_figures(input_raw, mux)
            figures, failures = figures + more, failures + missed
        return figures, failures

    # Write both decks and run them one after the other
    files = run_files()
    (files.folder / DECK_NAME).write_text(deck(kit_name, kind, corner, vdd, files.header, files.netlist))
    (files.folder / INPUT_DECK_NAME).write_text(input_deck(kit_name, kind, corner, vdd, files.header,
                                                           files.netlist))
    figures, failures = measure(simulate(files.folder, DECK_NAME, RAW_NAME, LOG_NAME), mux, vdd)
    more, missed = input_figures(simulate(files.folder, INPUT_DECK_NAME, INPUT_RAW_NAME, INPUT_LOG_NAME), mux)
    return figures + more, failures + missed


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m birail.measure.transfer",
                                     description="Run the transfer bench of one multiplexer type at signoff's corner.")
    parser.add_argument("--kit", required=True, choices=known_kits())
    parser.add_argument("--type", required=True, choices=sorted(TYPES))
    parser.add_argument("--raw", type=Path, help="measure this transient raw file instead of running the decks")
    parser.add_argument("--input-raw", type=Path,
                        help="with --raw, measure the input capacitance from this AC raw file")
    options = parser.parse_args(arguments)
    if options.input_raw is not None and options.raw is None:
        parser.error("--input-raw goes with --raw")

    # Print the figures that a failing case still gives, then its failure
    failures: list[str] = []

    def work() -> list[tuple[str, str]]:
        figures, found = run(options.kit, TYPES[options.type], options.raw, options.input_raw)
        failures.extend(found)
        return figures

    code = report("transfer", work)
    for line in failures:
        print(f"transfer: {line}")
    return 1 if failures else code


if __name__ == "__main__":
    sys.exit(main())

"""Equalize bench figures."""
from __future__ import annotations

import math
import os
import sys
from pathlib import Path

import numpy as np

from .raw import MeasureError, read_transient

RESIDUE_LIMIT_MV = 5.0
EQUALIZE_NS = 10.0

# Take the time constant between 10 mV and 2.5 mV of split
# There the switch works far below its saturation voltage, so its current
# is close to proportional to the voltage across it.
UPPER_LEVEL_MV = 10.0
LOWER_LEVEL_MV = 2.5

RAW_NAME = "equalize.raw"
PAIRS = (2, 3)
CASES = tuple(f"pair{pair}_{start}" for pair in PAIRS for start in ("high", "low"))


def vectors() -> list[str]:
    return [f"v({case}_{line})" for case in CASES for line in ("bl", "blb")]


def read_lines(path: Path) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Time in ns and the differential V(BL) - V(BLB) of every case in mV."""
    time, waves = read_transient(path, vectors())
    if time[-1] < EQUALIZE_NS * 1e-9:
        raise MeasureError(f"{path} ends at {time[-1] * 1e9:.3f} ns, before the {EQUALIZE_NS:g} ns of equalize")

    differential = {case: (waves[f"v({case}_bl)"] - waves[f"v({case}_blb)"]) * 1e3 for case in CASES}
    return time * 1e9, differential


def residue(time: np.ndarray, differential: np.ndarray) -> float:
    """|V(BL) - V(BLB)| in mV after the equalize time."""
    return float(abs(np.interp(EQUALIZE_NS, time, differential)))


def falls_through(time: np.ndarray, size: np.ndarray, level: float) -> float:
    """Time at which |V(BL) - V(BLB)| last falls through a level."""
    above = np.flatnonzero(size >= level)
    if above.size == 0:
        raise MeasureError(f"starts below {level:g} mV")
    last = above[-1]
    if last == size.size - 1:
        raise MeasureError(f"is still {size[-1]:.3f} mV at the end of the run at {time[-1]:.3f} ns, "
                           f"above {level:g} mV")

    # Interpolate in log scale between the two points
    # An exponential is a straight line there, so the crossing is exact for it.
    start, end = size[last], size[last + 1]
    if end <= 0:
        share = (start - level) / (start - end)
    else:
        share = math.log(start / level) / math.log(start / end)
    return float(time[last] + share * (time[last + 1] - time[last]))


def time_constant(time: np.ndarray, differential: np.ndarray) -> float:
    """Time constant in ns of the tail, from where it falls through the two levels."""
    size = np.abs(differential)
    upper = falls_through(time, size, UPPER_LEVEL_MV)
    lower = falls_through(time, size, LOWER_LEVEL_MV)
    return (lower - upper) / math.log(UPPER_LEVEL_MV / LOWER_LEVEL_MV)


def measure(path: Path) -> tuple[list[tuple[str, float]], list[str]]:
    """Figures in the order printed, and the reasons for failing."""
    time, differential = read_lines(path)

    # Take each case's residue
    residues = {case: residue(time, differential[case]) for case in CASES}
    figures = [(f"{case}_residue_mv", value) for case, value in residues.items()]
    figures.append(("largest_residue_mv", max(residues.values())))
    failures = [f"{case} leaves {value:.4f} mV across its pair after {EQUALIZE_NS:g} ns, at or over the limit of "
                f"{RESIDUE_LIMIT_MV:g} mV" for case, value in residues.items() if value >= RESIDUE_LIMIT_MV]

    # Take the slower case of each pair
    for pair in PAIRS:
        constants = []
        for case in (case for case in CASES if case.startswith(f"pair{pair}_")):
            try:
                constants.append(time_constant(time, differential[case]))
            except MeasureError as error:
                failures.append(f"{case} gives no time constant: its differential {error}")
        if len(constants) == 2:
            figures.append((f"pair{pair}_time_constant_ns", max(constants)))
    return figures, failures


def raw_path(arguments: list[str]) -> Path:
    if len(arguments) > 1:
        raise MeasureError("takes at most one argument, the raw file")
    if arguments:
        return Path(arguments[0])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("give the raw file, or run under signoff, which sets SIGNOFF_DIR")
    return Path(folder) / RAW_NAME


def main(arguments: list[str] | None = None) -> int:
    try:
        figures, failures = measure(raw_path(sys.argv[1:] if arguments is None else arguments))
    except MeasureError as error:
        print("equalize: " + " ".join(str(error).split()))
        return 1

    # Print figures, then any failure
    # Print in fixed point, since a residue of a few nV would otherwise print
    # as a number that looks like it lacks its unit's prefix.
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    for failure in failures:
        print(f"equalize: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

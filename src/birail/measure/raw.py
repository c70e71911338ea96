"""Transient raw files."""
from __future__ import annotations

from pathlib import Path

import numpy as np
from spicelib import RawRead


class MeasureError(ValueError):
    """A raw file or a run that gives no figure."""


def open_raw(path: Path, wanted: list[str], axis: str, analysis: str) -> RawRead:
    """A raw file of one analysis, whose first vector is axis, holding every wanted vector."""
    if not path.is_file():
        raise MeasureError(f"no raw file at {path}")

    # Read the header and the wanted vectors
    # Catch every failure of the reader, since spicelib meets a damaged file
    # with assertions, index and key errors as well as its own exception.
    try:
        raw = RawRead(path, traces_to_read=wanted, dialect="ngspice", verbose=False)
        names = [name.lower() for name in raw.get_trace_names()]
    except Exception as error:
        raise MeasureError(f"cannot read {path}: {type(error).__name__}: {error}") from None
    if not names or names[0] != axis:
        raise MeasureError(f"{path} holds no {analysis}, its first vector is {names[:1]}")
    missing = [name for name in wanted if name not in names]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return raw


def read_transient(path: Path, wanted: list[str]) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Time in seconds and the wanted vectors of a whole, well-formed transient."""
    raw = open_raw(path, wanted, "time", "transient")

    # Check the points against the header
    try:
        time = np.asarray(raw.get_axis(), dtype=float)
        waves = {name: np.asarray(raw.get_wave(name), dtype=float) for name in wanted}
        points = int(raw.nPoints)
    except Exception as error:
        raise MeasureError(f"cannot read {path}: {type(error).__name__}: {error}") from None
    if points < 2:
        raise MeasureError(f"{path} holds {points} points, too few for a transient")
    if any(len(values) != points for values in (time, *waves.values())):
        raise MeasureError(f"{path} holds fewer points than its header gives ({points})")
    if not all(np.all(np.isfinite(values)) for values in (time, *waves.values())):
        raise MeasureError(f"{path} holds a value that is not a finite number")
    if time[0] != 0 or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path} has a time axis that does not run upward from 0")
    return time, waves


def read_run(path: Path, wanted: list[str], stop_ns: float, end: str) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """Time in ns and the wanted vectors of a transient that runs to stop_ns, the end of what it names."""
    time, waves = read_transient(path, wanted)

    # Allow for the rounding of the last step
    if time[-1] < stop_ns * 1e-9 * (1 - 1e-6):
        raise MeasureError(f"{path} ends at {time[-1] * 1e9:.3f} ns, before the end of {end} at {stop_ns:g} ns")
    return time * 1e9, waves

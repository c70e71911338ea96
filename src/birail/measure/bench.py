"""Command benches under signoff."""
from __future__ import annotations

import os
import re
import subprocess
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

from .raw import MeasureError


@dataclass(frozen=True)
class RunFiles:
    """The run folder and the header and cells files that signoff writes for one run."""

    folder: Path
    header: Path
    netlist: Path


def setting(name: str) -> str:
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise MeasureError(f"SIGNOFF_{name} is not set; run under signoff, which sets it")
    return value


def corner_and_supply() -> tuple[str, float]:
    """signoff's corner name and its supply in V."""
    corner = setting("CORNER")
    try:
        return corner, float(setting("VDD"))
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a number of volts") from None


def run_files() -> RunFiles:
    """The files of this run, by their whole paths.

    ngspice runs in the run folder, so a deck names every file by its whole
    path. signoff points SPICE_USERINIT_DIR at the start-up file that holds
    ngspice to one thread and loads the kit's compiled models.
    """
    files = RunFiles(Path(setting("DIR")).resolve(), Path(setting("HEADER")).resolve(),
                     Path(setting("NETLIST")).resolve())
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise MeasureError("SPICE_USERINIT_DIR is not set, so ngspice would start without its one-thread "
                           "start-up file; run under signoff, which sets it")
    return files


def simulate(folder: Path, deck_name: str, raw_name: str, log_name: str) -> Path:
    """Run a deck in its folder and return the raw file that it writes."""
    raw = folder / raw_name
    raw.unlink(missing_ok=True)
    log = folder / log_name

    # Keep ngspice's printout out of the command's own output
    # signoff reads every line of that output for figures and errors.
    try:
        done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"OMP_NUM_THREADS": "1"})
    except OSError as error:
        raise MeasureError(f"ngspice did not start: {error}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exited with {done.returncode}; see {log}")
    errors = re.findall(r"(?mi)^\s*((?:error|fatal)\b.*)$", text)
    if errors:
        raise MeasureError(f"ngspice reported '{errors[0].strip()}'; see {log}")
    return raw


def report(bench: str, work: Callable[[], list[tuple[str, str]]]) -> int:
    """Print a bench's figures as name = value, or each of its failures under its name, and return the exit code."""
    try:
        figures = work()
    except MeasureError as error:
        for line in str(error).split("\n"):
            print(f"{bench}: " + " ".join(line.split()))
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0

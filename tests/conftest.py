"""Cells built once for the test session."""
from __future__ import annotations

import contextlib
import io
import os
import re
import shutil
import subprocess
import sys
from collections.abc import Callable
from pathlib import Path

import pytest

from birail import build
from birail.kits import get_kit
from birail.kits.base import ONE_THREAD
from birail.primitives import cells

KITS = ["sky130", "sg13g2"]
ROOT = Path(__file__).resolve().parents[1]
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class BuiltViews:
    """GDS and SPICE views of every cell, built on first use with the build module.

    Each cell is built alone. When the build stops at the layout, the
    schematic is written by itself, so that a kit whose drawing is missing
    still shows its netlists. A failure is kept and raised again in every
    test that needs the missing view.
    """

    def __init__(self, root: Path):
        self.root = root
        self.outcomes: dict[tuple[str, str, str], Path | Exception] = {}

    def gds(self, kit_name: str, cell_name: str) -> Path:
        return self.view("gds", kit_name, cell_name)

    def spice(self, kit_name: str, cell_name: str) -> Path:
        return self.view("spice", kit_name, cell_name)

    def view(self, view: str, kit_name: str, cell_name: str) -> Path:
        if (view, kit_name, cell_name) not in self.outcomes:
            self.make(kit_name, cell_name)
        outcome = self.outcomes[(view, kit_name, cell_name)]
        if isinstance(outcome, Exception):
            raise RuntimeError(f"the {view} view of {kit_name} {cell_name} was not built: "
                               f"{type(outcome).__name__}: {outcome}") from outcome
        return outcome

    def make(self, kit_name: str, cell_name: str) -> None:
        out = self.root / kit_name
        gds = out / "gds" / f"{cell_name}.gds"
        spice = out / "spice" / f"{cell_name}.spice"

        # Build both views as the build command does
        layout_failure = schematic_failure = None
        try:
            build.build(kit_name, out, [cell_name])
        except Exception as error:
            print(f"build of {kit_name} {cell_name} failed: {type(error).__name__}: {error}")
            layout_failure = schematic_failure = error

        # Write the schematic alone after a failed layout
        if layout_failure is not None and not spice.exists():
            try:
                kit = get_kit(kit_name)
                spice.parent.mkdir(parents=True, exist_ok=True)
                build.write_schematic(cells(kit)[cell_name].schematic(kit, cell_name), spice)
            except Exception as error:
                print(f"schematic of {kit_name} {cell_name} failed: {type(error).__name__}: {error}")
                schematic_failure = error

        self.outcomes[("gds", kit_name, cell_name)] = gds if gds.exists() else layout_failure
        self.outcomes[("spice", kit_name, cell_name)] = spice if spice.exists() else schematic_failure


@pytest.fixture(scope="session")
def built(tmp_path_factory) -> BuiltViews:
    return BuiltViews(tmp_path_factory.mktemp("build"))


def kit_cells(*kinds: str) -> list[tuple[str, str]]:
    """Every (kit, cell) pair, or those whose cell name starts with one of kinds."""
    return [(kit_name, cell_name) for kit_name in KITS for cell_name in cells(get_kit(kit_name))
            if not kinds or cell_name.startswith(kinds)]


def bench_command(module: str, arguments: list[str], settings: dict[str, str]) -> tuple[int, dict[str, float], list[str]]:
    """Exit code, figures and other lines of a command bench, run as signoff runs it."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    done = subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | settings | {"PYTHONPATH": str(ROOT / "src"), "OMP_NUM_THREADS": "1"})
    return bench_output(done.returncode, done.stdout + done.stderr)


def bench_output(code: int, text: str) -> tuple[int, dict[str, float], list[str]]:
    """Exit code, the figures printed as name = number, and every other line."""
    figures, others = {}, []
    for line in text.splitlines():
        found = re.fullmatch(rf"(\w+) = ({NUMBER})", line)
        if found:
            figures[found[1]] = float(found[2])
        else:
            others.append(line)
    print(f"  exit {code}, {len(figures)} figures")
    for line in others:
        print(f"  said: {line}")
    return code, figures, others


def bench_in_process(main: Callable[[list[str]], int], arguments: list[str],
                     settings: dict[str, str]) -> tuple[int, dict[str, float], list[str]]:
    """Exit code, figures and other lines of a command bench's main, run in this process.

    The settings stand in the environment only for the call. This saves
    the start of a Python process and its imports, some seconds a call,
    for tests that measure written raw files.
    """
    saved = {name: os.environ.get(name) for name in settings}
    output = io.StringIO()
    os.environ.update(settings)
    try:
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
            try:
                code = main(arguments)
            except SystemExit as stop:
                code = stop.code if isinstance(stop.code, int) else 1
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value
    return bench_output(code, output.getvalue())


def signoff_settings(folder: Path, netlist: str, kit_name: str, volts: float, models: bool,
                     corner: str = "tt") -> dict[str, str]:
    """Header, cells and start-up file as signoff writes them, and the variables it sets."""
    folder.mkdir(parents=True, exist_ok=True)
    kit = get_kit(kit_name)
    models_lines = kit.model_lines({"tt": "tt", "ss_cold": "ss", "ff_hot": "ff"}[corner]) if models else []
    header = [*models_lines, ".option seed=1", ".temp 27", f".param vdd={volts}"]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    (folder / "cells.spice").write_text(netlist)
    start = folder / "start"
    start.mkdir(exist_ok=True)
    (start / ".spiceinit").write_text("\n".join(kit.spice_init() if models else [ONE_THREAD]) + "\n")
    return {"SIGNOFF_CORNER": corner, "SIGNOFF_VDD": f"{volts:g}", "SIGNOFF_DIR": str(folder),
            "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
            "SPICE_USERINIT_DIR": str(start)}

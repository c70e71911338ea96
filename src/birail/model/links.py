"""Link completeness from the kit's models."""
from __future__ import annotations

import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..kits import KitError, get_kit
from .ladder import LEAST_COMPLETENESS, Group, ModelError, check_pairs, complete

ROOT = Path(__file__).resolve().parents[3]
ROWS = 16
ITERATION_LIMIT = 30
MIXING_DEPTH = 3
SMALLEST_DIFFERENCE = 1e-3
LEVEL_TOLERANCE = 1e-4
AC_HERTZ = 1e6
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class LinkRun:
    """What one ngspice run gave at one set of levels."""

    levels: tuple[float, ...]
    ends: tuple[tuple[float, float], ...]
    conductance: tuple[float, ...]
    lines: tuple[float, ...]


@dataclass(frozen=True)
class KitLadder:
    corner: Corner
    word_line: float
    group: Group
    conductance: tuple[float, ...]
    runs: int


def read_corner(kit_name: str, name: str, root: Path = ROOT) -> Corner:
    """A corner of the specification's limits file for this kit."""
    get_kit(kit_name)
    path = root / "signoff" / f"crrom_{kit_name}.limits.toml"
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"cannot read the corners of {path}: {error}") from None
    corners = table.get("corner", [])
    for corner in corners:
        if corner.get("name") == name:
            try:
                return Corner(name, str(corner["process"]), float(corner["vdd"]), float(corner["temp"]))
            except (KeyError, TypeError, ValueError) as error:
                raise ModelError(f"corner {name} of {path} lacks process, vdd or temp: {error}") from None
    known = ", ".join(str(corner.get("name")) for corner in corners)
    raise ModelError(f"{path} has no corner '{name}'; its corners are {known}")


def pair_kinds(pairs: int) -> list[str]:
    """Cell type of each pair: PMOS above the middle, NMOS below, link cells beside the middle link."""
    check_pairs(pairs)
    if pairs % 2:
        raise ModelError(f"a group drawn on a kit has an even pair count, so that a link sits at VCC/2, "
                         f"got {pairs}")
    half = pairs // 2
    return ["link" if pair in (half, half + 1) else "pmos" if pair < half else "nmos"
            for pair in range(1, pairs + 1)]


def netlist_files(kit_name: str, pairs: int, view: str, root: Path = ROOT) -> list[Path]:
    folder = {"extracted": "extracted", "schematic": "spice"}.get(view)
    if folder is None:
        raise ModelError(f"view '{view}' is neither extracted nor schematic")
    names = sorted({f"cell_pair_{kind}_data1" for kind in pair_kinds(pairs)}
                   | {equalizer(pair, pairs) for pair in range(1, pairs + 1)})
    files = [root / "build" / kit_name / folder / f"{name}.spice" for name in names]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise ModelError(f"no {view} netlist at {', '.join(missing)}; run make extracted")
    return files


def equalizer(pair: int, pairs: int) -> str:
    """The equalizer cell of a pair; the two pairs beside the middle link have their own."""
    half = pairs // 2
    if pair == half:
        return "equalizer_pair2"
    if pair == half + 1:
        return "equalizer_pair3"
    return "equalizer_pmos" if pair < half else "equalizer_nmos"


def deck(kit_name: str, corner: Corner, levels, ends, view: str, root: Path = ROOT, rows: int = ROWS,
         equalizers: bool = True) -> str:
    """One ngspice deck with every link between its end levels and every line of 16 rows."""
    kit = get_kit(kit_name)
    pairs = len(levels)
    kinds = pair_kinds(pairs)
    vcc = corner.vdd
    rails = [vcc, *levels, 0.0]
    cards = [f"Links and lines of {pairs} pairs at {corner.name}", *kit.model_lines(corner.process)]
    cards += [f".include {path}" for path in netlist_files(kit_name, pairs, view, root)]
    cards += [f".temp {corner.temp:g}",
              f"vvdd vdd 0 {vcc:.6g}", f"vwl wl 0 {vcc:.6g}", "vwlb wlb 0 0",
              "vwloff wloff 0 0", f"vwlboff wlboff 0 {vcc:.6g}", "veqoff eqoff 0 0", f"veqboff eqboff 0 {vcc:.6g}"]

    # Join each link's two devices between its end levels
    # Each cell's other device sees no voltage, so only the link's devices carry current.
    for link in range(pairs + 1):
        upper, lower = ends[link]
        cards += [f"vtop{link} top{link} 0 {upper:.9g}", f"vend{link} end{link} 0 {lower:.9g}"]
        if link == 0:
            cards.append(f"xrail{link} end{link} end{link} top{link} end{link} wl wlb 0 vdd "
                         f"cell_pair_{kinds[0]}_data1")
        elif link == pairs:
            cards.append(f"xrail{link} top{link} top{link} top{link} end{link} wl wlb 0 vdd "
                         f"cell_pair_{kinds[-1]}_data1")
        else:
            cards.append(f"xabove{link} top{link} top{link} top{link} node{link} wl wlb 0 vdd "
                         f"cell_pair_{kinds[link - 1]}_data1")
            cards.append(f"xbelow{link} end{link} end{link} node{link} end{link} wl wlb 0 vdd "
                         f"cell_pair_{kinds[link]}_data1")

    # Build each pair's lines from 16 rows and its equalizer, driven apart
    for pair in range(1, pairs + 1):
        level = levels[pair - 1]
        cards += [f"vline{pair} line{pair} 0 dc {level:.9g} ac 1",
                  f"vpartner{pair} partner{pair} 0 dc {level:.9g} ac 1 180",
                  f"vup{pair} up{pair} 0 {(rails[pair - 1] + level) / 2:.9g}",
                  f"vdown{pair} down{pair} 0 {(level + rails[pair + 1]) / 2:.9g}"]
        for row in range(rows):
            cards.append(f"xrow{pair}_{row} line{pair} partner{pair} up{pair} down{pair} wloff wlboff 0 vdd "
                         f"cell_pair_{kinds[pair - 1]}_data1")
        if equalizers:
            cards.append(f"xequalize{pair} line{pair} partner{pair} eqoff eqboff 0 vdd {equalizer(pair, pairs)}")

    # Print link currents and line capacitances
    cards += [".control", "op"]
    cards += [f"let link{link} = -i(vtop{link})" for link in range(pairs + 1)]
    cards.append("print " + " ".join(f"link{link}" for link in range(pairs + 1)))
    cards.append(f"ac lin 1 {AC_HERTZ:g} {AC_HERTZ:g}")
    for pair in range(1, pairs + 1):
        cards += [f"let line{pair} = -imag(i(vline{pair}))/(2*pi*{AC_HERTZ:g})",
                  f"let partner{pair} = imag(i(vpartner{pair}))/(2*pi*{AC_HERTZ:g})"]
    cards.append("print " + " ".join(f"line{pair} partner{pair}" for pair in range(1, pairs + 1)))
    cards += [".endc", ".end", ""]
    return "\n".join(cards)


def read_run(log: str, levels, ends) -> LinkRun:
    """Conductance of every link and capacitance of every pair's lines, from the run's printout."""
    pairs = len(levels)
    if len(ends) != pairs + 1:
        raise ModelError(f"{pairs} pairs have {pairs + 1} links, got end levels for {len(ends)}")
    figures: dict[str, float] = {}
    for name, value in re.findall(rf"(?m)^\s*((?:link|line|partner)\d+)\s*=\s*({NUMBER})\s*$", log):
        if name in figures:
            raise ModelError(f"the run printed {name} twice")
        figures[name] = float(value)
    expected = [f"link{link}" for link in range(pairs + 1)]
    expected += [f"{side}{pair}" for pair in range(1, pairs + 1) for side in ("line", "partner")]
    missing = [name for name in expected if name not in figures]
    if missing:
        raise ModelError(f"the run printed no {', '.join(missing)}")

    # Divide each link current by the voltage across it
    conductance = []
    for link in range(pairs + 1):
        across = ends[link][0] - ends[link][1]
        current = figures[f"link{link}"]
        if across <= 0 or not math.isfinite(current) or current <= 0:
            raise ModelError(f"link {link} passes {current:g} A downward across {across:g} V, so it has no "
                             f"conductance")
        conductance.append(current / across)

    # Average the two lines of each pair
    lines = []
    for pair in range(1, pairs + 1):
        values = (figures[f"line{pair}"], figures[f"partner{pair}"])
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise ModelError(f"pair {pair} has a line capacitance that is not positive: {values}")
        lines.append(sum(values) / 2)
    return LinkRun(tuple(levels), tuple(ends), tuple(conductance), tuple(lines))


def run_links(kit_name: str, corner: Corner, levels, ends, folder: Path, view: str = "extracted",
              root: Path = ROOT, rows: int = ROWS, equalizers: bool = True) -> LinkRun:
    """Run one deck in its own folder on one thread."""
    try:
        start = get_kit(kit_name).spice_init()
        text = deck(kit_name, corner, levels, ends, view, root, rows, equalizers)
    except KitError as error:
        raise ModelError(str(error)) from None
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("\n".join(start) + "\n")
        (folder / "links.sp").write_text(text)
    except OSError as error:
        raise ModelError(f"cannot write the run folder {folder}: {error}") from None

    # Run on one thread
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "links.sp"], cwd=folder, capture_output=True, text=True,
                              env=environment)
    except FileNotFoundError:
        raise ModelError("ngspice is not on the path") from None
    log = done.stdout + done.stderr
    (folder / "links.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*(error|fatal)\b", log):
        raise ModelError(f"ngspice failed on {folder / 'links.sp'}; see {folder / 'links.log'}")
    return read_run(log, levels, ends)


def mix(inputs: list[np.ndarray], outputs: list[np.ndarray]) -> np.ndarray:
    """Anderson mixing: the output combination whose residual is least."""
    residuals = [output - given for given, output in zip(inputs, outputs)]
    if len(residuals) == 1:
        return outputs[-1].copy()
    differences = np.array([residuals[-1] - residual for residual in residuals[:-1]]).T
    output_differences = np.array([outputs[-1] - output for output in outputs[:-1]]).T
    weights, *_ = np.linalg.lstsq(differences, residuals[-1], rcond=None)
    return outputs[-1] - output_differences @ weights


def halfway(group: Group) -> list[tuple[float, float]]:
    """Levels at the two ends of every link halfway through its transfer, in time.

    A link passes its charge as an exponential in a linear model, so the
    difference across it halves in log scale halfway through the word line,
    at the geometric mean of its start and end. A link near VCC/2 conducts
    far better across its full start difference than where its lines meet,
    so the model takes its conductance there.
    """
    levels = group.levels()
    ends = []
    for link, value in enumerate(group.completeness):
        if link == 0:
            remaining = math.sqrt(max(1 - value / 2, 0.0))
            start = group.vcc - levels[0]
            ends.append((group.vcc, group.vcc - max(remaining * start, SMALLEST_DIFFERENCE)))
        elif link == group.pairs:
            remaining = math.sqrt(max(1 - value / 2, 0.0))
            ends.append((max(remaining * levels[-1], SMALLEST_DIFFERENCE), 0.0))
        else:
            above, below = group.lines[link - 1], group.lines[link]
            upper, lower = levels[link - 1], levels[link]
            meeting = (above * upper + below * lower) / (above + below)
            difference = max(math.sqrt(max(1 - value, 0.0)) * (upper - lower), SMALLEST_DIFFERENCE)
            ends.append((meeting + difference * below / (above + below),
                         meeting - difference * above / (above + below)))
    return [(float(upper), float(lower)) for upper, lower in ends]


def completeness(conductance, lines, word_line: float) -> list[float]:
    """f of every link after a word-line time T, from the exponential forms for a linear link.

    An inner link closes the gap between two lines with the time constant
    of their series capacitance, and a rail link charges one line alone.
    """
    pairs = len(lines)
    values = [2 * (1 - math.exp(-conductance[0] * word_line / lines[0]))]
    for link in range(1, pairs):
        series = lines[link - 1] * lines[link] / (lines[link - 1] + lines[link])
        values.append(1 - math.exp(-conductance[link] * word_line / series))
    values.append(2 * (1 - math.exp(-conductance[pairs] * word_line / lines[-1])))
    return values


def solve(kit_name: str, corner_name: str, pairs: int, word_line_ns: float, folder: Path,
          lines_ff=None, view: str = "extracted", root: Path = ROOT, limit: int = ITERATION_LIMIT,
          runner=run_links, wire_ff: float = 0.0) -> KitLadder:
    """Levels and f solved together by fixed-point iteration, one ngspice run a step."""
    try:
        get_kit(kit_name)
    except KitError as error:
        raise ModelError(str(error)) from None
    pair_kinds(pairs)
    if not (isinstance(word_line_ns, (int, float)) and math.isfinite(word_line_ns) and word_line_ns > 0):
        raise ModelError(f"the word-line time must be a positive number of ns, got {word_line_ns!r}")
    corner = read_corner(kit_name, corner_name, root)
    word_line = word_line_ns * 1e-9
    if not (isinstance(wire_ff, (int, float)) and math.isfinite(wire_ff) and wire_ff >= 0):
        raise ModelError(f"the wire of a line must be a number of fF, 0 or more, got {wire_ff!r}")
    given = None if lines_ff is None else [value * 1e-15 for value in lines_ff]
    group = Group.build(pairs, corner.vdd, complete(pairs), given)

    # Iterate until the levels and link ends that a run used come back
    # Anderson mixing of the last few steps speeds up the plain iteration,
    # which moves the levels by only 10 to 30% of their error a step near
    # VCC/2 at ss_cold.
    change = math.inf
    inputs: list[np.ndarray] = []
    outputs: list[np.ndarray] = []
    scale = None
    for step in range(1, limit + 1):
        levels, ends = group.levels(), halfway(group)
        run = runner(kit_name, corner, list(levels), ends, folder / f"step{step}", view, root)
        lines = given or [line + wire_ff * 1e-15 for line in run.lines]
        result = Group.build(pairs, corner.vdd, completeness(run.conductance, lines, word_line), lines)
        change = max(float(np.max(np.abs(result.levels() - levels))),
                     float(np.max(np.abs(np.array(halfway(result)) - np.array(ends)))))
        print(f"model: {kit_name} {corner_name} step {step}: levels moved {change * 1e3:.3f} mV")
        if change < LEVEL_TOLERANCE * corner.vdd:
            return KitLadder(corner, word_line, result, run.conductance, step)

        # Mix the next group from the last steps
        scale = scale or float(np.mean(lines))
        inputs.append(np.array([*group.completeness, *(np.array(group.lines) / scale)]))
        outputs.append(np.array([*result.completeness, *(np.array(result.lines) / scale)]))
        if step == 1:
            inputs[0][pairs + 1:] = outputs[0][pairs + 1:]
        state = mix(inputs[-MIXING_DEPTH:], outputs[-MIXING_DEPTH:])
        most = np.array(complete(pairs))
        state[:pairs + 1] = np.clip(state[:pairs + 1], LEAST_COMPLETENESS, most)
        group = Group.build(pairs, corner.vdd, list(state[:pairs + 1]),
                            given or list(np.maximum(state[pairs + 1:], 1e-6) * scale))
    raise ModelError(f"the levels and f of {kit_name} at {corner_name} did not converge in {limit} runs; "
                     f"the last run moved them by {change * 1e3:.3f} mV")

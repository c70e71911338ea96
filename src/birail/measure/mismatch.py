"""Input pair offset study."""
from __future__ import annotations

import argparse
import ast
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.stats import chi2

from ..kits import Kit, KitError, get_kit, known_kits
from ..model.ladder import ModelError
from ..model.links import Corner, read_corner
from ..primitives import SENSE_AMPS

ROOT = Path(__file__).resolve().parents[3]
OUT = ROOT / "build" / "mismatch"

AIM_3SIGMA = 25e-3
SEED = 20240
SAMPLES = 1000
JOBS = 4
CORNERS = ("tt", "ff_hot")
AC_HERTZ = 1e6
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Common modes of each latch type as fractions of VCC
# These are the nominal levels of pairs 1 and 2 and of pairs 3 and 4.
COMMON_MODES = {"nmos": (0.85, 0.60), "pmos": (0.40, 0.14)}

# Candidate finger sizes in um, and the largest W L of a device in um²
FINGER_WIDTHS = tuple(round(1.0 + 0.1 * step, 2) for step in range(31))
LENGTHS = tuple(round(0.30 + 0.05 * step, 2) for step in range(25))
LARGEST_AREA = 8.0

# Steps of the sensitivities, in the units of the instance parameter
GATE_STEP = 1e-3
STEPS = {"threshold": ("delvto", 1e-3), "factor": ("factuo", 1e-3), "width": ("w", 1e-9), "length": ("l", 1e-9)}

# Where each kit keeps its mismatch data, under PDK_ROOT
SOURCES = {
    "sky130": {"parameters": "sky130A/libs.tech/combined/continuous/models_global.spice",
               "subcircuits": "sky130A/libs.tech/combined/continuous/models_fet.spice",
               "library": "sky130A/libs.tech/combined/sky130.lib.spice",
               "section": "{process}_mm"},
    "sg13g2": {"parameters": "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib",
               "subcircuits": "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod_mismatch.lib",
               "library": "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
               "section": "mos_{process}_mismatch"},
}

# Instance names as ngspice probes them, and each kit's drain current
PROBES = {"sky130": "@m.x{name}.m{device}", "sg13g2": "@n.x{name}.n{device}"}
CURRENTS = {"sky130": "id", "sg13g2": "ids"}


class MismatchError(ValueError):
    """A model file or parameter that is missing, or a run that gives no figure."""


class RefusedInstance(Exception):
    """An instance whose model bin ngspice refuses, by its index."""

    def __init__(self, index: int):
        super().__init__(index)
        self.index = index


@dataclass(frozen=True)
class Spreads:
    """One instance's mismatch as the kit gives it, sizes in um."""

    device: str
    threshold: float
    factor: float = 0.0
    width: float = 0.0
    length: float = 0.0
    geometry: str = "1"
    parameters: tuple[tuple[str, float], ...] = ()


@dataclass(frozen=True)
class Sensitivity:
    """Offset of one finger per unit of each spread, in V, V per um or V per V."""

    threshold: float
    factor: float = 0.0
    width: float = 0.0
    length: float = 0.0


@dataclass(frozen=True)
class Estimate:
    threshold: float
    factor: float

    @property
    def sigma(self) -> float:
        return math.hypot(self.threshold, self.factor)


@dataclass(frozen=True)
class Pair:
    """An input pair of a latch type, with finger sizes in um."""

    kit: str
    kind: str
    device: str
    finger_width: float
    length: float
    fingers: int

    @property
    def name(self) -> str:
        return f"{self.kit}-{self.kind}"


# Read the kits' files

def read_text(path: Path) -> str:
    """A model file without its comment lines."""
    if not path.is_file():
        raise MismatchError(f"no model file at {path}")
    return "\n".join(line for line in path.read_text(errors="replace").splitlines()
                     if not line.lstrip().startswith("*"))


def read_parameter(path: Path, name: str) -> float:
    """The value of a .param of this exact name."""
    found = re.search(rf"(?<![\w.]){re.escape(name)}\s*=\s*({NUMBER})", read_text(path), re.IGNORECASE)
    if found is None:
        raise MismatchError(f"{path} has no parameter {name}")
    return float(found.group(1))


def read_subcircuit(path: Path, device: str) -> str:
    """The body of one .subckt with its continuation lines joined."""
    found = re.search(rf"^\.subckt\s+{re.escape(device)}\s.*?^\.ends", read_text(path),
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if found is None:
        raise MismatchError(f"{path} has no subcircuit {device}")
    return re.sub(r"\n\s*\+", " ", found.group(0))


def read_section(path: Path, section: str) -> str:
    found = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", read_text(path),
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if found is None:
        raise MismatchError(f"{path} has no section {section}")
    return found.group(1)


def top_level_terms(expression: str) -> list[str]:
    """Split a sum at the plus signs outside brackets."""
    terms, depth, start = [], 0, 0
    for index, letter in enumerate(expression):
        depth += {"(": 1, ")": -1}.get(letter, 0)
        if letter == "+" and depth == 0 and index > 0 and expression[index - 1] not in "eE":
            terms.append(expression[start:index].strip())
            start = index + 1
    terms.append(expression[start:].strip())
    return terms


def evaluate(expression: str, values: dict[str, float]) -> float:
    """Evaluate sums, products and quotients of numbers and the given names."""
    operations = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
                  ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b}

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in values:
            return values[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in operations:
            return operations[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        raise MismatchError(f"cannot evaluate '{expression}'")

    try:
        return walk(ast.parse(expression, mode="eval"))
    except SyntaxError:
        raise MismatchError(f"cannot evaluate '{expression}'") from None


def sky130_geometry(body: str, name: str, path: Path) -> str:
    """The factor in w and l by which the subcircuit scales its threshold mismatch term."""
    term = (rf"{re.escape(name)}\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)/sqrt\(l\*w\*mult\)")
    found = {}
    for key in ("delvto", "swx_vth"):
        match = re.search(rf"\b{key}\s*=\s*\{{([^}}]*)\}}", body)
        if match:
            found[key] = top_level_terms(match.group(1).replace(" ", ""))
    if "delvto" not in found:
        raise MismatchError(f"{path}: the subcircuit that uses {name} sets no delvto")

    # Take the term as it stands in delvto, or through swx_vth times a factor
    if any(re.fullmatch(term, part) for part in found["delvto"]):
        return "1"
    if any(re.fullmatch(term, part) for part in found.get("swx_vth", [])):
        scaled = [part for part in found["delvto"] if part.startswith("swx_vth*")]
        if len(scaled) == 1:
            return scaled[0].removeprefix("swx_vth*")
    raise MismatchError(f"{path} applies {name} in a form that this study does not read")


def read_sky130(parameters: Path, subcircuits: Path, library: Path, device: str, process: str = "tt") -> Spreads:
    """The threshold mismatch of a SKY130 device, from its parameter, its subcircuit and the mismatch section."""
    name = f"sw_mm_vth0_{device}"
    value = read_parameter(parameters, name)
    body = read_subcircuit(subcircuits, device)
    if name not in body:
        raise MismatchError(f"{subcircuits}: subcircuit {device} does not use {name}")
    geometry = sky130_geometry(body, name, subcircuits)

    # Scale by the section's switch and factor
    section = SOURCES["sky130"]["section"].format(process=process)
    text = read_section(library, section)
    settings = {}
    for key in ("MC_MM_SWITCH", "mismatch_factor"):
        match = re.search(rf"\.param\s+{key}\s*=\s*({NUMBER})", text, re.IGNORECASE)
        if match is None:
            raise MismatchError(f"{library} section {section} sets no {key}")
        settings[key] = float(match.group(1))
    if settings["MC_MM_SWITCH"] != 1:
        raise MismatchError(f"{library} section {section} sets MC_MM_SWITCH to {settings['MC_MM_SWITCH']:g}, "
                            f"so it draws no mismatch")
    return Spreads(device, value * settings["mismatch_factor"], geometry=geometry,
                   parameters=((name, value), ("mismatch_factor", settings["mismatch_factor"])))


def read_sg13g2(parameters: Path, subcircuits: Path, device: str) -> Spreads:
    """The four spreads of an SG13G2 device, by the names its subcircuit draws them with."""
    body = read_subcircuit(subcircuits, device)
    forms = {"threshold": r"delvto='agauss\(0,\s*(\w+)/sqrt\(m\*l\*w\*1e12\)",
             "factor": r"factuo='agauss\(1,\s*(\w+)/sqrt\(m\*l\*w\*1e12\)",
             "width": r"\bw='agauss\(w,\s*(\w+),", "length": r"\bl='agauss\(l,\s*(\w+),"}
    names = {}
    for key, form in forms.items():
        used = set(re.findall(form, body))
        if len(used) != 1:
            raise MismatchError(f"{subcircuits}: subcircuit {device} draws its {key} with "
                                f"{len(used)} parameter names, not one")
        names[key] = used.pop()
    values = {key: read_parameter(parameters, name) for key, name in names.items()}

    # Turn the width and length spreads from m into um
    return Spreads(device, values["threshold"], values["factor"], values["width"] * 1e6, values["length"] * 1e6,
                   parameters=tuple((names[key], values[key]) for key in forms))


def read_spreads(kit: Kit, device: str) -> Spreads:
    sources = SOURCES.get(kit.name)
    if sources is None:
        raise MismatchError(f"kit {kit.name} has no mismatch sources")
    paths = {key: kit.pdk_root / value for key, value in sources.items() if key != "section"}
    if kit.name == "sky130":
        return read_sky130(paths["parameters"], paths["subcircuits"], paths["library"], device)
    return read_sg13g2(paths["parameters"], paths["subcircuits"], device)


# Estimate the offset

def threshold_sigma(spreads: Spreads, finger_width: float, length: float, fingers: int) -> float:
    """Sigma of one device's threshold, over all its fingers."""
    geometry = evaluate(spreads.geometry, {"w": finger_width, "l": length})
    return spreads.threshold * geometry / math.sqrt(fingers * finger_width * length)


def pelgrom(spreads: Spreads, finger_width: float, length: float, fingers: int, overdrive: float) -> Estimate:
    """Offset sigma of a pair from the square law, with the width and length spreads in the current factor."""
    factor = math.sqrt((spreads.factor ** 2 / (finger_width * length) + (spreads.width / finger_width) ** 2
                        + (spreads.length / length) ** 2) / fingers)
    return Estimate(math.sqrt(2) * threshold_sigma(spreads, finger_width, length, fingers),
                    math.sqrt(2) * overdrive / 2 * factor)


def linearised(spreads: Spreads, finger_width: float, length: float, fingers: int, sensitivity: Sensitivity) -> float:
    """Offset sigma of a pair from one finger's own sensitivity to each spread."""
    root_area = math.sqrt(finger_width * length)
    terms = [sensitivity.threshold * threshold_sigma(spreads, finger_width, length, 1),
             sensitivity.factor * spreads.factor / root_area,
             sensitivity.width * spreads.width, sensitivity.length * spreads.length]
    return math.sqrt(2 / fingers * sum(term ** 2 for term in terms))


def meets_aim(sigma: float) -> bool:
    return 3 * sigma <= AIM_3SIGMA


def worse_common_mode(kind: str, sigmas: dict[float, float]) -> float:
    """The common mode with the larger sigma, or on a tie the one with more gate drive."""
    if kind not in COMMON_MODES:
        raise MismatchError(f"latch type '{kind}' is neither nmos nor pmos")
    drive = 1 if kind == "nmos" else -1
    return max(sigmas, key=lambda level: (sigmas[level], drive * level))


def least_size(worst: dict[tuple[float, float], float], fingers: int) -> tuple[float, float] | None:
    """The finger size of least area, then least length, whose worst sigma meets the aim."""
    meeting = [size for size, sigma in worst.items() if meets_aim(sigma)]
    if not meeting:
        return None
    return min(meeting, key=lambda size: (round(fingers * size[0] * size[1], 6), size[1], size[0]))


def interval(samples: np.ndarray) -> tuple[float, float, float]:
    """Sample sigma with its 95% interval from the chi-square law."""
    count = len(samples)
    sigma = float(np.std(samples, ddof=1))
    low = sigma * math.sqrt((count - 1) / chi2.ppf(0.975, count - 1))
    high = sigma * math.sqrt((count - 1) / chi2.ppf(0.025, count - 1))
    return sigma, low, high


# Run ngspice

def drawn_pair(kit_name: str, kind: str) -> Pair:
    """The input pair of a latch type as SENSE_AMPS draws it."""
    kit = get_kit(kit_name)
    amp = SENSE_AMPS[kit_name][kind]
    fingers = sum(1 for device in amp.rows[0] if device.gate == "INP")
    return Pair(kit_name, kind, kit.device(kind, amp.low_threshold), amp.sizes.input.width,
                amp.sizes.input.length, fingers)


def candidates(pair: Pair) -> list[tuple[float, float]]:
    """Finger sizes of the search that the kit allows, with the drawn size."""
    kit = get_kit(pair.kit)
    low_threshold = pair.device != kit.device(pair.kind)
    sizes = {(pair.finger_width, pair.length)}
    for width in FINGER_WIDTHS:
        for length in LENGTHS:
            if pair.fingers * width * length > LARGEST_AREA:
                continue
            try:
                kit.check_size(pair.kind, width, length, low_threshold)
            except KitError:
                continue
            sizes.add((width, length))
    return sorted(sizes)


def instance(pair: Pair, name: str, drain: str, gate: str, source: str, width: float, length: float) -> str:
    unit = "u" if get_kit(pair.kit).spice_unit == "m" else ""
    return f"x{name} {drain} {gate} {source} {source} {pair.device} w={width:.3f}{unit} l={length:.3f}{unit}"


def probe(pair: Pair, name: str, item: str) -> str:
    return PROBES[pair.kit].format(name=name, device=pair.device) + f"[{item}]"


def echo(tag: str, index: int, expression: str) -> list[str]:
    """Print one value at full precision under a name of its tag and index."""
    return [f"let v_{tag}_{index} = {expression}", f"print v_{tag}_{index}"]


def bias(pair: Pair, corner: Corner, level: float) -> tuple[str, str, float]:
    """Source rail, drain rail and gate voltage, with the tail switch fully on."""
    if pair.kind == "nmos":
        return "0", "vcc", level * corner.vdd
    return "vcc", "0", level * corner.vdd


def gate_step(pair: Pair, gate: float) -> str:
    """Raise the gate drive, which lowers the gate of a PMOS device."""
    return f"alter vg dc = {gate + (GATE_STEP if pair.kind == 'nmos' else -GATE_STEP):.9f}"


def head(pair: Pair, corner: Corner, section: str | None = None) -> list[str]:
    kit = get_kit(pair.kit)
    if section is None:
        models = kit.model_lines(corner.process)
    else:
        library = kit.pdk_root / SOURCES[pair.kit]["library"]
        read_section(library, section)
        models = [f".lib {library} {section}"]
    return [*models, f".temp {corner.temp:g}", f"vvcc vcc 0 {corner.vdd:.6g}"]


def run(pair: Pair, folder: Path, title: str, cards: list[str], control: list[str]) -> dict[str, dict[int, float]]:
    """Run one deck on one thread in its own folder and return every value by tag and index."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(get_kit(pair.kit).spice_init()) + "\n")

    # Seed with the option card, since rndseed in .spiceinit left the draws changing from run to run
    deck = [title, f".options seed={SEED}", *cards, ".control", *control, ".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              env=environment | {"OMP_NUM_THREADS": "1"})
    except OSError as error:
        raise MismatchError(f"ngspice did not start: {error}") from None
    text = done.stdout + done.stderr
    log = folder / "deck.log"
    log.write_text(text)

    # Report a refused instance by its index, so that the caller can drop it
    refused = re.search(r"device instance [mn]\.x(\d+)\.", text)
    if refused:
        raise RefusedInstance(int(refused.group(1)))
    if done.returncode != 0:
        raise MismatchError(f"ngspice exited with {done.returncode}; see {log}")
    errors = re.findall(r"(?mi)^\s*((?:error|fatal)\b.*)$", text)
    if errors:
        raise MismatchError(f"ngspice reported '{errors[0].strip()}'; see {log}")
    values: dict[str, dict[int, float]] = {}
    for match in re.finditer(rf"^v_([a-z]+)_(\d+) = ({NUMBER})$", done.stdout, re.MULTILINE):
        values.setdefault(match.group(1), {})[int(match.group(2))] = float(match.group(3))
    if not values:
        raise MismatchError(f"ngspice printed no values; see {log}")
    return values


def stepped(pair: Pair, indices: list[int], parameter: str, step: float, tag: str) -> list[str]:
    """Control lines that step one parameter of every instance, report the current and restore it."""
    lines = []
    for index in indices:
        name = probe(pair, str(index), parameter)
        lines += [f"let value = {name}", f"set keep{index} = $&value",
                  f"let value = {name} + {step}", f"set step{index} = $&value"]
    lines += [f"alter {probe(pair, str(index), parameter)} = $step{index}" for index in indices]
    lines.append("op")
    for index in indices:
        lines += echo(tag, index, probe(pair, str(index), CURRENTS[pair.kit]))
    lines += [f"alter {probe(pair, str(index), parameter)} = $keep{index}" for index in indices]
    return lines


def sweep(pair: Pair, spreads: Spreads, corner: Corner, level: float, sizes: list[tuple[float, float]]) -> dict:
    """Operating point and sensitivities of one finger of every size, with its source at the rail."""
    source, drain, gate = bias(pair, corner, level)
    current = CURRENTS[pair.kit]
    steps = [key for key in STEPS if key == "threshold" or getattr(spreads, key) > 0]
    folder = OUT / "sweep" / f"{pair.name}-{corner.name}-{level:.2f}"
    refused: set[int] = set()

    # Drop each size whose model bin ngspice refuses, then run again
    for _ in range(len(sizes)):
        kept = [index for index in range(len(sizes)) if index not in refused]
        cards = head(pair, corner) + [f"vg g 0 {gate:.9f}"]
        cards += [instance(pair, str(index), drain, "g", source, *sizes[index]) for index in kept]
        control = ["set numdgt=12", "op"]
        for index in kept:
            control += echo("vth", index, probe(pair, str(index), "vth"))
            control += echo("base", index, probe(pair, str(index), current))
        for key in steps:
            control += stepped(pair, kept, *STEPS[key], key)
        control += [gate_step(pair, gate), "op"]
        for index in kept:
            control += echo("gate", index, probe(pair, str(index), current))
        try:
            values = run(pair, folder, f"sweep {pair.name} {corner.name} {level}", cards, control)
            break
        except RefusedInstance as error:
            refused.add(error.index)
            print(f"  sweep {pair.name} {corner.name} {level:.2f}: finger {sizes[error.index][0]:.2f} x "
                  f"{sizes[error.index][1]:.2f} um refused by the model check, dropped", flush=True)
    else:
        raise MismatchError(f"ngspice refused every size of {pair.name} at {corner.name}")
    print(f"  sweep {pair.name} {corner.name} {level:.2f} VCC done, {len(kept)} sizes", flush=True)

    # Divide each current step by the terminal transconductance
    # Take its magnitude, since a positive delvto raises a PMOS threshold's
    # magnitude on SG13G2 and lowers it on SKY130.
    rows = {}
    for index in kept:
        base = values["base"][index]
        terminal = abs(values["gate"][index] - base) / GATE_STEP
        if terminal <= 0:
            raise MismatchError(f"{pair.name} finger {sizes[index]} carries no transconductance at "
                                f"{corner.name} {level:.2f} VCC; see {folder / 'deck.log'}")
        moved = {key: abs(values[key][index] - base) / STEPS[key][1] / terminal for key in steps}

        # Turn V per m of width and length into V per um
        for key in ("width", "length"):
            if key in moved:
                moved[key] *= 1e-6
        vgs = abs(gate - (0.0 if pair.kind == "nmos" else corner.vdd))
        rows[sizes[index]] = {"vgs": vgs, "vth": abs(values["vth"][index]), "id": abs(base),
                              "terminal_gm": terminal, "sensitivity": Sensitivity(**moved)}
    return {"rows": rows, "refused": [sizes[index] for index in sorted(refused)]}


def capacitance(pair: Pair, corner: Corner, level: float, size: tuple[float, float], label: str) -> dict[str, float]:
    """Gate capacitance of one device of this finger size, in saturation and with its drain at the source, at 1 MHz."""
    source, drain, gate = bias(pair, corner, level)
    cards = head(pair, corner) + [f"vgs gs 0 dc {gate:.9f} ac 1", f"vgl gl 0 dc {gate:.9f} ac 1"]
    for finger in range(pair.fingers):
        cards.append(instance(pair, f"s{finger}", drain, "gs", source, *size))
        cards.append(instance(pair, f"l{finger}", source, "gl", source, *size))
    control = ["set numdgt=12", "op", f"ac lin 1 {AC_HERTZ:g} {AC_HERTZ:g}",
               *echo("saturated", 0, f"-imag(i(vgs))/(2*pi*{AC_HERTZ:g})"),
               *echo("channel", 0, f"-imag(i(vgl))/(2*pi*{AC_HERTZ:g})")]
    folder = OUT / "capacitance" / f"{pair.name}-{label}-{corner.name}-{level:.2f}"
    values = run(pair, folder, f"gate capacitance {pair.name} {label} {corner.name} {level}", cards, control)
    print(f"  capacitance {pair.name} {label} {corner.name} {level:.2f} VCC done", flush=True)
    return {"saturated": values["saturated"][0], "channel": values["channel"][0]}


def monte_carlo(pair: Pair, corner: Corner, level: float, samples: int) -> dict[str, np.ndarray]:
    """Threshold difference and input offset of pairs of drawn devices in the kit's mismatch section."""
    source, drain, gate = bias(pair, corner, level)
    current = CURRENTS[pair.kit]
    count = 2 * samples * pair.fingers
    cards = head(pair, corner, SOURCES[pair.kit]["section"].format(process=corner.process))
    cards.append(f"vg g 0 {gate:.9f}")
    cards += [instance(pair, str(index), drain, "g", source, pair.finger_width, pair.length) for index in range(count)]
    control = ["set numdgt=12", "op"]
    for index in range(count):
        control += echo("vth", index, probe(pair, str(index), "vth"))
        control += echo("base", index, probe(pair, str(index), current))
    control += [gate_step(pair, gate), "op"]
    for index in range(count):
        control += echo("gate", index, probe(pair, str(index), current))
    folder = OUT / "monte_carlo" / f"{pair.name}-{corner.name}-{level:.2f}"
    values = run(pair, folder, f"monte carlo {pair.name} {corner.name} {level}", cards, control)
    print(f"  monte carlo {pair.name} {corner.name} {level:.2f} VCC done", flush=True)

    # Average the fingers' thresholds and sum their currents, then take each pair's differences
    def table(tag: str) -> np.ndarray:
        """One value of every finger, by pair, side and finger."""
        try:
            return np.array([values[tag][index] for index in range(count)]).reshape(samples, 2, pair.fingers)
        except KeyError as error:
            raise MismatchError(f"ngspice gave no {tag} for instance {error}; see {folder / 'deck.log'}") from None

    vth, base, stepped_gate = np.abs(table("vth")), np.abs(table("base")), np.abs(table("gate"))
    threshold = vth.mean(axis=2)
    drain_current = base.sum(axis=2)
    terminal = np.abs(stepped_gate.sum(axis=2) - drain_current) / GATE_STEP
    offset = (drain_current[:, 1] - drain_current[:, 0]) / terminal.mean(axis=1)
    return {"threshold": threshold[:, 1] - threshold[:, 0], "offset": offset}


# Run the study

def run_all(jobs: int, tasks: dict) -> dict:
    """Run every task on its own worker and return the results by key, or raise the first failure."""
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(task): key for key, task in tasks.items()}
        done, waiting = wait(futures, return_when=FIRST_EXCEPTION)
        for future in done:
            if future.exception() is not None:
                for other in waiting:
                    other.cancel()
                raise future.exception()
        for future, key in futures.items():
            results[key] = future.result()
    return results


def estimates(pair: Pair, spreads: Spreads, size: tuple[float, float], row: dict) -> dict[str, float]:
    overdrive = row["vgs"] - row["vth"]
    formula = pelgrom(spreads, *size, pair.fingers, overdrive)
    return {"overdrive": overdrive, "threshold": formula.threshold, "factor": formula.factor,
            "formula": formula.sigma, "kit": linearised(spreads, *size, pair.fingers, row["sensitivity"])}


def study(kits: list[str], jobs: int, samples: int) -> dict:
    """Every figure of the study, or an error before any is printed."""
    corners = {(kit, name): read_corner(kit, name) for kit in kits for name in CORNERS}
    pairs = [drawn_pair(kit, kind) for kit in kits for kind in ("nmos", "pmos")]

    # Read every kit's spreads before the first run
    spreads = {pair.name: read_spreads(get_kit(pair.kit), pair.device) for pair in pairs}
    for pair in pairs:
        print(f"read {pair.name} {pair.device}: "
              + ", ".join(f"{name} = {value:g}" for name, value in spreads[pair.name].parameters)
              + f", threshold factor in w and l {spreads[pair.name].geometry}", flush=True)

    # Sweep the sizes and take the drawn pairs' gate capacitance
    points = [(pair, corners[(pair.kit, corner)], level)
              for pair in pairs for corner in CORNERS for level in COMMON_MODES[pair.kind]]
    sizes = {pair.name: candidates(pair) for pair in pairs}
    tasks = {}
    for pair, corner, level in points:
        key = (pair.name, corner.name, level)
        tasks[("sweep", *key)] = (lambda p=pair, c=corner, v=level:
                                  sweep(p, spreads[p.name], c, v, sizes[p.name]))
        tasks[("capacitance", *key)] = (lambda p=pair, c=corner, v=level:
                                        capacitance(p, c, v, (p.finger_width, p.length), "drawn"))
    print(f"run {len(tasks)} sweep and capacitance decks on {jobs} workers", flush=True)
    swept = run_all(jobs, tasks)

    # Estimate every size at every point
    report = {"seed": SEED, "samples": samples, "aim_3sigma": AIM_3SIGMA, "pairs": {}}
    checks = {}
    for pair in pairs:
        drawn = (pair.finger_width, pair.length)
        table, worst = [], {"formula": {}, "both": {}}
        common = set.intersection(*(set(swept[("sweep", pair.name, corner.name, level)]["rows"])
                                    for p, corner, level in points if p == pair))
        if drawn not in common:
            raise MismatchError(f"ngspice refused the drawn size of {pair.name}, finger {drawn[0]} x {drawn[1]} um")
        for p, corner, level in points:
            if p != pair:
                continue
            rows = swept[("sweep", pair.name, corner.name, level)]["rows"]
            for size in common:
                entry = estimates(pair, spreads[pair.name], size, rows[size])
                worst["formula"][size] = max(worst["formula"].get(size, 0.0), entry["formula"])
                worst["both"][size] = max(worst["both"].get(size, 0.0), entry["formula"], entry["kit"])
            entry = estimates(pair, spreads[pair.name], drawn, rows[drawn])
            row = rows[drawn]
            entry.update({"corner": corner.name, "level": level, "vgs": row["vgs"], "vth": row["vth"],
                          "id": row["id"], "sensitivity": asdict(row["sensitivity"]),
                          **swept[("capacitance", pair.name, corner.name, level)]})
            table.append(entry)
        least = {key: least_size(values, pair.fingers) for key, values in worst.items()}
        refused = sorted({size for p, corner, level in points if p == pair
                          for size in swept[("sweep", pair.name, corner.name, level)]["refused"]})

        # Pick the common mode where the kit's sensitivities give the larger sigma
        # The formula's sigma is the same at both common modes on SKY130, which
        # has no spread of the current factor.
        worse = worse_common_mode(pair.kind, {level: max(entry["kit"] for entry in table if entry["level"] == level)
                                              for level in COMMON_MODES[pair.kind]})
        report["pairs"][pair.name] = {"device": pair.device, "fingers": pair.fingers, "finger_width": drawn[0],
                                      "length": drawn[1], "spreads": asdict(spreads[pair.name]),
                                      "sizes": len(common), "refused": refused, "drawn": table,
                                      "least": least, "worse_level": worse}
        for corner in CORNERS:
            checks[("monte_carlo", pair.name, corner)] = (lambda p=pair, c=corners[(pair.kit, corner)], v=worse:
                                                          monte_carlo(p, c, v, samples))
        if least["both"] is not None:
            for p, corner, level in points:
                if p == pair:
                    checks[("least", pair.name, corner.name, level)] = (
                        lambda p=pair, c=corner, v=level, size=least["both"]: capacitance(p, c, v, size, "least"))

    # Check the drawn pairs by Monte Carlo at the worse common mode
    print(f"run {sum(key[0] == 'monte_carlo' for key in checks)} Monte Carlo decks of {samples} pairs and "
          f"{sum(key[0] == 'least' for key in checks)} capacitance decks of the least sizes on {jobs} workers",
          flush=True)
    sampled = run_all(jobs, checks)
    for (task, name, corner, *level), result in sampled.items():
        pair = report["pairs"][name]
        if task == "least":
            pair.setdefault("least_capacitance", []).append({"corner": corner, "level": level[0], **result})
            continue
        expected = next(entry for entry in pair["drawn"]
                        if entry["corner"] == corner and entry["level"] == pair["worse_level"])
        pair.setdefault("monte_carlo", []).append({
            "corner": corner, "level": pair["worse_level"],
            "threshold": interval(result["threshold"]), "offset": interval(result["offset"]),
            "threshold_mean": float(np.mean(result["threshold"])), "offset_mean": float(np.mean(result["offset"])),
            "expected_threshold": expected["threshold"], "formula": expected["formula"], "kit": expected["kit"]})
    return report


def figures(report: dict) -> list[str]:
    """The study's figures as printed lines."""
    lines = []
    for name, pair in report["pairs"].items():
        width = pair["fingers"] * pair["finger_width"]
        lines.append(f"{name} {pair['device']}, {pair['fingers']} fingers of {pair['finger_width']:.2f} x "
                     f"{pair['length']:.2f} um, W L {width * pair['length']:.2f} um2")
        for entry in pair["drawn"]:
            verdict = "meets" if meets_aim(max(entry["formula"], entry["kit"])) else "misses"
            lines.append(f"  {entry['corner']:6s} {entry['level']:.2f} VCC: Vgs - Vt {entry['overdrive']:.3f} V, "
                         f"sigma {entry['formula'] * 1e3:.2f} mV, 3 sigma {3 * entry['formula'] * 1e3:.1f} mV, "
                         f"kit 3 sigma {3 * entry['kit'] * 1e3:.1f} mV, {verdict} {AIM_3SIGMA * 1e3:g} mV, "
                         f"C_gate {entry['saturated'] * 1e15:.1f} fF saturated, "
                         f"{entry['channel'] * 1e15:.1f} fF drain at source")
        for key, label in (("formula", "by the formula"), ("both", "by both estimates")):
            size = pair["least"][key]
            if size is None:
                lines.append(f"  least size {label}: none of the {pair['sizes']} sizes meets the aim")
            else:
                lines.append(f"  least size {label}: {pair['fingers']} fingers of {size[0]:.2f} x {size[1]:.2f} um, "
                             f"W L {pair['fingers'] * size[0] * size[1]:.2f} um2")
        if pair.get("least_capacitance"):
            saturated = [entry["saturated"] * 1e15 for entry in pair["least_capacitance"]]
            channel = [entry["channel"] * 1e15 for entry in pair["least_capacitance"]]
            lines.append(f"  C_gate at the least size by both estimates: {min(saturated):.1f} to {max(saturated):.1f} fF "
                         f"saturated, {min(channel):.1f} to {max(channel):.1f} fF drain at source")
        if pair["refused"]:
            lines.append("  refused by the model check: "
                         + ", ".join(f"{width:.2f} x {length:.2f}" for width, length in pair["refused"]))
        for check in sorted(pair["monte_carlo"], key=lambda check: CORNERS.index(check["corner"])):
            threshold, offset = check["threshold"], check["offset"]
            lines.append(f"  monte carlo {check['corner']} {check['level']:.2f} VCC, {report['samples']} pairs, "
                         f"seed {report['seed']}: sigma dVT {threshold[0] * 1e3:.2f} mV "
                         f"({threshold[1] * 1e3:.2f} to {threshold[2] * 1e3:.2f}), expected "
                         f"{check['expected_threshold'] * 1e3:.2f}, sigma offset {offset[0] * 1e3:.2f} mV "
                         f"({offset[1] * 1e3:.2f} to {offset[2] * 1e3:.2f}), formula {check['formula'] * 1e3:.2f}, "
                         f"kit {check['kit'] * 1e3:.2f}, 3 sigma {3 * offset[0] * 1e3:.1f} mV")
    return lines


def main(arguments: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m birail.measure.mismatch",
                                     description="Estimate the sense amplifiers' input offset at the drawn sizes, "
                                                 "search the least size, and check the drawn size by Monte Carlo.")
    parser.add_argument("--kit", action="append", choices=known_kits(), help="one kit; every kit if not given")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once, one thread each")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="Monte Carlo pairs of each run")
    options = parser.parse_args(arguments)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    if options.samples < 2:
        parser.error("--samples must be at least 2")

    # Remove the last report, so that a failed run leaves none behind
    (OUT / "report.json").unlink(missing_ok=True)
    try:
        report = study(options.kit or known_kits(), options.jobs, options.samples)
    except (MismatchError, KitError, ModelError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "report.json").write_text(json.dumps(report, indent=1, default=list) + "\n")
    print("\n".join(figures(report)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

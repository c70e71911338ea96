"""Monte Carlo study of the sense amplifiers' offset."""
from __future__ import annotations

import argparse
import math
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

from birail.kits import known_kits
from birail.measure.offset import KINDS, LANES
from birail.measure.raw import MeasureError

ROOT = Path(__file__).resolve().parents[3]
OUT = ROOT / "build" / "monte-carlo"
BENCH = "offset"
CORNER = "tt"
REPORT_NAME = "report.md"
PICTURE_NAME = "offset_histogram.png"

# Bins of each panel, spread over its whole span
BINS = 40

# Figures of each sample, the two latch types first
TYPE_FIGURES = tuple(f"{kind}_mv" for kind in KINDS)
FIGURES = TYPE_FIGURES + tuple(f"{lane.name}_mv" for lane in LANES)

# Specification rows that bound each latch type's figure
LIMIT_ROWS = {f"{kind}_mv": f"offset_{kind}" for kind in KINDS}

FIGURE_LINE = re.compile(r"(\w+) = (\S+)")
SAMPLE_FOLDER = re.compile(rf"{CORNER}_sample_(\d+)")


@dataclass(frozen=True)
class Spread:
    """Statistics of one figure over the samples, in mV."""

    count: int
    mean: float
    sigma: float
    worst_seed: int
    worst: float

    @property
    def low(self) -> float:
        return self.mean - 3 * self.sigma

    @property
    def high(self) -> float:
        return self.mean + 3 * self.sigma


def read_log(path: Path) -> dict[str, float]:
    """The wanted figures of one sample's command log."""
    if not path.is_file():
        raise MeasureError(f"has no log at {path}")
    lines = path.read_text(errors="replace").splitlines()

    # Refuse the bench's own failures before reading any figure
    errors = [line for line in lines if line.startswith(f"{BENCH}: ")]
    if errors:
        raise MeasureError(f"failed in its bench: {errors[0]}")

    # Read every line, so that a stray one is not passed over
    texts: dict[str, str] = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        found = FIGURE_LINE.fullmatch(line.strip())
        if found is None:
            raise MeasureError(f"has line {number} of {path} that is not 'name = value': {line.strip()!r}")
        if found[1] in texts:
            raise MeasureError(f"prints {found[1]} twice in {path}")
        texts[found[1]] = found[2]

    # Convert the wanted figures
    figures = {}
    for name in FIGURES:
        if name not in texts:
            raise MeasureError(f"lacks {name} in {path}")
        try:
            value = float(texts[name])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasureError(f"gives {name} = {texts[name]!r} in {path}, not a finite number")
        figures[name] = value
    return figures


def read_samples(folder: Path, samples: int) -> dict[int, dict[str, float]]:
    """Figures of every sample by seed, from one kit's run folder, or a MeasureError naming every failure."""
    runs = folder / "spec" / BENCH
    if not runs.is_dir():
        raise MeasureError(f"{runs} does not exist, so signoff left no run of the {BENCH} bench")

    # Match the samples found against the seeds asked for
    found = {int(match[1]): entry for entry in runs.iterdir()
             if entry.is_dir() and (match := SAMPLE_FOLDER.fullmatch(entry.name))}
    failures = []
    if len(found) != samples:
        failures.append(f"{runs} holds {len(found)} samples at {CORNER}, not the {samples} asked for")
    failures += [f"sample {seed} lies outside seeds 1 to {samples}" for seed in sorted(found)
                 if not 1 <= seed <= samples]

    # Read each seed's log
    figures = {}
    for seed in range(1, samples + 1):
        if seed not in found:
            failures.append(f"sample {seed} has no run folder in {runs}")
            continue
        try:
            figures[seed] = read_log(found[seed] / "command.log")
        except MeasureError as error:
            failures.append(f"sample {seed} {error}")
    if failures:
        raise MeasureError("\n".join(failures))
    return figures


def spread(values: dict[int, float]) -> Spread:
    """Count, mean, sample sigma and the worst sample of one figure's values by seed."""
    if len(values) < 2:
        raise MeasureError(f"needs at least 2 samples for a sigma, got {len(values)}")
    array = np.array(list(values.values()))

    # Take the first seed of equal magnitudes
    worst_seed = max(sorted(values), key=lambda seed: abs(values[seed]))
    return Spread(len(values), float(np.mean(array)), float(np.std(array, ddof=1)), worst_seed, values[worst_seed])


def read_limits(kit_name: str, root: Path = ROOT) -> dict[str, tuple[float, float]]:
    """Least and greatest offset of each latch type in mV, from the kit's limits file."""
    path = root / "signoff" / f"crrom_{kit_name}.limits.toml"
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read the limits of {path}: {error}") from None
    rows = table.get("spec", [])

    # Find each row and check that it bounds this figure
    limits = {}
    for figure, name in LIMIT_ROWS.items():
        matching = [row for row in rows if row.get("name") == name]
        if len(matching) != 1:
            raise MeasureError(f"{path} has {len(matching)} rows named {name}, not one")
        row = matching[0]
        if row.get("figure") != f"{BENCH}.{figure}":
            raise MeasureError(f"row {name} of {path} bounds {row.get('figure')!r}, not {BENCH}.{figure}")
        bounds = [row.get(key) for key in ("min", "max")]
        if not all(isinstance(bound, (int, float)) and not isinstance(bound, bool) for bound in bounds):
            raise MeasureError(f"row {name} of {path} lacks a number for min or max")
        limits[figure] = (float(bounds[0]), float(bounds[1]))
    return limits


def report(spreads: dict[str, dict[str, Spread]], limits: dict[str, dict[str, tuple[float, float]]],
           command: str, samples: int, runs: Path) -> str:
    """The Markdown report of every kit and figure."""
    lines = ["# Offset of the sense amplifiers by Monte Carlo", "",
             f"This report was written by `{command}`. It reads {samples} samples of the {BENCH} bench "
             f"on each kit at {CORNER}, seeds 1 to {samples}, from the command log of each run under "
             f"`{runs}/KIT/spec/{BENCH}`.", "",
             "All values are in mV. Sigma is the sample standard deviation, with N - 1 in the "
             "denominator (ddof=1). The worst sample is the one of largest magnitude, given with its "
             "sign and its seed.", ""]
    for kit_name, figures in spreads.items():
        bounds = ", ".join(f"{figure} from {low:g} to {high:g} mV" for figure, (low, high) in limits[kit_name].items())
        lines += [f"## {kit_name}", "", f"The specification holds {bounds}.", "",
                  "| Figure | Count | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Worst | Worst seed |",
                  "|---|---|---|---|---|---|---|---|"]
        for figure, value in figures.items():
            lines.append(f"| {figure} | {value.count} | {value.mean:+.3f} | {value.sigma:.3f} | {value.low:+.3f} | "
                         f"{value.high:+.3f} | {value.worst:+.3f} | {value.worst_seed} |")
        lines.append("")
    return "\n".join(lines)


def draw(samples: dict[str, dict[int, dict[str, float]]], spreads: dict[str, dict[str, Spread]],
         limits: dict[str, dict[str, tuple[float, float]]], path: Path) -> None:
    """Histogram of each kit and latch type, with the specification's limits."""
    figure = Figure(figsize=(5.5 * len(TYPE_FIGURES), 4.0 * len(samples)), layout="constrained")
    FigureCanvasAgg(figure)
    axes = figure.subplots(len(samples), len(TYPE_FIGURES), squeeze=False)
    for row, (kit_name, seeds) in enumerate(samples.items()):
        for column, name in enumerate(TYPE_FIGURES):
            axis = axes[row][column]
            values = [figures[name] for figures in seeds.values()]
            low, high = limits[kit_name][name]
            value = spreads[kit_name][name]

            # Span the limits and every sample, with a margin
            left = min(low, value.low, *values)
            right = max(high, value.high, *values)
            margin = 0.08 * (right - left)
            counts, _, _ = axis.hist(values, bins=np.linspace(left - margin, right + margin, BINS + 1),
                                     color="tab:blue", edgecolor="white", linewidth=0.5)
            axis.axvline(low, color="tab:red", linewidth=2, label=f"limits {low:g} and {high:g} mV")
            axis.axvline(high, color="tab:red", linewidth=2)
            axis.axvline(value.low, color="black", linestyle="--", linewidth=1,
                         label=f"mean ± 3 sigma {value.low:+.1f} and {value.high:+.1f} mV")
            axis.axvline(value.high, color="black", linestyle="--", linewidth=1)
            axis.set_xlim(left - margin, right + margin)
            axis.set_title(f"{kit_name} {name}, {len(values)} samples at {CORNER}")
            axis.set_xlabel("Input offset (mV)")
            axis.set_ylabel("Samples")
            axis.yaxis.set_major_locator(MaxNLocator(integer=True))

            # Leave room above the bars for the legend
            axis.set_ylim(0, 1.4 * max(counts))
            axis.legend(loc="upper left", fontsize="small")
    figure.savefig(path, dpi=110)


def study(kit_names: list[str], samples: int, runs: Path, out: Path, command: str) -> str:
    """Read every kit's samples, write the report and the picture, and return the report."""
    failures, found, limits = [], {}, {}
    for kit_name in kit_names:
        try:
            found[kit_name] = read_samples(runs / kit_name, samples)
        except MeasureError as error:
            failures += [f"{kit_name} {line}" for line in str(error).split("\n")]
        try:
            limits[kit_name] = read_limits(kit_name)
        except MeasureError as error:
            failures.append(f"{kit_name} {error}")
    if failures:
        raise MeasureError("\n".join(failures))

    # Gather each figure over the seeds
    spreads = {kit_name: {name: spread({seed: figures[name] for seed, figures in seeds.items()})
                          for name in FIGURES}
               for kit_name, seeds in found.items()}
    text = report(spreads, limits, command, samples, shown(runs))
    out.mkdir(parents=True, exist_ok=True)
    (out / REPORT_NAME).write_text(text)
    draw(found, spreads, limits, out / PICTURE_NAME)
    return text


def shown(path: Path) -> Path:
    """A path from the project's root where it lies under it."""
    resolved = path.resolve()
    return resolved.relative_to(ROOT) if resolved.is_relative_to(ROOT) else resolved


def main(arguments: list[str] | None = None) -> int:
    given = sys.argv[1:] if arguments is None else arguments
    parser = argparse.ArgumentParser(prog="python -m birail.measure.monte_carlo",
                                     description="Report the offset bench's Monte Carlo samples that signoff sim "
                                                 "left at tt, with a histogram.")
    parser.add_argument("--samples", type=int, required=True, help="samples that each kit's run must hold")
    parser.add_argument("--kit", action="append", choices=known_kits(), help="one kit; every kit if not given")
    parser.add_argument("--runs", type=Path, default=OUT, help="folder holding one signoff sim folder per kit")
    parser.add_argument("--out", type=Path, default=OUT, help="folder for the report and the picture")
    options = parser.parse_args(given)
    if options.samples < 2:
        parser.error("--samples must be at least 2")

    # Remove the last report and picture, so that a failed run leaves neither behind
    for name in (REPORT_NAME, PICTURE_NAME):
        (options.out / name).unlink(missing_ok=True)
    command = " ".join([parser.prog, shlex.join(given)])
    try:
        text = study(options.kit or known_kits(), options.samples, options.runs, options.out, command)
    except MeasureError as error:
        for line in str(error).split("\n"):
            print("monte-carlo: " + line, file=sys.stderr)
        return 1
    print(text)
    print(f"Wrote {shown(options.out / REPORT_NAME)} and {shown(options.out / PICTURE_NAME)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Monte Carlo study of the offset bench."""
from __future__ import annotations

import contextlib
import io
import math
import tomllib
from pathlib import Path
from string import Template

import pytest

from birail.kits import known_kits
from birail.measure import monte_carlo
from birail.measure.monte_carlo import FIGURES, MeasureError, PICTURE_NAME, REPORT_NAME, spread

ROOT = Path(__file__).resolve().parents[1]
CASE_FOLDER = ROOT / "tests" / "cases" / "monte_carlo"

# Lane offsets in mV of three samples by seed
# The larger of each type's pair gives NMOS -10, -12, -8 and PMOS +2, +6, +10.
SAMPLE_LANES = {
    1: {"nmos_pair1": -3.0, "nmos_pair2": -10.0, "pmos_pair3": 2.0, "pmos_pair4": -1.0},
    2: {"nmos_pair1": -12.0, "nmos_pair2": -4.0, "pmos_pair3": -5.0, "pmos_pair4": 6.0},
    3: {"nmos_pair1": -6.0, "nmos_pair2": -8.0, "pmos_pair3": 10.0, "pmos_pair4": 3.0},
}

# Rows of the report from the samples above, worked by hand
# NMOS deviates 0, -2 and +2 from -10, so sigma is sqrt(8 / 2) = 2. PMOS
# deviates -4, 0 and +4 from +6, so sigma is sqrt(32 / 2) = 4.
HAND_ROWS = ["| nmos_mv | 3 | -10.000 | 2.000 | -16.000 | -4.000 | -12.000 | 2 |",
             "| pmos_mv | 3 | +6.000 | 4.000 | -6.000 | +18.000 | +10.000 | 3 |"]


def log_text(lanes: dict[str, float]) -> str:
    """A sample's command log as the bench prints it."""
    values = {name: f"{value:.3f}" for name, value in lanes.items()}
    for kind, pairs in (("nmos", ("nmos_pair1", "nmos_pair2")), ("pmos", ("pmos_pair3", "pmos_pair4"))):
        larger = max(pairs, key=lambda pair: abs(lanes[pair]))
        values[kind] = f"{lanes[larger]:.3f}"
        values[f"{kind}_worst_pair"] = larger[-1]
    return Template((CASE_FOLDER / "command_log.txt").read_text()).substitute(values)


def write_runs(runs: Path) -> None:
    """One fake signoff run folder for each kit, laid out as signoff sim leaves it."""
    for kit_name in known_kits():
        for seed, lanes in SAMPLE_LANES.items():
            folder = runs / kit_name / "spec" / "offset" / f"tt_sample_{seed}"
            folder.mkdir(parents=True)
            (folder / "command.log").write_text(log_text(lanes))


def sample_log(runs: Path, seed: int, kit_name: str = "sky130") -> Path:
    return runs / kit_name / "spec" / "offset" / f"tt_sample_{seed}" / "command.log"


def command(arguments: list[str]) -> tuple[int, str, list[str]]:
    """Exit code, printout and error lines of the study's command, run in this process."""
    printed, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(errors):
        try:
            code = monte_carlo.main(arguments)
        except SystemExit as stop:
            code = stop.code
    said = errors.getvalue().splitlines()
    print(f"  exit {code}, {len(printed.getvalue().splitlines())} lines printed")
    for line in said:
        print(f"  said: {line}")
    return code, printed.getvalue(), said


def study(runs: Path, out: Path, samples: int) -> tuple[int, str, list[str]]:
    return command(["--samples", str(samples), "--runs", str(runs), "--out", str(out)])


def test_statistics_against_hand_values():
    values = {1: 1.0, 2: -2.0, 3: 4.0, 4: 5.0}
    print(f"\nspread of {list(values.values())} mV")
    result = spread(values)

    # Compare with a mean of 8 / 4 and squared deviations of 1 + 16 + 4 + 9 over 3
    sigma = math.sqrt(30 / 3)
    print(f"  mean {result.mean:.4f}, sigma {result.sigma:.4f} against 2 and {sigma:.4f} by hand")
    assert result.count == 4
    assert result.mean == pytest.approx(2.0)
    assert result.sigma == pytest.approx(sigma)
    assert result.low == pytest.approx(2.0 - 3 * sigma)
    assert result.high == pytest.approx(2.0 + 3 * sigma)
    assert (result.worst_seed, result.worst) == (4, 5.0)


@pytest.mark.parametrize("values, seed", [
    ({1: 3.0, 2: 7.0}, 2),
    ({1: 7.0, 2: 3.0}, 1),
    ({1: 5.0, 2: -6.0}, 2),
    ({1: -6.0, 2: 5.0}, 1),
    ({1: 4.0, 2: -4.0}, 1),
])
def test_worst_sample(values, seed):
    print(f"\nworst of {values}, expecting seed {seed}")
    result = spread(values)
    print(f"  seed {result.worst_seed}, {result.worst:+g} mV")
    assert result.worst_seed == seed
    assert result.worst == values[seed]


def test_one_sample_gives_no_sigma():
    print("\nspread of a single sample")
    with pytest.raises(MeasureError, match="at least 2 samples"):
        spread({1: 3.0})


def test_report_and_picture(tmp_path):
    runs, out = tmp_path / "runs", tmp_path / "out"
    write_runs(runs)
    print(f"\nthree fake samples on each kit in {runs}")
    code, printed, said = study(runs, out, 3)
    assert code == 0 and not said

    # Expect the hand rows of both kits in the report and in the printout
    text = (out / REPORT_NAME).read_text()
    assert text in printed
    assert f"--samples 3 --runs {runs} --out {out}" in text
    assert "3 samples of the offset bench on each kit at tt, seeds 1 to 3" in text
    for kit_name in known_kits():
        section = text.split(f"## {kit_name}\n", 1)[1].split("\n## ", 1)[0]
        for row in HAND_ROWS:
            print(f"  {kit_name}: {row}")
            assert row in section
        for figure in FIGURES:
            assert f"| {figure} | 3 |" in section

    # Expect a picture that opens
    picture = out / PICTURE_NAME
    print(f"  picture of {picture.stat().st_size} bytes")
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert picture.stat().st_size > 10_000


def test_limits_from_the_specification():
    for kit_name in known_kits():
        print(f"\nlimits of {kit_name}")
        limits = monte_carlo.read_limits(kit_name)
        rows = tomllib.loads((ROOT / "signoff" / f"crrom_{kit_name}.limits.toml").read_text())["spec"]
        for figure, name in (("nmos_mv", "offset_nmos"), ("pmos_mv", "offset_pmos")):
            row = next(row for row in rows if row["name"] == name)
            print(f"  {figure}: {limits[figure]}")
            assert limits[figure] == (row["min"], row["max"])


@pytest.mark.parametrize("old, new, message", [
    ('figure = "offset.nmos_mv"\nmin = -40\nmax = 40\n', 'figure = "offset.nmos_mv"\nmin = -40\n',
     "row offset_nmos of .* lacks a number for min or max"),
    ('figure = "offset.nmos_mv"\nmin = -40\nmax = 40\n', 'figure = "offset.nmos_mv"\nmin = -40\nmax = "40"\n',
     "row offset_nmos of .* lacks a number for min or max"),
    ('figure = "offset.pmos_mv"', 'figure = "offset.nmos_mv"', "bounds 'offset.nmos_mv', not offset.pmos_mv"),
    ('name = "offset_nmos"', 'name = "offset_nmos_old"', "has 0 rows named offset_nmos, not one"),
    ("[[spec]]\nname = ", "[[spec]\nname = ", "cannot read the limits of"),
])
def test_limits_file_that_fails(old, new, message, tmp_path):
    print(f"\nSKY130 limits file with {old!r} made {new!r}")
    text = (ROOT / "signoff" / "crrom_sky130.limits.toml").read_text()
    assert old in text
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "crrom_sky130.limits.toml").write_text(text.replace(old, new, 1))
    with pytest.raises(MeasureError, match=message) as caught:
        monte_carlo.read_limits("sky130", tmp_path)
    print(f"  said: {caught.value}")


def remove_log(runs: Path) -> None:
    sample_log(runs, 2).unlink()


def bench_failure(runs: Path) -> None:
    sample_log(runs, 2).write_text((CASE_FOLDER / "failed_command_log.txt").read_text())


def missing_figure(runs: Path) -> None:
    path = sample_log(runs, 2)
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("pmos_pair4_mv ")))


def garbled_value(runs: Path) -> None:
    path = sample_log(runs, 2)
    path.write_text(path.read_text().replace("nmos_mv = -12.000", "nmos_mv = -12.0.0"))


def not_a_number(runs: Path) -> None:
    path = sample_log(runs, 2)
    path.write_text(path.read_text().replace("nmos_mv = -12.000", "nmos_mv = nan"))


def stray_line(runs: Path) -> None:
    path = sample_log(runs, 2)
    path.write_text(path.read_text() + "Traceback (most recent call last):\n")


def remove_sample(runs: Path) -> None:
    for entry in sample_log(runs, 3).parent.iterdir():
        entry.unlink()
    sample_log(runs, 3).parent.rmdir()


def extra_sample(runs: Path) -> None:
    folder = sample_log(runs, 4).parent
    folder.mkdir()
    (folder / "command.log").write_text(log_text(SAMPLE_LANES[1]))


@pytest.mark.parametrize("damage, said", [
    (remove_log, "sky130 sample 2 has no log at"),
    (bench_failure, "sky130 sample 2 failed in its bench: offset: nmos_pair1 never decides"),
    (missing_figure, "sky130 sample 2 lacks pmos_pair4_mv in"),
    (garbled_value, "sky130 sample 2 gives nmos_mv = '-12.0.0' in"),
    (not_a_number, "sky130 sample 2 gives nmos_mv = 'nan' in"),
    (stray_line, "sky130 sample 2 has line 14 of"),
    (remove_sample, "sky130 sample 3 has no run folder in"),
    (extra_sample, "sky130 sample 4 lies outside seeds 1 to 3"),
], ids=lambda value: value.__name__ if callable(value) else None)
def test_damaged_run_fails(damage, said, tmp_path):
    runs, out = tmp_path / "runs", tmp_path / "out"
    write_runs(runs)
    damage(runs)

    # Leave a report and picture from an earlier run, which a failure must remove
    out.mkdir()
    for name in (REPORT_NAME, PICTURE_NAME):
        (out / name).write_text("earlier run\n")
    print(f"\nthree fake samples, damaged by {damage.__name__}")
    code, printed, errors = study(runs, out, 3)
    assert code == 1 and not printed
    assert any(line.startswith(f"monte-carlo: {said}") for line in errors)
    assert not (out / REPORT_NAME).exists() and not (out / PICTURE_NAME).exists()


@pytest.mark.parametrize("expected", [2, 4])
def test_count_that_differs(expected, tmp_path):
    runs, out = tmp_path / "runs", tmp_path / "out"
    write_runs(runs)
    print(f"\nthree fake samples on each kit, {expected} asked for")
    code, printed, errors = study(runs, out, expected)
    assert code == 1 and not printed
    for kit_name in known_kits():
        assert f"monte-carlo: {kit_name} {runs / kit_name / 'spec' / 'offset'} holds 3 samples at tt, " \
               f"not the {expected} asked for" in errors
    assert not (out / REPORT_NAME).exists()


def test_missing_run_folder(tmp_path):
    print("\nno run folder at all")
    code, printed, errors = study(tmp_path / "runs", tmp_path / "out", 3)
    assert code == 1 and not printed
    for kit_name in known_kits():
        assert any(line.startswith(f"monte-carlo: {kit_name} {tmp_path / 'runs' / kit_name / 'spec' / 'offset'} "
                                   f"does not exist") for line in errors)


@pytest.mark.parametrize("arguments", [["--samples", "1"], ["--samples", "3", "--kit", "nokit"]])
def test_refused_arguments(arguments):
    print(f"\narguments {arguments}")
    code, printed, said = command(arguments)
    assert code == 2 and not printed and said


def test_missing_limits_file(tmp_path):
    print(f"\nno limits file under {tmp_path}")
    with pytest.raises(MeasureError, match="cannot read the limits of") as caught:
        monte_carlo.read_limits("sky130", tmp_path)
    print(f"  said: {caught.value}")

"""Ladder model."""
from __future__ import annotations

import numpy as np
import pytest
import sympy as sp

from birail.model import links
from birail.model.__main__ import main
from birail.model.ladder import (VCC, Group, ModelError, held_after, paper_level, paper_split, steady_state,
                                 uniform_steady_state)

READS = 3000


def iterated(group: Group) -> tuple[np.ndarray, np.ndarray]:
    """Levels and link charges after many reads from lines at ground."""
    levels = group.iterate(READS)[-1]
    return levels, group.charges(levels)


def test_complete_group_of_four_against_hand_values():
    print("\nN = 4, every link complete, VCC = 1.8 V")
    group = Group.build(4, 1.8)

    # Compare each pair with (2N - 2M + 1) / (2N) and VCC / N
    for pair, (level, split) in enumerate(zip(group.levels(), group.splits()), start=1):
        print(f"  pair {pair}: level {level / 1.8:.6f} VCC, split {split / 1.8:.6f} VCC")
    assert group.levels() / 1.8 == pytest.approx([0.875, 0.625, 0.375, 0.125], abs=1e-12)
    assert group.splits() / 1.8 == pytest.approx([0.25] * 4, abs=1e-12)


def test_slow_middle_link_against_hand_values():
    print("\nN = 4, rails at f = 2, outer inner links at 1, middle link at 0.5")
    group = Group.build(4, 1.0, [2, 1, 0.5, 1, 2])

    # Compare with s = VCC / 5 and levels 0.9, 0.7, 0.3, 0.1
    print(f"  levels {group.levels()}, splits {group.splits()}")
    assert group.levels() == pytest.approx([0.9, 0.7, 0.3, 0.1], abs=1e-12)
    assert group.splits() == pytest.approx([0.2] * 4, abs=1e-12)


@pytest.mark.parametrize("pairs", [2, 4, 8])
def test_rails_that_only_share(pairs):
    group = Group.build(pairs, 1.0, [1.0] * (pairs + 1))
    print(f"\nN = {pairs}, every link at f = 1: splits {group.splits()} against 1/(N+1) = {1 / (pairs + 1):.6f}")
    assert group.splits() == pytest.approx([1 / (pairs + 1)] * pairs, abs=1e-12)


@pytest.mark.parametrize("pairs", [2, 4, 8])
def test_energy_of_complete_group(pairs):
    group = Group.build(pairs, 1.0)
    _, charges = iterated(group)
    print(f"\nN = {pairs}: energy {group.energy():.9f} C VCC^2 against 1/(2N) = {1 / (2 * pairs):.9f}, "
          f"iterated VBL charge {charges[0]:.12f}")
    assert group.energy() == pytest.approx(1 / (2 * pairs), abs=1e-12)
    assert abs(charges[0] - group.vbl_charge()) < 1e-9


def test_unequal_lines_in_no_order():
    lines = [1.0, 1.4, 1.2, 0.9]
    group = Group.build(4, 1.0, [2, 0.8, 0.6, 0.9, 1.5], lines)
    levels, charges = iterated(group)
    print(f"\nlines {lines}: splits {group.splits()}, link charges {group.charges()}")
    assert group.splits() == pytest.approx([2 * group.charges()[0] / line for line in lines], rel=1e-12)
    assert np.max(np.abs(levels - group.levels())) < 1e-9
    assert np.max(np.abs(charges - group.charges())) < 1e-9


def test_heavier_lines_split_less():
    print("\nN = 4, every link complete, pairs 2 and 3 with lines 1.3 times heavier")
    group = Group.build(4, 1.0, lines=[1.0, 1.3, 1.3, 1.0])
    levels, charges = iterated(group)

    # Expect smaller splits on the heavier pairs
    splits = group.splits()
    print(f"  splits {splits}")
    assert splits[1] < splits[0] and splits[2] < splits[3]
    assert splits[1] == pytest.approx(splits[0] / 1.3, rel=1e-12)

    # Expect every link to pass the charge from VBL
    print(f"  link charges {group.charges()}, iterated {charges}")
    assert group.charges() == pytest.approx([group.charges()[0]] * 5, abs=1e-12)
    assert np.max(np.abs(levels - group.levels())) < 1e-9
    assert np.max(np.abs(charges - group.charges())) < 1e-9


def test_equal_lines_give_equal_line_results():
    scaled = Group.build(4, 1.8, lines=[25e-15] * 4)
    plain = Group.build(4, 1.8)
    print(f"\nlevels with 25 fF lines {scaled.levels()} and with unit lines {plain.levels()}")
    assert scaled.levels() == pytest.approx(plain.levels(), abs=1e-12)
    assert scaled.splits() == pytest.approx(plain.splits(), abs=1e-12)


@pytest.mark.parametrize("link", [1, 3])
def test_slower_link_shrinks_every_split(link):
    completeness = [2, 1, 1, 1, 2]
    completeness[link] = 0.7
    slow = Group.build(4, 1.0, completeness)
    full = Group.build(4, 1.0)
    print(f"\nlink {link} at f = 0.7: splits {slow.splits()} against {full.splits()}")
    assert np.all(slow.splits() < full.splits())


@pytest.mark.parametrize("completeness", [[2, 1, 1, 1, 2], [2, 0.8, 0.5, 0.8, 2], [1.5, 0.9, 0.3, 0.9, 1.5]])
def test_symmetric_links_give_symmetric_levels(completeness):
    levels = Group.build(4, 1.0, completeness).levels()
    print(f"\nf {completeness}: E(M) + E(N + 1 - M) = {levels + levels[::-1]}")
    assert levels + levels[::-1] == pytest.approx([1.0] * 4, abs=1e-12)


def test_symbolic_pair_count_against_iterated_map():
    print("\nsteady state for a symbolic N against the iterated map for N = 1 to 8")
    solution = uniform_steady_state()
    pairs, pair, line, top, inner, bottom = solution["symbols"]
    print(f"  E(M) = {solution['level']}")
    for rails, middle in ((2, 1), (1, 1), (1.6, 0.7)):
        for count in range(1, 9):
            completeness = [rails] + [middle] * (count - 1) + [rails]
            group = Group.build(count, 1.0, completeness)
            values = {pairs: count, top: rails, inner: middle, bottom: rails, VCC: 1}
            expected = [float(solution["level"].subs(values).subs(pair, m)) for m in range(1, count + 1)]
            levels, _ = iterated(group)
            assert np.max(np.abs(levels - expected)) < 1e-9, (count, rails, middle)
            assert float(solution["split"].subs(values)) == pytest.approx(group.splits()[0], abs=1e-9)
        print(f"  rails at {rails}, inner links at {middle}: N = 1 to 8 agree")


def test_design_table_of_incomplete_sharing():
    print("\nN = 4 with symbolic f and equal lines against the design's table")
    line = sp.Symbol("C", positive=True)
    completeness = sp.symbols("f_0:5", positive=True)
    solution = steady_state(4)
    equal = {sp.Symbol(f"C_{pair}", positive=True): line for pair in range(1, 5)}
    levels = [sp.simplify(solution[sp.Symbol(f"E_{pair}")].subs(equal)) for pair in range(1, 5)]

    # Compare with s = VCC / sum(1/f) and the level recurrence
    split = VCC / sum(1 / value for value in completeness)
    expected = [VCC - split / completeness[0]]
    for link in range(1, 4):
        expected.append(expected[-1] - split / completeness[link])
    for pair, (level, hand) in enumerate(zip(levels, expected), start=1):
        print(f"  E({pair}) - table = {sp.simplify(level - hand)}")
        assert sp.simplify(level - hand) == 0


def test_paper_expressions_against_model():
    print("\npaper's printed level and split against the model")
    for pairs in (4, 8):
        model = Group.build(pairs, 1.0).levels()
        paper = [float(paper_level(pairs, pair, 1)) for pair in range(1, pairs + 1)]
        print(f"  N = {pairs}: model {np.round(model, 4)}, paper {np.round(paper, 4)}")
        assert paper[0] + paper[-1] != pytest.approx(1.0)
        assert model[0] + model[-1] == pytest.approx(1.0)

    # Expect the paper's split from rails that only share
    sharing = Group.build(4, 1.0, [1.0] * 5)
    assert sharing.splits()[0] == pytest.approx(float(paper_split(4, 1)))
    assert sharing.levels() == pytest.approx([float(paper_level(4, pair, 1)) + 0.1 for pair in range(1, 5)])


def test_slowest_mode_against_hand_value():
    # The complete group of four decays as 1/2 + sqrt(2)/4, from its tridiagonal map
    modes = Group.build(4, 1.0).modes()
    print(f"\nmodes {modes} against (2 + sqrt 2) / 4 = {(2 + 2 ** 0.5) / 4:.6f}")
    assert abs(modes[0]) == pytest.approx((2 + 2 ** 0.5) / 4, abs=1e-12)
    assert sorted(np.abs(modes[1:])) == pytest.approx([0, (2 - 2 ** 0.5) / 4, 0.5], abs=1e-12)


@pytest.mark.parametrize("completeness", [[2, 1, 1, 1, 2], [1, 1, 1, 1, 1], [2, 1, 0.55, 1, 2]])
def test_wake_up_counts(completeness):
    wake = Group.build(4, 1.8, completeness).wake_up()
    print(f"\nf {completeness}: {wake}")
    assert abs(wake.level_reads - wake.level_reads_mode) <= 1
    assert abs(wake.split_reads - wake.split_reads_mode) <= 1
    assert 15 <= wake.level_reads <= 35
    assert wake.split_reads < wake.level_reads


def first_read_within(group: Group, pair: int) -> int:
    target = group.levels()[pair]
    for read, state in enumerate(group.iterate(200)):
        if abs(state[pair] - target) <= 0.1 * abs(target):
            return read
    raise AssertionError(f"pair {pair + 1} never came within 10%")


@pytest.mark.parametrize("completeness, lines", [
    ([2, 0.9, 0.6, 1, 1.5], [1.0, 1.2, 1.4, 1.1]),
    ([1.5, 1, 0.6, 0.9, 2], [1.1, 1.4, 1.2, 1.0]),
])
def test_wake_up_waits_for_the_latest_pair(completeness, lines):
    group = Group.build(4, 1.0, completeness, lines)
    firsts = [first_read_within(group, pair) for pair in range(4)]
    wake = group.wake_up()
    print(f"\nf {completeness}: pairs come within 10% after {firsts} reads, {wake}")
    assert wake.level_reads == max(firsts)
    assert abs(wake.level_reads_mode - max(firsts)) <= 1


def test_split_that_never_passes_the_floor():
    group = Group.build(4, 1.0, [0.2, 0.2, 0.2, 0.2, 0.2])
    wake = group.wake_up()
    print(f"\nsteady split {group.splits()[0]:.4f} under the floor {group.split_floor():.4f}: {wake}")
    assert wake.split_reads is None and wake.split_reads_mode is None


@pytest.mark.parametrize("flags", [[[True, False], [False, True], [False, False]],
                                   [[False, True], [True, False], [False, False]]])
def test_held_after_takes_the_latest_element(flags):
    reads = held_after([np.array(row) for row in flags])
    print(f"\nflags {flags}: held after {reads}")
    assert reads == 2


def first_read_above(group: Group) -> int | None:
    """Read after which every split stays above the floor, counted without the model's own count."""
    floor = group.split_floor()
    states = group.iterate(2000)
    above = [bool(np.all(group.splits(state) > floor)) for state in states[:-1]]
    if not above[-1]:
        return None
    return len(above) - above[::-1].index(False) + 1 if False in above else 1


def middle_link_at_floor(lines) -> float:
    """f of the middle link that puts the least steady split on the floor, by bisection."""
    low, high = 1e-3, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        group = Group.build(4, 1.0, [2, 1, middle, 1, 2], lines)
        low, high = (middle, high) if min(group.splits()) < group.split_floor() else (low, middle)
    return (low + high) / 2


@pytest.mark.parametrize("factor, expected", [(0.99, "never"), (1.01, "some")])
def test_split_floor_reached_from_above(factor, expected):
    # Let the splits settle just under or over the floor, pair 1's from above
    lines = [30.0, 26.7, 23.3, 20.0]
    group = Group.build(4, 1.0, [2, 1, factor * middle_link_at_floor(lines), 1, 2], lines)
    wake = group.wake_up()
    reference = first_read_above(group)
    first = group.splits(group.iterate(1)[0])
    print(f"\nfirst read's split of pair 1 {first[0]:.5f} V, least steady split {min(group.splits()):.5f} V, "
          f"floor {group.split_floor():.5f} V: {wake}, counted apart {reference}")
    assert first[0] > group.splits()[0]
    assert wake.split_reads == reference
    if expected == "never":
        assert wake.split_reads is None and wake.split_reads_mode is None
    else:
        assert wake.split_reads is not None and abs(wake.split_reads - wake.split_reads_mode) <= 1


def test_completeness_of_unequal_lines():
    # Give pair 1 lines of 30 fF and pair 2 lines of 60 fF
    values = links.completeness([1e-6, 1e-6, 1e-6], [30e-15, 60e-15], 20e-9)
    print(f"\nf {values} against 2 (1 - e^-2/3), 1 - e^-1 and 2 (1 - e^-1/3)")
    assert values == pytest.approx([2 * (1 - np.exp(-2 / 3)), 1 - np.exp(-1), 2 * (1 - np.exp(-1 / 3))], rel=1e-12)


def test_halfway_ends_against_hand_values():
    # Leave the middle link at f = 0.75, so that half of its start difference remains halfway
    group = Group.build(2, 1.0, [2.0, 0.75, 2.0], [1.0, 3.0])
    levels = group.levels()
    ends = links.halfway(group)
    meeting = (levels[0] + 3 * levels[1]) / 4
    difference = 0.5 * (levels[0] - levels[1])
    print(f"\nlevels {levels}, ends {ends}")
    assert ends[1] == pytest.approx((meeting + difference * 3 / 4, meeting - difference / 4), abs=1e-12)
    assert ends[0] == pytest.approx((1.0, 1.0 - links.SMALLEST_DIFFERENCE), abs=1e-12)
    assert ends[2] == pytest.approx((links.SMALLEST_DIFFERENCE, 0.0), abs=1e-12)


def test_completeness_against_hand_values():
    # Give each link a time constant equal to the word-line time
    values = links.completeness([1e-6, 2e-6, 1e-6], [50e-15, 50e-15], 50e-9)
    print(f"\nf {values} against 2 (1 - 1/e), 1 - 1/e**4 and 2 (1 - 1/e)")
    assert values == pytest.approx([2 * (1 - np.exp(-1)), 1 - np.exp(-4), 2 * (1 - np.exp(-1))], rel=1e-12)


class Oscillating:
    """A runner whose middle link swings between two conductances forever."""

    def __init__(self):
        self.calls = 0

    def __call__(self, kit_name, corner, levels, ends, folder, view, root):
        self.calls += 1
        middle = 1e-6 if self.calls % 2 else 1e-4
        return links.LinkRun(tuple(levels), tuple(ends), (1e-3, 1e-4, middle, 1e-4, 1e-3), (50e-15,) * 4)


def test_iteration_that_never_settles(tmp_path):
    print("\na runner whose middle link swings between 1 uS and 100 uS")
    runner = Oscillating()
    with pytest.raises(ModelError, match="did not converge in 6 runs"):
        links.solve("sg13g2", "tt", 4, 12, tmp_path, limit=6, runner=runner)
    print(f"  stopped after {runner.calls} runs")
    assert runner.calls == 6


def steady(kit_name, corner, levels, ends, folder, view, root):
    return links.LinkRun(tuple(levels), tuple(ends), (1e-3, 1e-4, 3e-6, 1e-4, 1e-3), (50e-15,) * 4)


def test_iteration_that_settles_on_its_last_run(tmp_path):
    print("\na runner that settles on its second run, with a limit of 2 runs and of 1 run")
    assert links.solve("sg13g2", "tt", 4, 12, tmp_path, limit=2, runner=steady).runs == 2
    with pytest.raises(ModelError, match="did not converge in 1 runs"):
        links.solve("sg13g2", "tt", 4, 12, tmp_path, limit=1, runner=steady)


def test_iteration_that_settles(tmp_path):
    result = links.solve("sg13g2", "tt", 4, 12, tmp_path, runner=steady)
    expected = links.completeness([1e-3, 1e-4, 3e-6, 1e-4, 1e-3], [50e-15] * 4, 12e-9)
    print(f"\nsolved in {result.runs} runs: f {result.group.completeness}")
    assert result.group.completeness == pytest.approx(expected, rel=1e-12)


PRINTOUT = """link0 = 1.000000e-04
link1 = 2.000000e-05
link2 = 3.000000e-06
line1 = 4.000000e-14
partner1 = 4.200000e-14
line2 = 6.000000e-14
partner2 = 6.000000e-14
"""
LEVELS = [1.2, 0.6]
ENDS = [(1.8, 1.2), (1.2, 0.6), (0.6, 0.0)]


def test_run_printout_read():
    run = links.read_run(PRINTOUT, LEVELS, ENDS)
    print(f"\nconductance {run.conductance}, lines {run.lines}")
    assert run.conductance == pytest.approx((1e-4 / 0.6, 2e-5 / 0.6, 3e-6 / 0.6))
    assert run.lines == pytest.approx((4.1e-14, 6e-14))


@pytest.mark.parametrize("printout, message", [
    (PRINTOUT.replace("link2 = 3.000000e-06\n", ""), "printed no link2"),
    (PRINTOUT[:40], "printed no"),
    (PRINTOUT.replace("link1 = 2.000000e-05", "link1 = -2.000000e-05"), "link 1 passes"),
    (PRINTOUT.replace("link1 = 2.000000e-05", "link1 = 0.000000e+00"), "link 1 passes"),
    (PRINTOUT.replace("partner2 = 6.000000e-14", "partner2 = -6.000000e-14"), "pair 2"),
    (PRINTOUT + "link0 = 1.0e-04\n", "twice"),
    ("", "printed no"),
])
def test_garbled_run_printout(printout, message):
    print(f"\nexpecting '{message}'")
    with pytest.raises(ModelError, match=message):
        links.read_run(printout, LEVELS, ENDS)


def test_run_printout_with_wrong_ends():
    print("\ntwo link ends for three links, and a link with no voltage across it")
    with pytest.raises(ModelError, match="got end levels for 2"):
        links.read_run(PRINTOUT, LEVELS, ENDS[:2])
    with pytest.raises(ModelError, match="link 1 passes"):
        links.read_run(PRINTOUT, LEVELS, [ENDS[0], (0.6, 0.6), ENDS[2]])


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the corners"),
    ("[[corner]\nname = 'tt'\n", "cannot read the corners"),
    ("[[corner]]\nname = 'tt'\nprocess = 'tt'\ntemp = 27\n", "lacks process, vdd or temp"),
    ("[[corner]]\nname = 'ss_cold'\nprocess = 'ss'\nvdd = 1.62\ntemp = -40\n", "no corner 'tt'"),
])
def test_bad_limits_file(tmp_path, text, message):
    (tmp_path / "signoff").mkdir()
    if text is not None:
        (tmp_path / "signoff" / "crrom_sky130.limits.toml").write_text(text)
    print(f"\nexpecting '{message}'")
    with pytest.raises(ModelError, match=message):
        links.read_corner("sky130", "tt", tmp_path)


def test_missing_netlists(tmp_path):
    print("\nno extracted netlists under an empty root")
    (tmp_path / "signoff").mkdir()
    with pytest.raises(ModelError, match="run make extracted"):
        links.netlist_files("sky130", 4, "extracted", tmp_path)


def test_command_prints_the_table(capsys):
    assert main(["--pairs", "4", "--vcc", "1.8"]) == 0
    out = capsys.readouterr().out
    print(out)
    for pair, level, fraction in ((1, 1.575, 0.875), (2, 1.125, 0.625), (3, 0.675, 0.375), (4, 0.225, 0.125)):
        assert f"{pair:<4}  {level:9.4f}  {fraction:11.4f}     0.4500       0.2500" in out
    assert "charge from VBL per read: 0.1250 C VCC" in out
    assert "single-ended group of 4 lines: 4.0000 C VCC^2 with every line discharged, 2.0000 C VCC^2" in out
    assert "paper's comparison: 1/N = 0.2500 C VCC^2 against N = 4.0000 C VCC^2" in out
    assert "slowest mode: 0.8536 a read" in out


def test_command_prints_charge_and_energy(capsys):
    # Sum 1 / (f C_s) over the links: 1/40 + 1/24 + 1/15 + 1/24 + 1/40 = 0.2 per fF
    assert main(["--pairs", "4", "--vcc", "1.8", "--completeness", "2,1,0.5,1,2", "--line-ff", "40,60,60,40"]) == 0
    out = capsys.readouterr().out
    print(out)
    charge = 1.8 / 0.2
    assert f"with C the mean line of 50.00 fF: {charge:.2f} fC and {charge * 1.8:.2f} fJ" in out
    assert f"charge from VBL per read: {charge / (50 * 1.8):.4f} C VCC" in out


@pytest.mark.parametrize("arguments, message", [
    (["--pairs", "0"], "from 1 to 64"),
    (["--pairs", "-3"], "from 1 to 64"),
    (["--pairs", "65"], "from 1 to 64"),
    (["--pairs", "4", "--vcc", "10.01"], "at most 10"),
    (["--pairs", "4", "--completeness", "2,1,0.00000099,1,2"], "link 2 is an inner link"),
    (["--pairs", "4", "--line-ff", "1,1000.1,1,1"], "more than 1000 times"),
    (["--pairs", "4", "--line-ff", "25,x,25,25"], "not a number"),
    (["--pairs", "4", "--kit", "sg13g2", "--word-line-ns", "fast"], "not a number"),
    (["--pairs", "4", "--kit", "sg13g2", "--word-line-ns", "12", "--completeness", "2,1,1,1,2"], "exclude"),
    (["--pairs", "4", "--kit", "sg13g2", "--word-line-ns", "12", "--vcc", "1.2"], "exclude"),
    (["--pairs", "4", "--kit", "sg13g2", "--word-line-ns", "12", "--line-ff", "25,25,25"], "need 4 line"),
    (["--pairs", "4", "--kit", "sg13g2", "--word-line-ns", "12", "--wire-ff", "-1"], "0 or more"),
    (["--pairs", "4", "--kit", "sg13g2", "--word-line-ns", "12", "--run-folder", "/dev/null/runs"],
     "cannot write the run folder"),
    (["--pairs", "4", "--corner", "ss_cold"], "--corner needs --kit"),
    (["--pairs", "4", "--wire-ff", "20"], "--wire-ff needs --kit"),
    (["--pairs", "four"], "not a whole number"),
    (["--pairs", "4", "--vcc", "high"], "not a number"),
    (["--pairs", "4", "--vcc", "0"], "VCC must be a positive"),
    (["--pairs", "4", "--completeness", "2,1,1,1"], "need 5 completeness values, got 4"),
    (["--pairs", "4", "--completeness", "2,1,1,1,2,1"], "need 5 completeness values, got 6"),
    (["--pairs", "4", "--completeness", "2,1.0001,1,1,2"], "link 1 is an inner link"),
    (["--pairs", "4", "--completeness", "2,1,1,1,2.0001"], "link 4 is a rail link"),
    (["--pairs", "4", "--completeness", "0,1,1,1,2"], "link 0 is a rail link"),
    (["--pairs", "4", "--completeness", "2,1,-0.1,1,2"], "link 2 is an inner link"),
    (["--pairs", "4", "--completeness", "2,1,x,1,2"], "not a number"),
    (["--pairs", "4", "--line-ff", "25,25,25"], "need 4 line capacitances, got 3"),
    (["--pairs", "4", "--line-ff", "25,25,0,25"], "pair 3 must be positive"),
    (["--pairs", "4", "--line-ff", "25,-1,25,25"], "pair 2 must be positive"),
    (["--pairs", "4", "--line-ff", "25,25,nan,25"], "not a finite number"),
    (["--pairs", "4", "--kit", "nokit", "--word-line-ns", "12"], "unknown kit 'nokit'"),
    (["--pairs", "4", "--kit", "sg13g2"], "needs --word-line-ns"),
    (["--pairs", "4", "--kit", "sg13g2", "--word-line-ns", "0"], "word-line time must be a positive"),
    (["--pairs", "3", "--kit", "sg13g2", "--word-line-ns", "12"], "even pair count"),
    (["--pairs", "4", "--kit", "sg13g2", "--corner", "nocorner", "--word-line-ns", "12"], "no corner 'nocorner'"),
    (["--pairs", "4", "--word-line-ns", "12"], "needs --kit"),
])
def test_bad_input(arguments, message, capsys):
    print(f"\n{' '.join(arguments)}: expecting '{message}'")
    with pytest.raises(SystemExit) as stop:
        main(arguments)
    error = capsys.readouterr().err
    print(f"  {error.strip().splitlines()[-1]}")
    assert stop.value.code != 0
    assert message in error


def test_limits_just_inside_are_taken():
    group = Group.build(4, 1.0, [2.0, 1.0, 1e-6, 1.0, 2.0], [1e-18] * 4)
    print(f"\nrails at 2, inner links at 1 and 1e-6, lines of 1e-18: splits {group.splits()}")
    assert np.all(group.splits() > 0)

"""Charge-recycling ladder."""
from __future__ import annotations

import math
from dataclasses import dataclass
from functools import cached_property, lru_cache

import numpy as np
import sympy as sp

VCC = sp.Symbol("VCC", positive=True)
READ_LIMIT = 100_000
SETTLED = 1e-6
SLOW_SHARE = 0.95
MOST_PAIRS = 64
MOST_VCC = 10.0
LEAST_COMPLETENESS = 1e-6
LINE_SPREAD = 1000.0
LEVEL_BAND = 0.1
SPLIT_FLOOR = 0.6


class ModelError(ValueError):
    """An input that the model cannot take, or a result that it cannot reach."""


@lru_cache(maxsize=None)
def meeting_charge() -> tuple[tuple[sp.Symbol, ...], sp.Expr]:
    """Charge that leaves line a for line b when the two are joined until they meet."""
    first, second = sp.symbols("C_a C_b", positive=True)
    first_volts, second_volts, final = sp.symbols("V_a V_b V_f")

    # Conserve the charge of the two lines
    meeting = sp.solve(sp.Eq(first * first_volts + second * second_volts, (first + second) * final), final)[0]
    return (first, second, first_volts, second_volts), sp.factor(first * (first_volts - meeting))


def shared(first, second, first_volts, second_volts) -> sp.Expr:
    names, charge = meeting_charge()
    return charge.subs(dict(zip(names, (first, second, first_volts, second_volts))))


def link_charges(levels, lines, completeness, vcc) -> list[sp.Expr]:
    """Charge that each link passes downward in one evaluate, from the equalized levels.

    Link 0 joins VBL to the high line of pair 1, link M the low line of pair M
    to the high line of pair M + 1, and link N the low line of pair N to
    ground. A rail counts as a line of the same capacitance as the line that
    it joins, so a rail link that charges its line fully has f = 2.
    """
    pairs = len(levels)
    charges = [completeness[0] * shared(lines[0], lines[0], vcc, levels[0])]
    for link in range(1, pairs):
        charges.append(completeness[link] * shared(lines[link - 1], lines[link], levels[link - 1], levels[link]))
    charges.append(completeness[pairs] * shared(lines[-1], lines[-1], levels[-1], 0))
    return charges


def cycle(levels, lines, completeness, vcc) -> tuple[list[sp.Expr], list[sp.Expr], list[sp.Expr]]:
    """One read: the lines after evaluate, and each pair's level after equalize."""
    charges = link_charges(levels, lines, completeness, vcc)
    high = [level + charges[pair] / lines[pair] for pair, level in enumerate(levels)]
    low = [level - charges[pair + 1] / lines[pair] for pair, level in enumerate(levels)]

    # Equalize each pair by conserving its charge
    mean = sp.Symbol("E_eq")
    equalized = []
    for pair, line in enumerate(lines):
        balance = sp.Eq(line * high[pair] + line * low[pair], 2 * line * mean)
        equalized.append(sp.expand(sp.solve(balance, mean)[0]))
    return high, low, equalized


def group_symbols(pairs: int):
    """Levels E_1 to E_N, line capacitances C_1 to C_N and completeness f_0 to f_N."""
    levels = sp.symbols(f"E_1:{pairs + 1}")
    lines = sp.symbols(f"C_1:{pairs + 1}", positive=True)
    completeness = sp.symbols(f"f_0:{pairs + 1}", positive=True)
    return list(levels), list(lines), list(completeness)


def steady_state(pairs: int) -> dict[sp.Symbol, sp.Expr]:
    """The equalized levels that one read leaves unchanged, for any f and C."""
    levels, lines, completeness = group_symbols(pairs)
    _, _, equalized = cycle(levels, lines, completeness, VCC)
    solution = sp.solve([sp.Eq(after, before) for after, before in zip(equalized, levels)], levels, dict=True)
    if len(solution) != 1:
        raise ModelError(f"the steady state of {pairs} pairs has {len(solution)} solutions")
    return {level: sp.simplify(value) for level, value in solution[0].items()}


def uniform_steady_state() -> dict[str, sp.Expr]:
    """Steady state for a symbolic pair count N, with equal lines and equal inner links.

    Every link passes the same charge q in steady state, since each pair's
    charge returns to its start. The levels then follow from the link
    equations, as a recurrence down the ladder that the bottom rail closes.
    """
    pairs, pair, read = sp.symbols("N M n", positive=True, integer=True)
    line, charge = sp.symbols("C q", positive=True)
    top, inner, bottom = sp.symbols("f_top f_inner f_bottom", positive=True)
    level = sp.Function("E")

    # Solve the top rail for the first level
    first = sp.Symbol("E_first")
    first_level = sp.solve(sp.Eq(top * shared(line, line, VCC, first), charge), first)[0]

    # Walk down the inner links
    step = sp.solve(sp.Eq(inner * shared(line, line, level(read), level(read + 1)), charge), level(read + 1))[0]
    walk = sp.rsolve(level(read + 1) - step, level(read), {level(1): first_level})

    # Close the ladder at the bottom rail
    last = walk.subs(read, pairs)
    closing = sp.solve(sp.Eq(bottom * shared(line, line, last, 0), charge), charge)[0]
    levels = sp.simplify(walk.subs(read, pair).subs(charge, closing))
    return {
        "level": levels,
        "split": sp.simplify(2 * closing / line),
        "charge": sp.simplify(closing),
        "energy": sp.simplify(closing * VCC),
        "symbols": (pairs, pair, line, top, inner, bottom),
    }


@lru_cache(maxsize=None)
def read_map(pairs: int):
    """The read map and the link charges of N pairs, as numeric functions of C, f and VCC."""
    levels, lines, completeness = group_symbols(pairs)
    _, _, equalized = cycle(levels, lines, completeness, VCC)
    charges = [sp.expand(charge) for charge in link_charges(levels, lines, completeness, VCC)]
    matrix, offset = sp.linear_eq_to_matrix(equalized, levels)
    charge_matrix, charge_offset = sp.linear_eq_to_matrix(charges, levels)
    return sp.lambdify([*lines, *completeness, VCC], [matrix, -offset, charge_matrix, -charge_offset], "numpy")


def paper_level(pairs, pair, vcc=VCC):
    """Equalized level printed in A Low Power Charge-Recycling ROM Architecture, section 2.1."""
    return sp.Rational(2 * pairs - 2 * pair + 1, 2 * pairs + 2) * vcc


def paper_split(pairs, vcc=VCC):
    """Split printed in A Low Power Charge-Recycling ROM Architecture, section 2.1."""
    return vcc / (pairs + 1)


def complete(pairs: int) -> list[float]:
    """Completeness of a group whose links all finish, with rails that charge fully."""
    return [2.0] + [1.0] * (pairs - 1) + [2.0]


def check_pairs(pairs) -> None:
    if isinstance(pairs, bool) or not isinstance(pairs, int) or not 1 <= pairs <= MOST_PAIRS:
        raise ModelError(f"the pair count must be a whole number from 1 to {MOST_PAIRS}, got {pairs!r}")


def check_inputs(pairs, vcc, completeness, lines) -> None:
    check_pairs(pairs)
    if not (isinstance(vcc, (int, float)) and math.isfinite(vcc) and 0 < vcc <= MOST_VCC):
        raise ModelError(f"VCC must be a positive number of volts, at most {MOST_VCC:g}, got {vcc!r}")
    if len(completeness) != pairs + 1:
        raise ModelError(f"{pairs} pairs have {pairs + 1} links, so they need {pairs + 1} completeness "
                         f"values, got {len(completeness)}")
    if len(lines) != pairs:
        raise ModelError(f"{pairs} pairs need {pairs} line capacitances, got {len(lines)}")
    for link, value in enumerate(completeness):
        rail = link in (0, pairs)
        most = 2.0 if rail else 1.0
        if not (isinstance(value, (int, float)) and math.isfinite(value) and LEAST_COMPLETENESS <= value <= most):
            kind = "a rail" if rail else "an inner"
            raise ModelError(f"link {link} is {kind} link, so its completeness must lie from "
                             f"{LEAST_COMPLETENESS:g} to {most:g}, got {value!r}")
    for pair, value in enumerate(lines, start=1):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ModelError(f"the line capacitance of pair {pair} must be positive, got {value!r}")
    if max(lines) > LINE_SPREAD * min(lines):
        raise ModelError(f"the largest line capacitance is more than {LINE_SPREAD:g} times the least: "
                         f"{max(lines):g} against {min(lines):g}")


@dataclass(frozen=True)
class WakeUp:
    """Reads from lines at ground, counted by iteration and from the slowest mode."""

    level_reads: int | None
    level_reads_mode: int | None
    split_reads: int | None
    split_reads_mode: int | None


@dataclass(frozen=True)
class Group:
    """A group of pairs with numbers for every input.

    lines holds the line capacitance of each pair in any unit; charge and
    energy come out in units of the mean line capacitance.
    """

    pairs: int
    vcc: float
    completeness: tuple[float, ...]
    lines: tuple[float, ...]

    @classmethod
    def build(cls, pairs, vcc=1.0, completeness=None, lines=None) -> "Group":
        check_pairs(pairs)
        completeness = complete(pairs) if completeness is None else list(completeness)
        lines = [1.0] * pairs if lines is None else list(lines)
        check_inputs(pairs, vcc, completeness, lines)
        return cls(pairs, float(vcc), tuple(float(v) for v in completeness), tuple(float(v) for v in lines))

    @property
    def mean_line(self) -> float:
        return sum(self.lines) / self.pairs

    @cached_property
    def maps(self) -> tuple[np.ndarray, np.ndarray, np.ndarray, np.ndarray]:
        values = read_map(self.pairs)(*self.lines, *self.completeness, self.vcc)
        return tuple(np.array(value, dtype=float).reshape(shape) for value, shape in
                     zip(values, [(self.pairs, self.pairs), (self.pairs,), (self.pairs + 1, self.pairs),
                                  (self.pairs + 1,)]))

    def matrices(self) -> tuple[np.ndarray, np.ndarray]:
        """The read as a linear map of the levels: next = A levels + b."""
        return self.maps[0], self.maps[1]

    def charge_matrices(self) -> tuple[np.ndarray, np.ndarray]:
        """Each link's charge as a linear map of the levels."""
        return self.maps[2], self.maps[3]

    def levels(self) -> np.ndarray:
        matrix, offset = self.matrices()
        try:
            return np.linalg.solve(np.eye(self.pairs) - matrix, offset)
        except np.linalg.LinAlgError as error:
            raise ModelError(f"the steady state cannot be solved: {error}") from None

    def charges(self, levels=None) -> np.ndarray:
        """Charge passed by every link in one read, in the unit of lines times volts."""
        matrix, offset = self.charge_matrices()
        return matrix @ (self.levels() if levels is None else levels) + offset

    def splits(self, levels=None) -> np.ndarray:
        charges = self.charges(levels)
        return (charges[:-1] + charges[1:]) / np.array(self.lines)

    def vbl_charge(self) -> float:
        """Charge from VBL per read, in units of C VCC with C the mean line."""
        return self.charges()[0] / (self.mean_line * self.vcc)

    def energy(self) -> float:
        """Bit-line energy from VBL per read, in units of C VCC squared."""
        return self.vbl_charge()

    def single_ended_energy(self) -> float:
        """A precharged group of N lines that all discharge, in units of C VCC squared."""
        return float(self.pairs)

    def modes(self) -> np.ndarray:
        """Decay factors of the read map, slowest first."""
        matrix, _ = self.matrices()
        values = np.linalg.eigvals(matrix)
        return np.array(sorted(values, key=abs, reverse=True))

    def iterate(self, reads: int, start=None) -> list[np.ndarray]:
        matrix, offset = self.matrices()
        state = np.zeros(self.pairs) if start is None else np.array(start, dtype=float)
        states = [state]
        for _ in range(reads):
            state = matrix @ state + offset
            states.append(state)
        return states

    def split_floor(self) -> float:
        return SPLIT_FLOOR * self.vcc / (self.pairs + 1)

    def wake_up(self) -> WakeUp:
        """Reads from ground until every level stays within 10% and every split stays above the floor.

        Each count is found twice: by iterating the read, and from the
        slowest modes alone, which are those within 5% of the slowest.
        """
        matrix, offset = self.matrices()
        charge_matrix, _ = self.charge_matrices()
        target = self.levels()
        lines = np.array(self.lines)
        band = LEVEL_BAND * np.abs(target)
        margin = self.splits(target) - self.split_floor()
        scales = [float(np.min(band)), *(abs(float(value)) for value in margin if value != 0)]
        small = SETTLED * min(scales)

        # Split error of read n follows the level error before it
        def split_error(level_error):
            charges = charge_matrix @ level_error
            return (charges[:-1] + charges[1:]) / lines

        # Iterate the read from ground
        state = np.zeros(self.pairs)
        errors = [state - target]
        while np.max(np.abs(errors[-1])) > small:
            if len(errors) > READ_LIMIT:
                raise ModelError(f"the ladder is not within {small:.3g} V of its steady state after "
                                 f"{READ_LIMIT} reads")
            state = matrix @ state + offset
            errors.append(state - target)

        # Keep only the slowest modes
        values, vectors = np.linalg.eig(matrix)
        try:
            weights = np.linalg.solve(vectors, errors[0].astype(complex))
        except np.linalg.LinAlgError:
            raise ModelError("the read map has too few independent modes to split the start into") from None
        slowest = np.abs(values) >= SLOW_SHARE * np.max(np.abs(values))
        modes = []
        for read in range(len(errors)):
            modes.append(np.real(vectors[:, slowest] @ (weights[slowest] * values[slowest] ** read)))

        # Count both ways
        counts = []
        for sequence in (errors, modes):
            counts.append(held_after([np.abs(error) > band for error in sequence]))
            if np.any(margin <= 0):
                counts.append(None)
            else:
                splits = [split_error(error) <= -margin for error in sequence[:-1]]
                counts.append(held_after(splits) + 1)
        return WakeUp(counts[0], counts[2], counts[1], counts[3])


def held_after(outside: list[np.ndarray]) -> int:
    """Index after the last element that has a flag set, or 0 if none has."""
    last = -1
    for read, flags in enumerate(outside):
        if np.any(flags):
            last = read
    return last + 1

"""Pair levels of the ladder model."""
from __future__ import annotations

from .raw import MeasureError

# Equalized levels of pairs 1 to 4 as fractions of VCC
# These are the ladder model's levels from python -m birail.model --pairs 4
# --kit KIT --corner C --word-line-ns 12 at commit 03873af, rounded to three
# places. The tt and ss_cold rows are the same as at commit 1642b89.
LEVELS = {
    ("sky130", "tt"): (0.846, 0.596, 0.396, 0.146),
    ("sky130", "ss_cold"): (0.854, 0.619, 0.369, 0.136),
    ("sky130", "ff_hot"): (0.848, 0.600, 0.398, 0.147),
    ("sg13g2", "tt"): (0.858, 0.609, 0.394, 0.143),
    ("sg13g2", "ss_cold"): (0.869, 0.639, 0.363, 0.132),
    ("sg13g2", "ff_hot"): (0.859, 0.609, 0.393, 0.143),
}


def pair_levels(kit_name: str, corner: str) -> tuple[float, float, float, float]:
    """Levels of pairs 1 to 4 as fractions of VCC, or a MeasureError for a corner the table lacks."""
    try:
        return LEVELS[(kit_name, corner)]
    except KeyError:
        corners = [name for kit, name in LEVELS if kit == kit_name]
        known = f"only at {', '.join(corners[:-1])} and {corners[-1]}" if corners else "at no corner"
        raise MeasureError(f"the ladder model gives no pair levels for {kit_name} at {corner}, {known}, "
                           f"so the bench has no common mode there") from None

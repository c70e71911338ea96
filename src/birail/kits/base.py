"""Kit interface."""
from __future__ import annotations

import math
import os
from dataclasses import dataclass, field
from typing import Any, Callable
from decimal import Decimal
from pathlib import Path

# Hold ngspice to one thread
# ngspice starts two OpenMP threads whatever OMP_NUM_THREADS holds, unless its
# start-up file sets num_threads.
ONE_THREAD = "set num_threads=1"


class KitError(ValueError):
    """A kit, a rule or a layer that does not exist."""


@dataclass(frozen=True)
class Margin:
    """A rule value that no deck of the kit states, with the reason for it."""
    reason: str


@dataclass(frozen=True)
class Supply:
    low: float
    nominal: float
    high: float


@dataclass(frozen=True)
class Kit:
    name: str
    signoff_kit: str
    nmos: str
    pmos: str
    vcc: Supply
    spice_unit: str
    models: str
    model_section: str
    layers: dict[str, tuple[int, int]]
    rules: dict[str, float]
    minimum_width: dict[str, float] = field(default_factory=dict)
    minimum_length: dict[str, float] = field(default_factory=dict)
    grid: float = 0.005
    osdi: str = ""
    hdl21_mos: Callable[[str, Any, Any], Any] | None = None
    rule_decks: dict[str, str] = field(default_factory=dict)
    rule_sources: dict[str, str | Margin] = field(default_factory=dict)
    low_threshold: dict[str, str] = field(default_factory=dict)
    low_threshold_length: dict[str, float] = field(default_factory=dict)

    def layer(self, name: str) -> tuple[int, int]:
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"kit {self.name} has no layer '{name}'") from None

    def rule(self, name: str) -> float:
        try:
            return self.rules[name]
        except KeyError:
            raise KitError(f"kit {self.name} has no rule '{name}'") from None

    def device(self, kind: str, low_threshold: bool = False) -> str:
        if kind not in ("nmos", "pmos"):
            raise KitError(f"device kind '{kind}' is neither nmos nor pmos")
        if not low_threshold:
            return self.nmos if kind == "nmos" else self.pmos
        if kind not in self.low_threshold:
            raise KitError(f"kit {self.name} has no low-threshold {kind}")
        return self.low_threshold[kind]

    def transistor_models(self) -> dict[str, tuple[str, bool]]:
        """The kind and threshold of every transistor model that the project draws, by lower-case name."""
        table = {self.nmos.lower(): ("nmos", False), self.pmos.lower(): ("pmos", False)}
        table |= {model.lower(): (kind, True) for kind, model in self.low_threshold.items()}
        return table

    def snap(self, value: float) -> float:
        """Round a coordinate to the manufacturing grid."""
        steps = round(value / self.grid)
        return round(steps * self.grid, 6)

    def spice_size(self, microns: float):
        """A size in the units that the kit's models take, for Hdl21."""
        import hdl21 as h

        value = Decimal(str(round(microns, 6)))
        if self.spice_unit == "um":
            return value
        if self.spice_unit == "m":
            return h.Prefixed(number=value, prefix=h.Prefix.MICRO)
        raise KitError(f"kit {self.name} has an unknown size unit '{self.spice_unit}'")

    def mos(self, kind: str, width: float, length: float, low_threshold: bool = False):
        """An Hdl21 transistor of the kit's own device module, ready to connect."""
        self.device(kind, low_threshold)
        self.check_size(kind, width, length, low_threshold)
        return self.hdl21_mos(kind, self.spice_size(width), self.spice_size(length), low_threshold)

    def check_size(self, kind: str, width: float, length: float, low_threshold: bool = False) -> None:
        for value in (width, length):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise KitError(f"{kind} width and length must be finite numbers in um, got {width!r} and {length!r}")
        least_length = self.low_threshold_length[kind] if low_threshold else self.minimum_length[kind]
        if width < self.minimum_width[kind]:
            raise KitError(f"{kind} width {width} um is under the kit minimum {self.minimum_width[kind]} um")
        if length < least_length:
            raise KitError(f"{kind} length {length} um is under the kit minimum {least_length} um")

    def model_lines(self, process: str) -> list[str]:
        """The deck lines that load the kit's transistor models at a process corner."""
        if process not in ("tt", "ss", "ff", "sf", "fs"):
            raise KitError(f"process corner '{process}' is none of tt, ss, ff, sf and fs")
        library = self.pdk_root / self.models
        if not library.is_file():
            raise KitError(f"kit {self.name} has no model library at {library}")
        return [f".lib {library} {self.model_section.format(process=process)}"]

    def spice_init(self) -> list[str]:
        """The .spiceinit lines of a run on one thread, with the kit's compiled models if it has any."""
        if not self.osdi:
            return [ONE_THREAD]
        folder = self.pdk_root / self.osdi
        files = sorted(folder.glob("*.osdi"))
        if not files:
            raise KitError(f"kit {self.name} has no compiled models in {folder}")
        return [ONE_THREAD, *(f"osdi '{path}'" for path in files)]

    @property
    def pdk_root(self) -> Path:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set, so the kit's files cannot be found")
        return Path(root)

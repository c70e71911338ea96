"""Process kits."""
from .base import Kit, KitError, Margin, Supply


def known_kits() -> list[str]:
    return ["sky130", "sg13g2"]


def get_kit(name: str) -> Kit:
    """The kit of this name."""
    if name == "sky130":
        from .sky130 import KIT
        return KIT
    if name == "sg13g2":
        from .sg13g2 import KIT
        return KIT
    raise KitError(f"unknown kit '{name}'; the known kits are {', '.join(known_kits())}")


__all__ = ["Kit", "KitError", "Margin", "Supply", "get_kit", "known_kits"]

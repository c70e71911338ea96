"""Array tile check against its content."""
from __future__ import annotations

from collections import Counter

from ..primitives.array_tile import PAIR_KINDS
from .netlist_check import BODY_NETS, GATE_NETS, Device, NetlistError

Entry = tuple[str, frozenset, str, str]


def expected_devices(words: tuple[int, ...], equalizers: list[list[str]]) -> Counter:
    """Every device that a tile of these words must hold, as kind, channel, gate and body.

    Device A of a cell joins the pair's high line to the link above and
    device B its low line to the link below. Data 1 makes BL the high line.
    The link above pair 1 is VBL and the link below the last pair is VSS.
    equalizers gives the kinds of each pair's equalizer devices.
    """
    pairs = len(PAIR_KINDS)
    if len(words) != 2:
        raise NetlistError(f"a tile holds two rows, got {len(words)} words")
    if len(equalizers) != pairs:
        raise NetlistError(f"a tile has {pairs} equalizers, got {len(equalizers)}")
    expected: Counter = Counter()
    for row, word in enumerate(words):
        if isinstance(word, bool) or not isinstance(word, int) or not 0 <= word < 1 << pairs:
            raise NetlistError(f"a word of the tile is 0 to {(1 << pairs) - 1}, got {word!r}")
        links = ["VBL", *(f"ROW{row}_LINK{link}" for link in range(1, pairs)), "VSS"]
        for pair in range(1, pairs + 1):
            data = (word >> (pair - 1)) & 1
            high, low = (f"BL{pair}", f"BLB{pair}") if data else (f"BLB{pair}", f"BL{pair}")
            kind = PAIR_KINDS[pair - 1]
            for each in (["nmos", "pmos"] if kind == "link" else [kind]):
                gate = f"{GATE_NETS['cell_pair'][each]}{row}"
                expected[(each, frozenset((high, links[pair - 1])), gate, BODY_NETS[each])] += 1
                expected[(each, frozenset((low, links[pair])), gate, BODY_NETS[each])] += 1
    for pair, kinds in enumerate(equalizers, start=1):
        for each in kinds:
            gate = GATE_NETS["equalizer"][each]
            expected[(each, frozenset((f"BL{pair}", f"BLB{pair}")), gate, BODY_NETS[each])] += 1
    return expected


def describe(entry: Entry) -> str:
    kind, channel, gate, body = entry
    ends = sorted(channel)
    return f"{kind} from {ends[0]} to {ends[-1]} on {gate}, body {body}"


def tile_problems(devices: list[Device], words: tuple[int, ...], equalizers: list[list[str]],
                  sizes: dict[str, tuple[float, float]]) -> list[str]:
    """How a tile's flat device list departs from its content.

    sizes gives the width and length in um of the cell devices and the
    equalizer devices, under the keys "cell" and "equalizer".
    """
    if not devices:
        return ["no devices"]
    expected = expected_devices(words, equalizers)
    found: Counter = Counter()
    problems = []
    for device in devices:
        entry = (device.kind, frozenset(device.channel), device.gate, device.body)
        found[entry] += 1
        role = "equalizer" if device.gate in ("EQ", "EQB") else "cell"
        width, length = sizes[role]
        if (device.width, device.length) != (width, length):
            problems.append(f"{device.name} is {device.width} / {device.length} um, not {width} / {length} um")
    for entry, count in sorted((expected - found).items(), key=lambda item: describe(item[0])):
        problems.append(f"missing {count} {describe(entry)}")
    for entry, count in sorted((found - expected).items(), key=lambda item: describe(item[0])):
        problems.append(f"{count} extra {describe(entry)}")
    return problems

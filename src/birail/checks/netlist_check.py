"""Device check of schematic netlists."""
from __future__ import annotations

import re
from dataclasses import dataclass, replace
from decimal import Decimal
from pathlib import Path

from ..kits import Kit

# Cap plausible channels in um
# The least plausible sizes are the kit's minimums.
LARGEST_WIDTH = 100.0
LARGEST_LENGTH = 20.0

# Convert netlist units to um
MICRONS_PER_UNIT = {"um": Decimal(1), "m": Decimal("1e6")}

# Scale SPICE suffixes
# A bare m is milli, so w='0.6m' in a metre kit is 600 um, not a typo for 0.6u.
SCALE = {"": "1", "t": "1e12", "g": "1e9", "meg": "1e6", "k": "1e3", "m": "1e-3",
         "u": "1e-6", "n": "1e-9", "p": "1e-12", "f": "1e-15"}

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)\s*=\s*('[^']*'|\"[^\"]*\"|\{[^}]*\}|[^\s'\"{}]+)\s*")


class NetlistError(ValueError):
    """A netlist with a device, a size or a line that the kit does not allow."""


@dataclass(frozen=True)
class Device:
    """One transistor of a netlist, with its nets and its sizes in um."""

    subcircuit: str
    name: str
    model: str
    kind: str
    width: float
    length: float
    drain: str
    gate: str
    source: str
    body: str

    @property
    def channel(self) -> set[str]:
        return {self.drain, self.source}


def read_netlist(path: Path | str, kit: Kit) -> list[Device]:
    """The transistors of a netlist file, checked against the kit."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} does not exist")
    return check_netlist(path.read_text(), kit, str(path))


def check_netlist(text: str, kit: Kit, source: str = "netlist") -> list[Device]:
    """The transistors of SPICE text, checked against the kit."""
    cards = join_cards(text, source)
    defined = {words[1].lower() for _, words in cards if words[0].lower() == ".subckt" and len(words) > 1}
    devices: list[Device] = []
    subcircuit = ""
    for line, words in cards:
        where = f"{source} line {line}"
        keyword = words[0].lower()

        # Track the subcircuit
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            subcircuit = words[1]
            continue
        if keyword in (".ends", ".end"):
            subcircuit = ""
            continue

        # Read instances
        if keyword[0] not in "xm":
            raise NetlistError(f"{where}: cannot parse '{' '.join(words)}'")
        device = read_instance(" ".join(words), kit, where, subcircuit, defined)
        if device is not None:
            devices.append(device)

    if not devices:
        raise NetlistError(f"{source}: no transistors found")
    return devices


def join_cards(text: str, source: str) -> list[tuple[int, list[str]]]:
    """Statements with their first line number, comments dropped and continuations joined."""
    cards: list[tuple[int, list[str]]] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise NetlistError(f"{source} line {number}: continuation with nothing to continue")
            cards[-1][1].extend(line[1:].split())
            continue
        cards.append((number, line.split()))
    return cards


def read_instance(text: str, kit: Kit, where: str, subcircuit: str, defined: set[str]) -> Device | None:
    """The transistor of one instance statement, or None for a subcircuit of the same netlist."""
    models = kit.transistor_models()
    name, terminals, model, parameters = split_instance(text, where)

    # Match the kit's models
    if model.lower() in defined:
        return None
    if model.lower() not in models:
        allowed = ", ".join([kit.nmos, kit.pmos, *kit.low_threshold.values()])
        raise NetlistError(f"{where}: {name} is a '{model}', which is not a device of kit {kit.name}; "
                           f"the kit allows {allowed}")
    kind, low_threshold = models[model.lower()]
    if len(terminals) != 4:
        raise NetlistError(f"{where}: {name} has {len(terminals)} terminals, not drain, gate, source and body")

    # Check sizes in um
    width = read_size(parameters, "w", kit, where, name)
    length = read_size(parameters, "l", kit, where, name)
    check_range(width, kit.minimum_width[kind], LARGEST_WIDTH, "width", kit, where, name)
    least_length = kit.low_threshold_length[kind] if low_threshold else kit.minimum_length[kind]
    check_range(length, least_length, LARGEST_LENGTH, "length", kit, where, name)
    drain, gate, source, body = terminals
    return Device(subcircuit=subcircuit, name=name, model=model, kind=kind, width=width, length=length,
                  drain=drain, gate=gate, source=source, body=body)


def split_instance(text: str, where: str) -> tuple[str, list[str], str, dict[str, str]]:
    """Name, terminals, model and parameters of one instance statement."""
    first = PARAMETER.search(text)
    head = text if first is None else text[:first.start()]
    tail = "" if first is None else text[first.start():]
    parameters: dict[str, str] = {}
    position = 0
    while position < len(tail):
        match = PARAMETER.match(tail, position)
        if match is None:
            raise NetlistError(f"{where}: cannot parse parameters '{tail[position:]}'")
        parameters[match.group(1).lower()] = match.group(2).strip("'\"{}")
        position = match.end()
    words = head.split()
    if len(words) < 3:
        raise NetlistError(f"{where}: cannot parse '{text}'; an instance needs a name, terminals and a model")
    return words[0], words[1:-1], words[-1], parameters


def flatten_netlist(text: str, kit: Kit, top: str, source: str = "netlist",
                    parasitics: bool = False) -> list[Device]:
    """The transistors of one subcircuit with every own subcircuit expanded.

    A device inside an instance gets the instance path in its name, and an
    inner net that is no port gets it too. With parasitics, capacitors and
    resistors are passed over, as in an extracted netlist.
    """
    cards = join_cards(text, source)
    bodies: dict[str, tuple[list[str], list[tuple[int, list[str]]]]] = {}
    current = None
    for line, words in cards:
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{source} line {line}: .subckt without a name")
            current = words[1].lower()
            bodies[current] = (words[2:], [])
        elif keyword in (".ends", ".end"):
            current = None
        elif current is None:
            raise NetlistError(f"{source} line {line}: '{' '.join(words)}' lies outside every subcircuit")
        else:
            bodies[current][1].append((line, words))
    if top.lower() not in bodies:
        raise NetlistError(f"{source} has no subcircuit {top}; it has {', '.join(sorted(bodies)) or 'none'}")

    devices: list[Device] = []

    def expand(name: str, nets: dict[str, str], path: str, depth: int) -> None:
        if depth > 20:
            raise NetlistError(f"{source}: subcircuit {name} nests more than 20 deep")
        for line, words in bodies[name][1]:
            where = f"{source} line {line}"
            keyword = words[0].lower()
            if parasitics and keyword[0] in "cr":
                continue
            if keyword[0] not in "xm":
                raise NetlistError(f"{where}: cannot parse '{' '.join(words)}'")
            instance, terminals, model, _ = split_instance(" ".join(words), where)
            outer = [nets.get(net, f"{path}{net}") for net in terminals]

            # Expand own subcircuits
            if model.lower() in bodies:
                ports = bodies[model.lower()][0]
                if len(ports) != len(terminals):
                    raise NetlistError(f"{where}: {instance} gives {len(terminals)} nets to {model}, "
                                       f"which has {len(ports)} ports")
                expand(model.lower(), dict(zip(ports, outer)), f"{path}{instance}/", depth + 1)
                continue

            # Read devices
            device = read_instance(" ".join(words), kit, where, name, set())
            drain, gate, device_source, body = outer
            devices.append(replace(device, name=f"{path}{instance}", drain=drain, gate=gate, source=device_source,
                                   body=body))

    expand(top.lower(), {port: port for port in bodies[top.lower()][0]}, "", 0)
    if not devices:
        raise NetlistError(f"{source}: subcircuit {top} holds no transistors")
    return devices


def read_size(parameters: dict[str, str], key: str, kit: Kit, where: str, name: str) -> float:
    """A size parameter converted from the kit's netlist unit to um."""
    if key not in parameters:
        raise NetlistError(f"{where}: {name} has no {key}")
    if kit.spice_unit not in MICRONS_PER_UNIT:
        raise NetlistError(f"kit {kit.name} has an unknown size unit '{kit.spice_unit}'")
    value = parameters[key].strip()
    match = NUMBER.fullmatch(value)
    if match is None:
        raise NetlistError(f"{where}: {name} has {key}='{value}', which is not a number")
    scale = Decimal(SCALE[(match.group(2) or "").lower()])
    microns = Decimal(match.group(1)) * scale * MICRONS_PER_UNIT[kit.spice_unit]
    return round(float(microns), 6)


def check_range(value: float, least: float, greatest: float, what: str, kit: Kit, where: str, name: str) -> None:
    unit = "plain numbers in um" if kit.spice_unit == "um" else "metres"
    if not least <= value <= greatest:
        raise NetlistError(f"{where}: {name} {what} {value:g} um is outside {least:g} to {greatest:g} um; "
                           f"kit {kit.name} netlists give sizes in {unit}")


# Name the nets of the data rule
GATE_NETS = {"cell_pair": {"nmos": "WL", "pmos": "WLB"}, "equalizer": {"nmos": "EQ", "pmos": "EQB"}}
BODY_NETS = {"nmos": "VSS", "pmos": "VDD"}
CELL_NAME = re.compile(r"(cell_pair)_(nmos|pmos|link)_data([01])|(equalizer)_(nmos|pmos|pair\d+)")


def wiring_problems(cell_name: str, devices: list[Device]) -> list[str]:
    """How the devices of a bit-line cell depart from the data rule, judged from the cell's name.

    In a cell pair, the device on UP joins the high line and the device on
    DN the low line, where data 1 makes BL the high line and data 0 BLB. A
    link cell pair has one device of each kind on each link node. An
    equalizer's one device lies across BL and BLB. An inner pair's
    equalizer may hold any number of devices of either kind, each across
    BL and BLB.
    """
    match = CELL_NAME.fullmatch(cell_name)
    if match is None:
        raise NetlistError(f"cell '{cell_name}' is neither a cell pair nor an equalizer")
    problems = []

    # Expect one device of each kind at each end
    if match.group(1):
        role, kind, data = match.group(1), match.group(2), int(match.group(3))
        kinds = ["nmos", "pmos"] if kind == "link" else [kind]
        high, low = ("BL", "BLB") if data == 1 else ("BLB", "BL")
        expected = [(each, link, line) for each in kinds for link, line in (("UP", high), ("DN", low))]
    elif match.group(5) in ("nmos", "pmos"):
        role, kind = match.group(4), match.group(5)
        expected = [(kind, "BLB", "BL")]
    else:
        return switch_problems(devices)

    # Match devices to what is expected
    unmatched = list(devices)
    for each, end, line in expected:
        found = [device for device in unmatched if device.kind == each and end in device.channel]
        if len(found) != 1:
            problems.append(f"{len(found)} {each} devices on {end}, not 1")
            continue
        device = found[0]
        unmatched.remove(device)
        if device.channel != {end, line}:
            other = (device.channel - {end}) or {end}
            problems.append(f"{device.name} joins {end} to {', '.join(sorted(other))}, not to {line}")
        if device.gate != GATE_NETS[role][each]:
            problems.append(f"{device.name} has its gate on {device.gate}, not on {GATE_NETS[role][each]}")
        if device.body != BODY_NETS[each]:
            problems.append(f"{device.name} has its body on {device.body}, not on {BODY_NETS[each]}")
    for device in unmatched:
        problems.append(f"{device.name} ({device.kind}) joins {', '.join(sorted(device.channel))}, "
                        "which the data rule does not place")
    return problems


def switch_problems(devices: list[Device]) -> list[str]:
    """How the devices of an inner pair's equalizer depart from switches across BL and BLB."""
    problems = [] if devices else ["no devices"]
    for device in devices:
        if device.channel != {"BL", "BLB"}:
            problems.append(f"{device.name} joins {', '.join(sorted(device.channel))}, not BL to BLB")
        if device.gate != GATE_NETS["equalizer"][device.kind]:
            problems.append(f"{device.name} has its gate on {device.gate}, not on "
                            f"{GATE_NETS['equalizer'][device.kind]}")
        if device.body != BODY_NETS[device.kind]:
            problems.append(f"{device.name} has its body on {device.body}, not on {BODY_NETS[device.kind]}")
    return problems

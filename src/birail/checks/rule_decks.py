"""Kit rules against the kits' decks."""
from __future__ import annotations

import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..kits import Kit, Margin

# Agreement between a kit value and its deck, in um
TOLERANCE = 1e-6

KLAYOUT_OUTPUT = re.compile(r"""\.output\(\s*(["'])(?P<name>[^"']+)\1\s*,\s*(["'])(?P<message>.*?)\3\s*\)""")
KLAYOUT_VALUE = re.compile(r"[:=]\s*(?P<value>\d+(?:\.\d*)?|\.\d+)\s*(?:um|µm)?(?:²|\^2)?\s*$")
MAGIC_MESSAGE = re.compile(r'"(?P<message>[^"]*)"\s*$')
MAGIC_NAME = re.compile(r"\((?P<name>[^()]+)\)\s*$")
TERM = re.compile(r'^(?:(?P<count>\d+)\s*\*\s*)?(?:(?P<deck>\w+):)?(?:"(?P<quoted>[^"]+)"|(?P<name>[\w./]+))'
                  r'(?:\[(?P<layer>[\w.]+)\])?$')
# Split a sum at signs that stand outside quotes
SIGN = re.compile(r'\s+([+-])\s+(?=(?:[^"]*"[^"]*")*[^"]*$)')


class DeckError(ValueError):
    """A deck that is missing, cannot be read, or lacks a rule."""


@dataclass(frozen=True)
class Statement:
    value: float | None
    layers: frozenset[str] = frozenset()


@dataclass
class Deck:
    path: Path
    rules: dict[str, list[Statement]] = field(default_factory=dict)

    def value(self, name: str, layer: str = "") -> float:
        statements = self.rules.get(name)
        if not statements:
            raise DeckError(f"{self.path} holds no rule '{name}'")
        if layer:
            statements = [statement for statement in statements if layer in statement.layers]
            if not statements:
                raise DeckError(f"{self.path} holds no statement of rule '{name}' on layer '{layer}'")
        values = {statement.value for statement in statements}
        if None in values:
            raise DeckError(f"{self.path} states no value for rule '{name}'")
        if len(values) > 1:
            listed = ", ".join(f"{value:g}" for value in sorted(values))
            raise DeckError(f"{self.path} gives rule '{name}' several values ({listed}); name a layer to pick one")
        return values.pop()


@dataclass(frozen=True)
class RuleRow:
    rule: str
    kit_value: float
    source: str
    deck_value: float | None

    @property
    def margin(self) -> bool:
        return self.deck_value is None

    @property
    def agrees(self) -> bool:
        return self.margin or abs(self.kit_value - self.deck_value) <= TOLERANCE


def read_deck(path: Path) -> Deck:
    """The rules of a KLayout deck, a Magic tech file or the IHP rule table, by name."""
    if not path.is_file():
        raise DeckError(f"no rule deck at {path}")
    text = path.read_text(encoding="utf-8", errors="strict")
    if path.suffix == ".json":
        return read_table(path, text)
    if path.suffix == ".tech":
        return read_magic(path, text)
    if path.suffix in (".drc", ".lydrc"):
        return read_klayout(path, text)
    raise DeckError(f"{path} is no deck kind that can be read (.drc, .lydrc, .tech or .json)")


def read_klayout(path: Path, text: str) -> Deck:
    deck = Deck(path)
    for number, line in enumerate(text.splitlines(), 1):
        if line.lstrip().startswith("#") or not re.search(r"""\.output\(\s*["']""", line):
            continue
        match = KLAYOUT_OUTPUT.search(line)
        if not match:
            raise DeckError(f"{path}:{number}: cannot read the output line: {line.strip()}")
        value = KLAYOUT_VALUE.search(match["message"])
        statement = Statement(float(value["value"]) if value else None)
        deck.rules.setdefault(match["name"], []).append(statement)
    if not deck.rules:
        raise DeckError(f"{path} names no rule")
    return deck


def read_magic(path: Path, text: str) -> Deck:
    lines = text.splitlines()

    # Find the distance unit
    # Magic counts in internal units of the cifoutput scale, and the drc
    # section divides them again by its own scalefactor.
    internal = re.search(r"^\s*scalefactor\s+(\d+)\s+nanometers\b", text, re.MULTILINE)
    starts = [index for index, line in enumerate(lines) if line.strip() == "drc"]
    if not internal or not starts:
        raise DeckError(f"{path} has no cifoutput scale or no drc section")
    section = []
    for line in lines[starts[0] + 1:]:
        if line.strip() == "end":
            break
        section.append(line)
    else:
        raise DeckError(f"{path}: the drc section has no end")
    divisor = next((line.split()[1] for line in section if line.split()[:1] == ["scalefactor"]), "1")
    unit = int(internal[1]) / int(divisor) / 1000

    # Join continued lines
    statements, current = [], ""
    for line in section:
        if line.lstrip().startswith("#"):
            continue
        if line.rstrip().endswith("\\"):
            current += line.rstrip()[:-1] + " "
            continue
        statements.append((current + line).strip())
        current = ""

    # Read each named statement
    deck = Deck(path)
    for statement in statements:
        message = MAGIC_MESSAGE.search(statement)
        name = MAGIC_NAME.search(message["message"]) if message else None
        if not name:
            continue
        words = statement[:message.start()].split()
        numbers = [word for word in words[1:] if word.isdigit()]
        scale = unit * unit if words[0] == "area" else unit
        value = round(int(numbers[0]) * scale, 9) if numbers else None
        layers = frozenset(layer.strip("*~()").split("/")[0]
                           for word in words[1:] for layer in word.split(","))
        deck.rules.setdefault(name["name"].strip(), []).append(Statement(value, layers))
    if not deck.rules:
        raise DeckError(f"{path} names no rule in its drc section")
    return deck


def read_table(path: Path, text: str) -> Deck:
    try:
        table = json.loads(text)["drc_rules"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DeckError(f"{path} is no rule table with drc_rules: {error}") from None
    deck = Deck(path)
    for key, value in table.items():
        number = value if isinstance(value, (int, float)) and not isinstance(value, bool) else None
        deck.rules[key.replace("_", ".", 1)] = [Statement(float(number) if number is not None else None)]
    return deck


def source_value(kit: Kit, source: str, decks: dict[str, Deck]) -> float:
    """The value of a deck rule, or of a sum of deck rules, that a kit names."""
    total = 0.0
    parts = SIGN.split(source.strip())
    for sign, term in zip(["+", *parts[1::2]], parts[0::2]):
        match = TERM.match(term)
        if not match:
            raise DeckError(f"kit {kit.name} names a rule source that cannot be read: '{source}'")
        deck_name = match["deck"] or next(iter(kit.rule_decks), "")
        if deck_name not in kit.rule_decks:
            raise DeckError(f"kit {kit.name} has no rule deck '{deck_name}' for '{source}'")
        if deck_name not in decks:
            decks[deck_name] = read_deck(kit.pdk_root / kit.rule_decks[deck_name])
        value = decks[deck_name].value(match["quoted"] or match["name"], match["layer"] or "")
        count = int(match["count"] or 1)
        total += count * value if sign == "+" else -count * value
    return round(total, 9)


def rule_rows(kit: Kit) -> list[RuleRow]:
    """Every rule of a kit with its value and the value that its deck states."""
    if not kit.rule_decks:
        raise DeckError(f"kit {kit.name} names no rule deck")
    missing = sorted(set(kit.rules) - set(kit.rule_sources))
    extra = sorted(set(kit.rule_sources) - set(kit.rules))
    if missing or extra:
        raise DeckError(f"kit {kit.name}: rules without a source: {', '.join(missing) or 'none'}; "
                        f"sources without a rule: {', '.join(extra) or 'none'}")
    decks: dict[str, Deck] = {}
    rows = []
    for rule, kit_value in kit.rules.items():
        source = kit.rule_sources[rule]
        if isinstance(source, Margin):
            rows.append(RuleRow(rule, kit_value, f"project margin: {source.reason}", None))
        else:
            rows.append(RuleRow(rule, kit_value, source, source_value(kit, source, decks)))
    return rows

"""Kit rule tables against the kits' decks."""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import pytest

from birail.checks.rule_decks import DeckError, read_deck, rule_rows
from birail.kits import get_kit

CASES = Path(__file__).parent / "cases" / "rule_decks"


def with_rule(kit, rule, value):
    return replace(kit, rules={**kit.rules, rule: value})


def with_source(kit, rule, source):
    return replace(kit, rule_sources={**kit.rule_sources, rule: source})


def row(kit, rule):
    return next(item for item in rule_rows(kit) if item.rule == rule)


# Every kit value against its deck

@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_kit_rules_match_their_decks(kit_name):
    rows = rule_rows(get_kit(kit_name))
    print(f"\n{kit_name}: {len(rows)} rules")
    for item in rows:
        deck = "-" if item.margin else f"{item.deck_value:g}"
        verdict = "margin" if item.margin else ("agrees" if item.agrees else "DIFFERS")
        print(f"  {item.rule:26} kit {item.kit_value:<7g} deck {deck:<7} {verdict:8} {item.source}")
    differing = [f"{item.rule} is {item.kit_value:g} in the kit and {item.deck_value:g} in {item.source}"
                 for item in rows if not item.agrees]
    assert not differing, "; ".join(differing)


def test_sums_of_deck_rules_match_hand_values():
    kit = get_kit("sky130")

    # Check poly pad spacing
    # licon.14 less licon.8 is 0.19 - 0.05 um.
    assert row(kit, "poly_pad_space_diff").deck_value == pytest.approx(0.14, abs=1e-9)

    # Check poly pad spacing to P diffusion
    # Magic's rule named "licon.9 + psdm.5a" of 0.235 um, less licon.8.
    assert row(kit, "poly_pad_space_pdiff").deck_value == pytest.approx(0.185, abs=1e-9)

    # Check tap height
    # One licon of 0.17 um with licon.7's 0.12 um on both sides.
    assert row(kit, "tap_height").deck_value == pytest.approx(0.41, abs=1e-9)


def test_margins_are_named_as_such():
    margins = [item for item in rule_rows(get_kit("sg13g2")) if item.margin]
    print("\n" + "\n".join(f"  {item.rule}: {item.source}" for item in margins))
    assert {item.rule for item in margins} == {"tap_height", "diff_space_tap"}
    assert all(item.source.startswith("project margin: ") for item in margins)


# Values just past their deck

@pytest.mark.parametrize("offset", [0.001, -0.001])
def test_value_just_off_its_deck_differs(offset):
    kit = get_kit("sky130")
    assert row(with_rule(kit, "diff_space", 0.27), "diff_space").agrees
    moved = row(with_rule(kit, "diff_space", round(0.27 + offset, 6)), "diff_space")
    print(f"\ndiff_space {moved.kit_value} against {moved.deck_value}")
    assert not moved.agrees


def test_raised_diff_space_of_the_review_differs():
    kit = with_rule(get_kit("sky130"), "diff_space", 0.275)
    assert not row(kit, "diff_space").agrees


# Broken kits and decks

def test_missing_deck_fails():
    kit = replace(get_kit("sky130"), rule_decks={**get_kit("sky130").rule_decks, "klayout": "nokit/missing.drc"})
    with pytest.raises(DeckError, match="no rule deck at"):
        rule_rows(kit)


def test_rule_name_that_the_deck_lacks_fails():
    kit = with_source(get_kit("sky130"), "diff_space", "difftap.99")
    with pytest.raises(DeckError, match="holds no rule 'difftap.99'"):
        rule_rows(kit)


def test_deck_that_the_kit_lacks_fails():
    kit = with_source(get_kit("sg13g2"), "diff_space", "nokit:Act.b")
    with pytest.raises(DeckError, match="no rule deck 'nokit'"):
        rule_rows(kit)


def test_rule_without_a_source_fails():
    kit = get_kit("sg13g2")
    sources = {rule: source for rule, source in kit.rule_sources.items() if rule != "poly_area"}
    with pytest.raises(DeckError, match="rules without a source: poly_area"):
        rule_rows(replace(kit, rule_sources=sources))


def test_source_without_a_rule_fails():
    kit = with_source(get_kit("sg13g2"), "poly_length", "Gat.a")
    with pytest.raises(DeckError, match="sources without a rule: poly_length"):
        rule_rows(kit)


def test_unreadable_source_fails():
    kit = with_source(get_kit("sg13g2"), "diff_space", "Act.b plus one")
    with pytest.raises(DeckError, match="cannot be read"):
        rule_rows(kit)


# Deck readers

def test_klayout_reader_takes_each_rule_value():
    deck = read_deck(CASES / "small.drc")
    assert deck.value("difftap.3") == 0.27
    assert deck.value("m2.6") == 0.0676
    assert deck.value("M2.c1") == 0.05
    assert deck.value("nsdm.2") == 0.38
    assert "commented.1" not in deck.rules


def test_klayout_rule_with_two_values_fails():
    with pytest.raises(DeckError, match="several values"):
        read_deck(CASES / "small.drc").value("twice.1")


def test_rule_without_a_value_fails():
    with pytest.raises(DeckError, match="states no value"):
        read_deck(CASES / "small.drc").value("licon.5")
    with pytest.raises(DeckError, match="states no value"):
        read_deck(CASES / "small.tech").value("poly.11")
    with pytest.raises(DeckError, match="states no value"):
        read_deck(CASES / "small.json").value("LBE.h")


def test_magic_reader_scales_distances_and_areas():
    deck = read_deck(CASES / "small.tech")
    assert deck.value("poly.1a") == pytest.approx(0.15, abs=1e-9)
    assert deck.value("li.6") == pytest.approx(0.0561, abs=1e-9)


def test_magic_layer_picks_one_statement():
    deck = read_deck(CASES / "small.tech")
    assert deck.value("licon.11", "nfet") == pytest.approx(0.055, abs=1e-9)
    assert deck.value("licon.11", "scnfet") == pytest.approx(0.05, abs=1e-9)
    with pytest.raises(DeckError, match="several values"):
        deck.value("licon.11")
    with pytest.raises(DeckError, match="on layer 'nokit'"):
        deck.value("licon.11", "nokit")


def test_magic_units_against_the_klayout_deck():
    kit = get_kit("sky130")
    magic = read_deck(kit.pdk_root / kit.rule_decks["magic"])
    klayout = read_deck(kit.pdk_root / kit.rule_decks["klayout"])
    for magic_name, klayout_name in [("diff/tap.3", "difftap.3"), ("poly.2", "poly.2"), ("li.6", "li.6")]:
        print(f"\n{magic_name} {magic.value(magic_name):g} against {klayout_name} {klayout.value(klayout_name):g}")
        assert magic.value(magic_name) == pytest.approx(klayout.value(klayout_name), abs=1e-9)


def test_rule_table_reader():
    deck = read_deck(CASES / "small.json")
    assert deck.value("Act.b") == 0.21
    assert deck.value("Cnt.g1") == 0.09
    assert deck.value("M1.c") == 0.0


@pytest.mark.parametrize("name, message", [
    ("garbled.drc", "cannot read the output line"),
    ("garbled.json", "is no rule table"),
    ("unended.tech", "has no end"),
    ("missing.drc", "no rule deck at"),
    ("small.txt", "no rule deck at"),
])
def test_broken_deck_fails(name, message):
    with pytest.raises(DeckError, match=message):
        read_deck(CASES / name)


def test_deck_of_unknown_kind_fails(tmp_path):
    path = tmp_path / "rules.txt"
    path.write_text("difftap.3 0.27\n")
    with pytest.raises(DeckError, match="no deck kind"):
        read_deck(path)

# =============================================================================
# test_rules.py : rule values against the kit's KLayout deck
# =============================================================================

import os
import re

import pytest

from inshape.core import rules


def deck_values():
    with open(rules.DECK) as stream:
        text = stream.read()
    values = {}
    for name, value in re.findall(r'output\("([^"]+)",\s*"[^"]*:\s*([0-9.]+)\s*um', text):
        values.setdefault(name, float(value))
    return values


def test_deck_is_there():
    assert os.path.isfile(rules.DECK), rules.DECK


def test_deck_rules_equal_the_deck():
    values = deck_values()
    checked = 0
    for name, checker in rules.CHECKER.items():
        if checker != "deck":
            continue
        assert name in values, f"{name} is not an output of the deck"
        assert rules.RULES[name] == pytest.approx(values[name]), name
        checked += 1
    assert checked >= 30


def statements(path):
    """Rule statements of Magic's technology file, continuation lines joined."""
    with open(path) as stream:
        return stream.read().replace("\\\n", " ").splitlines()


def test_magic_rules_equal_the_technology_file():
    deck = deck_values()
    lines = statements(rules.TECH)
    checked = 0
    for name, checker in rules.CHECKER.items():
        if checker != "magic":
            continue
        assert name not in deck, f"{name} names another rule in the deck"
        found = [line for line in lines if f"({name})" in line]
        assert found, f"{name} is not named in Magic's technology file"
        numbers = {int(n) for line in found for n in re.findall(r"\s(\d+)\s", line)}
        assert round(rules.RULES[name] * 1000) in numbers, (name, numbers)
        checked += 1
    assert checked >= 15


def test_every_length_rule_is_on_the_grid():
    for name in rules.RULES:
        if "area" in rules.MEANING[name]:
            assert rules.nm2(name) > 0
        else:
            assert rules.nm(name) % rules.GRID_NM == 0


def test_unknown_rule_and_layer():
    with pytest.raises(rules.RuleError, match="nosuch.1"):
        rules.nm("nosuch.1")
    with pytest.raises(rules.RuleError, match="met9"):
        rules.layer("met9")


def test_sizes_on_and_off_the_grid():
    assert rules.to_nm(0.5, "l") == 500
    assert rules.to_nm(10, "w") == 10000
    with pytest.raises(rules.RuleError, match="l = 0.502"):
        rules.to_nm(0.502, "l")
    with pytest.raises(rules.RuleError, match="w = 1.0001"):
        rules.to_nm(1.0001, "w")
    with pytest.raises(rules.RuleError, match="must be a number"):
        rules.to_nm("4", "w")
    with pytest.raises(rules.RuleError, match="must be a number"):
        rules.to_nm(True, "w")

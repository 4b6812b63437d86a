"""rules.py against the kit's rule-value table, and generators free of bare numbers."""

import ast
import json
import os
from pathlib import Path

import pytest

import feral
from feral import rules
from feral.rules import CNT_A, LU_A, M1_B, Choice, Rule

KIT_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
GRID_STEP = 0.005
TOLERANCE = 1e-9
ALLOWED_LITERALS = {0, 1, 2}
FERAL = Path(feral.__file__).parent
GENERATOR_MODULES = sorted((FERAL / "cells").glob("*.py")) + [FERAL / "draw.py"]


def load_kit_table(path):
    """The "drc_rules" table of a kit rule-value file; ValueError naming the file if unusable."""
    path = Path(path)
    try:
        document = json.loads(path.read_text())
    except OSError as error:
        raise ValueError(f"{path}: cannot read the kit rule table ({error.strerror})") from error
    except ValueError as error:
        raise ValueError(f"{path}: the kit rule table is not JSON ({error})") from error
    table = document.get("drc_rules") if isinstance(document, dict) else None
    if not isinstance(table, dict):
        raise ValueError(f'{path}: the kit rule table has no "drc_rules" object')
    return table


def off_grid(value, step):
    return abs(value / step - round(value / step)) > 1e-6


def kit_problems(name, rule, table):
    """Problems of one Rule against the kit value it cites."""
    if rule.sense not in ("min", "max", "exact"):
        return [f"{name} has sense '{rule.sense}', not min, max or exact"]
    if rule.kit_key not in table:
        return [f"{name} cites {rule.rule}, a rule the kit does not have"]
    kit = table[rule.kit_key]
    if not isinstance(kit, (int, float)):
        return [f"{name} cites {rule.rule}, which the kit gives no number for ({kit!r})"]
    if rule.sense == "min" and rule < kit - TOLERANCE:
        return [f"{name} = {float(rule)} is below the kit minimum {rule.rule} = {kit}"]
    if rule.sense == "max" and rule > kit + TOLERANCE:
        return [f"{name} = {float(rule)} is above the kit maximum {rule.rule} = {kit}"]
    if rule.sense == "exact" and abs(rule - kit) > TOLERANCE:
        return [f"{name} = {float(rule)} is not the kit value {rule.rule} = {kit}"]
    return []


def rule_problems(values, table):
    """Problems of Rule and Choice values (by name) against a kit "drc_rules" table."""
    problems = []
    for name, value in values.items():
        if isinstance(value, Rule):
            problems += kit_problems(name, value, table)
        # Check areas (um2) on the square of the grid: the kit's own Act.d 0.122 is off 0.005.
        area = isinstance(value, Rule) and "um2" in value.text
        step = GRID_STEP ** 2 if area else GRID_STEP
        if off_grid(value, step):
            problems.append(f"{name} = {float(value)} is off the {step} grid")
    return problems


def numeric_literals(path):
    """(line, value) of every numeric literal in a Python file other than 0, 1 and 2."""
    path = Path(path)
    tree = ast.parse(path.read_text(), filename=str(path))
    found = []
    for node in ast.walk(tree):
        if not isinstance(node, ast.Constant) or isinstance(node.value, bool):
            continue
        if isinstance(node.value, (int, float, complex)) and node.value not in ALLOWED_LITERALS:
            found.append((node.lineno, node.value))
    return sorted(found)


def with_value(rule, value):
    return Rule(value, rule.rule, rule.sense, rule.section, rule.text)


@pytest.fixture(scope="module")
def kit_table():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set: the rules test needs the kit's rule-value table")
    try:
        return load_kit_table(Path(root) / KIT_TABLE)
    except ValueError as error:
        pytest.fail(str(error))


# rules.py against the kit
def test_every_rule_and_choice_meets_the_kit(kit_table):
    values = {**rules.rules(), **rules.choices()}
    assert rule_problems(values, kit_table) == []


# Cases just past each limit
def only_problem(name, value, table):
    problems = rule_problems({name: value}, table)
    assert len(problems) == 1, problems
    return problems[0]


def test_min_rule_below_kit_fails(kit_table):
    below = with_value(M1_B, kit_table["M1_b"] - GRID_STEP)
    assert "below the kit minimum M1.b" in only_problem("M1_B", below, kit_table)


def test_min_rule_at_kit_passes(kit_table):
    assert rule_problems({"M1_B": with_value(M1_B, kit_table["M1_b"])}, kit_table) == []


def test_max_rule_above_kit_fails(kit_table):
    above = with_value(LU_A, kit_table["LU_a"] + GRID_STEP)
    assert "above the kit maximum LU.a" in only_problem("LU_A", above, kit_table)


@pytest.mark.parametrize("offset", [-GRID_STEP, GRID_STEP])
def test_exact_rule_off_kit_fails(kit_table, offset):
    off = with_value(CNT_A, kit_table["Cnt_a"] + offset)
    assert "is not the kit value Cnt.a" in only_problem("CNT_A", off, kit_table)


def test_rule_the_kit_lacks_fails(kit_table):
    made_up = Rule(0.1, "XX.z", "min", "0", "no such rule")
    assert only_problem("XX_Z", made_up, kit_table) == "XX_Z cites XX.z, a rule the kit does not have"


def test_choice_off_grid_fails(kit_table):
    assert "off the 0.005 grid" in only_problem("PITCH", Choice(0.421, "off the grid"), kit_table)


# Loading the table
@pytest.mark.parametrize("name", ["no_such_rule_table.json", "garbled_rule_table.json",
                                  "rule_table_without_drc_rules.json"])
def test_unusable_kit_table_names_the_file(cases, name):
    with pytest.raises(ValueError, match=name):
        load_kit_table(cases / name)


# No bare numbers in generators
@pytest.mark.parametrize("path", GENERATOR_MODULES, ids=lambda path: path.name)
def test_generator_holds_no_literal(path):
    assert numeric_literals(path) == []


def test_literal_check_catches_a_literal(cases):
    assert numeric_literals(cases / "generator_with_literal.py") == [(9, 0.42)]


def test_literal_check_passes_names(cases):
    assert numeric_literals(cases / "generator_clean.py") == []

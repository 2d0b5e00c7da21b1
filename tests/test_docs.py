"""User guide against the configuration"""

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GUIDE = ROOT / "doc" / "library.md"
CONFIGURATION = ROOT / "signoff" / "uplatile.toml"


def stated_bounds(text):
    """{figure label: (least or most, number)} from the guide's decap table."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\|\s*([^|]+?)\s*\|\s*at (least|most) ([0-9.]+)\s*\|", line)
        if match:
            found[match[1]] = (match[2], float(match[3]))
    return found


def spec_rows(text):
    return {row["name"]: row for row in tomllib.loads(text).get("spec", [])}


def compare(guide_text, configuration_text):
    """Pairs of (row, what the guide states, what the row binds) that disagree."""
    stated, rows = stated_bounds(guide_text), spec_rows(configuration_text)
    pairs = {"Capacitance at the supply (fF)": ("decap_capacitance", "least", "min"),
             "Capacitance at 0 V (fF)": ("decap_capacitance_zero_bias", "least", "min"),
             "Leakage from VPWR (pA)": ("decap_leakage", "most", "max")}
    wrong = []
    for label, (row, sense, key) in pairs.items():
        if label not in stated:
            raise ValueError(f"the guide states no bound for {label}")
        if row not in rows or key not in rows[row]:
            raise ValueError(f"the configuration has no {key} in row {row}")
        if stated[label] != (sense, float(rows[row][key])):
            wrong.append((row, stated[label], rows[row][key]))
    return wrong


def test_guide_states_the_rows_bounds():
    print("comparing the decap bounds in doc/library.md with signoff/uplatile.toml")
    assert compare(GUIDE.read_text(), CONFIGURATION.read_text()) == []


def test_a_changed_bound_is_found():
    print("changing the guide's capacitance bound")
    guide = GUIDE.read_text().replace("| at least 18 |", "| at least 19 |")
    assert [row for row, *_ in compare(guide, CONFIGURATION.read_text())] == ["decap_capacitance"]


def test_a_swapped_sense_is_found():
    print("turning the guide's leakage bound into a least value")
    guide = GUIDE.read_text().replace("| at most 1 |", "| at least 1 |")
    assert [row for row, *_ in compare(guide, CONFIGURATION.read_text())] == ["decap_leakage"]


def test_a_missing_row_fails():
    print("removing the leakage row from the configuration")
    configuration = CONFIGURATION.read_text().replace('name = "decap_leakage"', 'name = "other"')
    with pytest.raises(ValueError):
        compare(GUIDE.read_text(), configuration)


def test_a_missing_statement_fails():
    print("removing the guide's table")
    with pytest.raises(ValueError):
        compare("# no table here\n", CONFIGURATION.read_text())

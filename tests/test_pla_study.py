"""PLA schematic study: choice of the chain and its runs"""

import subprocess
import tomllib
from pathlib import Path

import pytest

from uplatile import pla
from uplatile.pla import study

ROOT = Path(__file__).resolve().parent.parent
WAKE = ROOT / "tests" / "cases" / "wake_4x6x3.pla"

# Bounds as the locked rows give them
LIMITS = {"rise_margin_ps": (1, None), "rise_margin_pct": (10, None), "fall_margin_ps": (1, None)}

GOOD_RACE = "race tt: rise_margin_ps=65, rise_margin_pct=12.2, fall_margin_ps=47, evaluate_ps=532, precharge_ps=245"


def race(share, rise=50.0, fall=40.0):
    return {"rise_margin_ps": rise, "rise_margin_pct": share, "fall_margin_ps": fall, "evaluate_ps": 500.0,
            "precharge_ps": 250.0}


# Rows

def test_locked_bounds_are_read():
    print("reading the race and vectors rows of the locked limits")
    found = study.bounds()
    assert found["rise_margin_pct"] == (10, None)
    assert found["mismatches"] == (None, 0)
    assert found["vectors_run"] == (16, None)


def test_limits_without_a_row_fail(tmp_path):
    print("removing the rise_margin_share row from a copy of the limits")
    text = study.LIMITS.read_text().replace('figure = "race.rise_margin_pct"', 'figure = "other.rise_margin_pct"')
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(study.StudyError, match="rise_margin_pct"):
        study.bounds(path)


@pytest.mark.parametrize("share, missed", [(10.0, False), (10.001, False), (9.999, True)])
def test_share_just_either_side_of_its_bound(share, missed):
    print(f"judging a rising margin share of {share}%")
    assert bool(study.misses(race(share), LIMITS)) == missed


def test_negative_margin_misses():
    print("judging a negative rising margin and a falling margin just under 1 ps")
    words = study.misses(race(20.0, rise=-5.0, fall=0.999), LIMITS)
    assert len(words) == 2
    assert any(word.startswith("rise_margin_ps") for word in words)
    assert any(word.startswith("fall_margin_ps") for word in words)


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1), (2, 3, 1)])
def test_least_stages_in_any_order(order):
    print(f"choosing the chain from counts in the order {order}")
    table = {1: {"tt": race(3.0), "ss": race(4.0)},
             2: {"tt": race(12.0), "ss": race(9.0)},
             3: {"tt": race(15.0), "ss": race(14.0)}}
    results = {stages: table[stages] for stages in order}
    assert study.least_stages(results, LIMITS, ["tt", "ss"]) == 3

    # Let 2 stages meet the rows at both corners
    results[2] = {"tt": race(12.0), "ss": race(11.0)}
    assert study.least_stages(results, LIMITS, ["tt", "ss"]) == 2


def test_no_count_meets_the_rows():
    print("choosing from counts that all miss at ss")
    results = {1: {"tt": race(12.0), "ss": race(5.0)}, 2: {"tt": race(14.0), "ss": race(9.9)}}
    assert study.least_stages(results, LIMITS, ["tt", "ss"]) is None


# Runs of signoff sim

def fake_run(monkeypatch, returncode, stdout):
    def run(command, **_):
        return subprocess.CompletedProcess(command, returncode, stdout, "")
    monkeypatch.setattr(study.subprocess, "run", run)


def test_a_run_that_meets_its_rows(monkeypatch, tmp_path):
    print("reading a run that exits 0")
    fake_run(monkeypatch, 0, GOOD_RACE + "\n")
    assert study.simulate(tmp_path / "config.toml", "race", "tt", tmp_path / "run")["rise_margin_pct"] == 12.2


def test_a_run_that_misses_a_row(monkeypatch, tmp_path):
    print("reading a run that exits 1 with a missed row")
    output = GOOD_RACE + "\nrow rise_margin_share, missed on the schematic: 5 % (at least 10) at tt\n"
    fake_run(monkeypatch, 1, output)
    assert study.simulate(tmp_path / "config.toml", "race", "tt", tmp_path / "run")["rise_margin_ps"] == 65


@pytest.mark.parametrize("returncode, output", [
    (1, GOOD_RACE + "\n"),
    (2, GOOD_RACE + "\nrow rise_margin_share, missed on the schematic: 5 % (at least 10) at tt\n"),
    (0, "Not a sign-off.\n"),
    (0, GOOD_RACE.replace(", precharge_ps=245", "") + "\n"),
    (0, GOOD_RACE.replace("=65", "=sixty") + "\n"),
])
def test_a_failed_run_fails(monkeypatch, tmp_path, returncode, output):
    print(f"reading a run that exits {returncode} and prints {output.strip()[:50]!r}")
    fake_run(monkeypatch, returncode, output)
    with pytest.raises((study.StudyError, ValueError)):
        study.simulate(tmp_path / "config.toml", "race", "tt", tmp_path / "run")


# Working configuration

def test_working_config_lists_the_macro_without_layout(tmp_path):
    print("writing a working copy of the configuration")
    personality = pla.read(WAKE)
    schematic = study.ROOT / "build" / "pla" / "uplatile_pla_wake_4x6x3.cdl"
    path = study.working_config(personality, schematic, tmp_path / "schematic.toml")
    configuration = tomllib.loads(path.read_text())
    committed = tomllib.loads(study.CONFIG.read_text())
    macro = [cell for cell in configuration["cell"] if cell["name"] == "uplatile_pla_wake_4x6x3"]
    assert len(macro) == 1
    assert macro[0]["layout"] == "" and macro[0]["row"] is False
    assert macro[0]["schematic"] == "build/pla/uplatile_pla_wake_4x6x3.cdl"
    benches = {bench["name"]: bench for bench in configuration["bench"]}
    assert benches["vectors"]["command"] == "python3 benches/pla.py vectors tests/cases/wake_4x6x3.pla"
    assert benches["race"]["cell"] == "uplatile_pla_wake_4x6x3"

    # Keep everything the committed configuration holds
    assert configuration["library"] == committed["library"]
    assert len(configuration["bench"]) == len(committed["bench"]) + 2

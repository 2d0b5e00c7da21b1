"""Specification rows of the benches"""

import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/uplatile.toml"

# Move a bound this far past the measured figure to show that the row can fail.
PAST = 0.01


def row_misses(figures, rows):
    """What the figures miss against the rows' min and max, as sentences."""
    found = []
    for name, row in rows.items():
        figure = row["figure"].split(".", 1)[1]
        if figure not in figures:
            found.append(f"{name}: no figure {figure}")
            continue
        value = figures[figure]
        if "min" in row and not value >= row["min"]:
            found.append(f"{name}: {value:.5g} is below {row['min']:g}")
        if "max" in row and not value <= row["max"]:
            found.append(f"{name}: {value:.5g} is above {row['max']:g}")
    return found


def just_past(row, value):
    """The row with its bound moved just past the measured value."""
    moved = dict(row)
    if "min" in row:
        moved["min"] = value * (1 + PAST)
    else:
        moved["max"] = value * (1 - PAST)
    return moved


def spec_rows(bench, names, path=ROOT / CONFIG):
    """{row name: row} of the specification rows on the bench's figures, refusing a named row that is missing."""
    config = tomllib.loads(Path(path).read_text())
    rows = {row["name"]: row for row in config.get("spec", []) if row.get("figure", "").startswith(f"{bench}.")}
    missing = [name for name in names if name not in rows]
    if missing:
        raise ValueError(f"{CONFIG} has no row {', '.join(missing)} on bench {bench}")
    return rows


def run_bench(bench, corner, folder):
    """What signoff sim prints for one bench at one corner, which must exit 0."""
    print(f"running signoff sim {CONFIG} {bench} --corner {corner}")
    run = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)],
                         cwd=ROOT, capture_output=True, text=True, check=False)
    print(run.stdout)
    assert run.returncode == 0, f"signoff sim exited {run.returncode}: {run.stderr.strip()}"
    return run.stdout


def judge_rows(figures, rows):
    """Assert that the figures meet the rows, and that each row moved just past its figure fails."""
    print(f"judging the figures against {', '.join(rows)}")
    assert row_misses(figures, rows) == []
    for name, row in rows.items():
        moved = just_past(row, figures[row["figure"].split(".", 1)[1]])
        print(f"judging {name} with its bound moved to {moved.get('min', moved.get('max')):.5g}")
        assert row_misses(figures, {name: moved}) != []

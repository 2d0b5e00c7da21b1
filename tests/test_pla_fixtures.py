"""Berkeley PLA fixtures and the evaluator against Yosys"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from uplatile import pla

TESTS = Path(__file__).resolve().parent
FIXTURES = TESTS / "fixtures" / "berkeley-pla"
WAKE = TESTS / "cases" / "wake_4x6x3.pla"
NAMES = ("con1", "rd53", "squar5", "xor5")

# Cube rows of xor5 changed for the proof that the comparison can fail: 11111 becomes 01111
ALTERED_ROW = 0
ALTERED_INPUTS = "01111"


# Helpers

def readme_table():
    """The fixture table of the README, one dict per file keyed by the column headings."""
    lines = [line for line in (FIXTURES / "README.md").read_text().splitlines() if line.startswith("|")]
    headings = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = {}
    for line in lines[2:]:
        row = dict(zip(headings, (cell.strip() for cell in line.strip("|").split("|"))))
        rows[row["File"]] = row
    return rows


def cube_rows(path):
    """The (inputs, outputs) cube rows of a PLA file, read apart from the reader."""
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0][0] in "01-":
            rows.append((words[0], words[1]))
    return rows


def blif(rows, model="pla"):
    """A BLIF model with inputs i0.., outputs o0.. and one .names per output that lists its ON-set cubes."""
    inputs, outputs = len(rows[0][0]), len(rows[0][1])
    input_names = [f"i{index}" for index in range(inputs)]
    lines = [f".model {model}", ".inputs " + " ".join(input_names),
             ".outputs " + " ".join(f"o{index}" for index in range(outputs))]
    for output in range(outputs):
        on = [row_inputs for row_inputs, row_outputs in rows if row_outputs[output] == "1"]
        if on:
            lines.append(".names " + " ".join(input_names) + f" o{output}")
            lines.extend(f"{row_inputs} 1" for row_inputs in on)
        else:
            # Write constant 0 as an off-set row, since Yosys reads an empty .names as undriven.
            lines.extend([f".names o{output}", "0"])
    lines.append(".end")
    return "\n".join(lines) + "\n"


def yosys_table(rows, folder):
    """Yosys's truth table of the rows, as {input vector: output vector} with input 0 and output 0 first."""
    if shutil.which("yosys") is None:
        pytest.fail("yosys: not on PATH")
    inputs, outputs = len(rows[0][0]), len(rows[0][1])
    (folder / "pla.blif").write_text(blif(rows))
    script = f"read_blif pla.blif; hierarchy -top pla; tee -q -o table.txt eval -table {','.join(f'i{index}' for index in range(inputs))}"

    # Run Yosys with a short TMPDIR, because abc hangs with a long one.
    environment = dict(os.environ, TMPDIR="/tmp")
    run = subprocess.run(["yosys", "-q", "-p", script], cwd=folder, env=environment, capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]

    # Read the table by its column names
    text = (folder / "table.txt").read_text()
    lines = [line for line in text.splitlines() if "|" in line]
    names = [name.lstrip("\\") for name in lines[0].replace("|", " ").split()]
    assert sorted(names) == sorted([f"i{index}" for index in range(inputs)] + [f"o{index}" for index in range(outputs)])
    table = {}
    for line in lines[2:]:
        bits = dict(zip(names, (re.fullmatch(r"1'([01x])", cell)[1] for cell in line.replace("|", " ").split())))
        assert "x" not in bits.values(), f"Yosys gives an undefined value: {line}"
        vector = tuple(int(bits[f"i{index}"]) for index in range(inputs))
        assert vector not in table, f"Yosys lists {vector} twice"
        table[vector] = tuple(int(bits[f"o{index}"]) for index in range(outputs))
    assert len(table) == 2 ** inputs
    return table


def differences(personality, table):
    """The vectors where the evaluator and the table disagree, as (vector, evaluator, table)."""
    found = []
    for vector in pla.vectors(personality.inputs):
        ours = pla.evaluate(personality, vector)
        if ours != table[vector]:
            found.append((vector, ours, table[vector]))
    return found


# Fixtures

def test_fixtures_listed_in_readme():
    print(f"matching the files in {FIXTURES} with the README's table")
    table = readme_table()
    assert sorted(table) == [f"{name}.pla" for name in NAMES]
    assert sorted(path.name for path in FIXTURES.glob("*.pla")) == sorted(table)


@pytest.mark.parametrize("name", NAMES)
def test_fixture_accepted_with_counts(name):
    row = readme_table()[f"{name}.pla"]
    print(f"reading {name}.pla, expecting .i {row['Inputs']}, .o {row['Outputs']}, {row['Product terms']} "
          f"product terms and .p {row['`.p`']}")
    personality = pla.read(FIXTURES / f"{name}.pla")
    assert personality.name == name
    assert personality.inputs == int(row["Inputs"])
    assert personality.outputs == int(row["Outputs"])
    assert personality.products == int(row["Product terms"])
    declared = None if row["`.p`"] == "absent" else int(row["`.p`"])
    assert personality.declared_products == declared
    assert len(personality.input_names) == personality.inputs
    assert len(personality.output_names) == personality.outputs


def test_fixture_forms():
    print("checking that rd53 uses ~, squar5 has no .p, and every output of every fixture is driven")
    rd53 = pla.read(FIXTURES / "rd53.pla")
    assert any("~" in cube.outputs for cube in rd53.cubes)
    assert pla.read(FIXTURES / "squar5.pla").declared_products is None
    for name in NAMES:
        personality = pla.read(FIXTURES / f"{name}.pla")
        for output in range(personality.outputs):
            assert any(personality.drives(cube, output) for cube in personality.cubes), f"{name} output {output}"


# Evaluator against Yosys

@pytest.mark.parametrize("path", [FIXTURES / f"{name}.pla" for name in NAMES] + [WAKE], ids=list(NAMES) + ["wake_4x6x3"])
def test_evaluator_matches_yosys(path, tmp_path):
    personality = pla.read(path)
    print(f"evaluating {path.name} over all {2 ** personality.inputs} vectors with the evaluator and with Yosys")
    rows = cube_rows(path)
    assert len(rows) == personality.products
    table = yosys_table(rows, tmp_path)
    found = differences(personality, table)
    for vector, ours, theirs in found[:10]:
        print(f"  {vector}: evaluator {ours}, Yosys {theirs}")
    print(f"  {len(found)} differing vectors")
    assert not found


def test_comparison_reports_an_altered_cube(tmp_path):
    print(f"changing xor5's cube {ALTERED_ROW} to {ALTERED_INPUTS} for Yosys alone, which the comparison must report")
    path = FIXTURES / "xor5.pla"
    rows = cube_rows(path)
    original = rows[ALTERED_ROW][0]
    rows[ALTERED_ROW] = (ALTERED_INPUTS, rows[ALTERED_ROW][1])
    table = yosys_table(rows, tmp_path)
    found = differences(pla.read(path), table)
    for vector, ours, theirs in found:
        print(f"  {vector}: evaluator {ours}, Yosys {theirs}")
    assert {vector for vector, _, _ in found} == {tuple(int(bit) for bit in original), tuple(int(bit) for bit in ALTERED_INPUTS)}

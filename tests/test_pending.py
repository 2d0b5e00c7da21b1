"""Pending list against the sign-off configuration"""

import re
import tomllib
from fnmatch import fnmatchcase
from pathlib import Path, PurePosixPath

import pytest

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
CONFIGURATION = ROOT / "signoff" / "uplatile.toml"


def pending_scope(text):
    """Return the names of each kind of part that the pending list puts out of scope.

    A row is a key and a reason. A row without a reason, or a scope:cell or scope:fault row without a name, is refused.
    """
    scope = {}
    for number, line in enumerate(text.splitlines(), 1):
        row = line.strip()
        if not row or row.startswith("#"):
            continue

        # Split the key from its reason
        fields = row.split(None, 1)
        if len(fields) < 2:
            raise ValueError(f"pending line {number}: {row!r} has no reason")
        parts = fields[0].split(":")
        if not 2 <= len(parts) <= 3 or not all(parts):
            raise ValueError(f"pending line {number}: {fields[0]!r} is not NAME:CHECK or NAME:CHECK:ITEM")

        # Keep the scope rows
        if parts[0] != "scope":
            continue
        if parts[1] in ("cell", "fault") and len(parts) < 3:
            raise ValueError(f"pending line {number}: {fields[0]!r} names no {parts[1]}")
        scope.setdefault(parts[1], []).append(parts[2] if len(parts) == 3 else "*")
    return scope


def pending_reasons(text):
    """Return {(kind, name): reason} of the scope rows, for rows that pending_scope reads."""
    pending_scope(text)
    reasons = {}
    for line in text.splitlines():
        fields = line.strip().split(None, 1)
        if len(fields) == 2 and not fields[0].startswith("#"):
            parts = fields[0].split(":")
            if parts[0] == "scope" and len(parts) == 3:
                reasons[(parts[1], parts[2])] = fields[1]
    return reasons


def open_entry(reason, planted_fails):
    """Whether a scope:fault row's reason names an entry still to come: 'must fail CHECK' with a CHECK that no
    planted entry of the same fault fails."""
    named = re.findall(r"must fail (\S+?)[,;.]?(?:\s|$)", reason)
    return bool(named) and not set(named) & set(planted_fails)


def scope_clashes(pending_text, configuration_texts):
    """Return a line for each drawn cell or planted fault that the pending list also puts out of scope.

    The configuration is the sign-off file and the files it includes. Cells come from [library] cells and
    [[cell]] names, faults from [[fault]] patches tests/faults/NAME.patch and [[fault]] names. The check runs
    both ways at once: a scope row whose part is configured and a configured part with a scope row are the same clash.
    A fault of two entries may have one planted while its scope row names the other: the row's reason then says
    which check that entry must fail, and no planted entry of the fault fails it.
    """
    scope = pending_scope(pending_text)
    reasons = pending_reasons(pending_text)

    # Collect the drawn parts
    drawn = {"cell": [], "fault": []}
    planted = {}
    for text in configuration_texts:
        configuration = tomllib.loads(text)
        for name in configuration.get("library", {}).get("cells", []):
            drawn["cell"].append((name, "[library] cells"))
        for cell in configuration.get("cell", []):
            drawn["cell"].append((cell.get("name", ""), "[[cell]]"))
        for fault in configuration.get("fault", []):
            if "patch" in fault:
                stem = PurePosixPath(fault["patch"]).stem
                drawn["fault"].append((stem, f"[[fault]] patch {fault['patch']}"))
                planted.setdefault(stem, []).append(fault.get("fails", ""))
            if "name" in fault:
                drawn["fault"].append((fault["name"], "[[fault]] name"))

    # Match them against the scope rows
    clashes = []
    for kind, parts in drawn.items():
        for name, where in parts:
            for pattern in scope.get(kind, []):
                if kind == "fault" and open_entry(reasons.get((kind, pattern), ""), planted.get(name, [])):
                    continue
                if fnmatchcase(name, pattern):
                    clashes.append(f"{kind} {name} is in {where} and pending has scope:{kind}:{pattern}")
    return clashes


def configuration_texts(path=CONFIGURATION):
    """Return the text of a sign-off configuration and of each file it includes."""
    text = path.read_text()
    included = tomllib.loads(text).get("include", [])
    if isinstance(included, str):
        included = [included]
    return [text] + [(ROOT / name).read_text() for name in included]


# The project's files

def test_project_pending_reads():
    print("reading signoff/pending")
    scope = pending_scope(PENDING.read_text())
    print("  scope rows: " + ", ".join(f"{len(names)} {kind}" for kind, names in sorted(scope.items())))


def test_project_configuration_reads():
    print("reading signoff/uplatile.toml and the files it includes")
    texts = configuration_texts()
    assert len(texts) == 2
    cells = tomllib.loads(texts[0])["library"]["cells"]
    print(f"  {len(cells)} cells in [library] cells")
    assert cells


def test_scope_cells_not_drawn():
    print("checking that no scope:cell row names a configured cell, and no configured cell has such a row")
    clashes = [line for line in scope_clashes(PENDING.read_text(), configuration_texts()) if line.startswith("cell ")]
    assert not clashes, "\n".join(clashes)


def test_scope_faults_not_planted():
    print("checking that no scope:fault row names a [[fault]] patch, and no [[fault]] patch has such a row")
    clashes = [line for line in scope_clashes(PENDING.read_text(), configuration_texts()) if line.startswith("fault ")]
    assert not clashes, "\n".join(clashes)


def test_project_cell_with_added_scope_row_reported():
    print("checking that a scope:cell row added for each configured cell of the project is reported")
    texts = configuration_texts()
    for cell in tomllib.loads(texts[0])["library"]["cells"]:
        clashes = scope_clashes(PENDING.read_text() + f"scope:cell:{cell}   drawn later\n", texts)
        assert f"cell {cell} is in [library] cells and pending has scope:cell:{cell}" in clashes
        assert all(line.startswith(f"cell {cell} ") for line in clashes)


# Made-up inputs

LIBRARY = """
[library]
cells = ["lib__inv_1", "lib__tap_1"]
"""

PENDING_CLEAN = """
# Parts not yet built
lib:liberty                  characterised later
scope:cell:lib__nand2_1      drawn later
scope:fault:swapped_inputs   planted with nand2_1
"""


def test_clean_case_has_no_clash():
    print("checking a made-up configuration and pending list that agree")
    configuration = LIBRARY + '\n[[fault]]\npatch = "tests/faults/open_rail.patch"\nfails = "drc"\n'
    assert scope_clashes(PENDING_CLEAN, [configuration]) == []


def test_library_cell_with_scope_row_reported():
    print("checking that a [library] cell with a scope:cell row is reported")
    pending = PENDING_CLEAN + "scope:cell:lib__inv_1   drawn later\n"
    clashes = scope_clashes(pending, [LIBRARY])
    print(f"  {clashes}")
    assert clashes == ["cell lib__inv_1 is in [library] cells and pending has scope:cell:lib__inv_1"]


def test_cell_entry_with_scope_row_reported():
    print("checking that a scope:cell row whose cell is a [[cell]] entry is reported")
    configuration = LIBRARY + '\n[[cell]]\nname = "lib__nand2_1"\n'
    clashes = scope_clashes(PENDING_CLEAN, [configuration])
    print(f"  {clashes}")
    assert clashes == ["cell lib__nand2_1 is in [[cell]] and pending has scope:cell:lib__nand2_1"]


def test_cell_in_included_file_reported():
    print("checking that a cell listed in an included file is matched too")
    clashes = scope_clashes(PENDING_CLEAN, [LIBRARY, '[[cell]]\nname = "lib__nand2_1"\n'])
    assert len(clashes) == 1


def test_wildcard_scope_row_reported():
    print("checking that a scope:cell row with a wildcard covers a configured cell")
    clashes = scope_clashes("scope:cell:lib__inv_*   drawn later\n", [LIBRARY])
    assert clashes == ["cell lib__inv_1 is in [library] cells and pending has scope:cell:lib__inv_*"]


def test_fault_patch_with_scope_row_reported():
    print("checking that a [[fault]] patch with a scope:fault row is reported")
    configuration = LIBRARY + '\n[[fault]]\npatch = "tests/faults/swapped_inputs.patch"\nfails = "lvs"\n'
    clashes = scope_clashes(PENDING_CLEAN, [configuration])
    print(f"  {clashes}")
    assert clashes == ["fault swapped_inputs is in [[fault]] patch tests/faults/swapped_inputs.patch "
                       "and pending has scope:fault:swapped_inputs"]


def test_fault_with_one_entry_planted_and_the_other_pending():
    print("checking that a scope:fault row may name a fault's entry that is still to come")
    configuration = LIBRARY + '\n[[fault]]\npatch = "tests/faults/swapped_inputs.patch"\nfails = "lvs:lib__nand2_1"\n'
    pending = "scope:fault:swapped_inputs   its second entry must fail spec:vector_mismatches, with the bench\n"
    assert scope_clashes(pending, [configuration]) == []


@pytest.mark.parametrize("reason", [
    "its second entry comes with the bench",
    "its second entry must fail lvs:lib__nand2_1, with the bench",
], ids=["no_check_named", "planted_check_named"])
def test_fault_scope_row_that_names_no_open_entry_reported(reason):
    print(f"checking that a scope:fault row beside a planted patch is a clash when its reason is {reason!r}")
    configuration = LIBRARY + '\n[[fault]]\npatch = "tests/faults/swapped_inputs.patch"\nfails = "lvs:lib__nand2_1"\n'
    clashes = scope_clashes(f"scope:fault:swapped_inputs   {reason}\n", [configuration])
    assert len(clashes) == 1


def test_fault_name_with_scope_row_reported():
    print("checking that a named [[fault]] with a scope:fault row is reported")
    configuration = LIBRARY + '\n[[fault]]\nname = "swapped_inputs"\ncommand = "make check"\n'
    assert len(scope_clashes(PENDING_CLEAN, [configuration])) == 1


@pytest.mark.parametrize("line", [
    "scope:cell:lib__inv_1",
    "scope:cell:lib__inv_1   ",
    "scope:cell   drawn later",
    "scope::lib__inv_1   drawn later",
    "scope:cell:lib__inv_1:extra   drawn later",
], ids=["no_reason", "blank_reason", "no_cell", "empty_check", "four_parts"])
def test_garbled_pending_row_refused(line):
    print(f"checking that the pending row {line!r} is refused")
    with pytest.raises(ValueError):
        pending_scope(PENDING_CLEAN + line + "\n")


def test_garbled_configuration_refused():
    print("checking that a configuration that is not TOML is refused")
    with pytest.raises(tomllib.TOMLDecodeError):
        scope_clashes(PENDING_CLEAN, ["[library\ncells = ["])


def test_missing_included_file_fails(tmp_path):
    print("reading a configuration whose included file does not exist")
    path = tmp_path / "nokit.toml"
    path.write_text('include = "signoff/nokit.limits.toml"\n' + LIBRARY)
    with pytest.raises(FileNotFoundError):
        configuration_texts(path)

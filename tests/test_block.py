"""Routed block check and report tests"""

import re
import shutil
import subprocess
import sys

import pytest

from uplatile import block, cells, leakage

CASES = block.ROOT / "tests" / "cases" / "block"
TT = block.ROOT / "build" / "views" / "lib" / "uplatile__tt_025C_1v80.lib"

# Output of report.tcl, cut to what the parser reads, with OpenROAD's own lines among it
REPORT = """OpenROAD v2.0
read_liberty lib
setup_slack_ns=6.098433
hold_slack_ns=2.478456
leakage_w=1.15e-09
die_area_um2=7417.5
core_area_um2=6026.4
master=uplatile__inv_2 type=CORE count=45 area_um2=5.6304
master=uplatile__tap_1 type=CORE_WELLTAP count=90 area_um2=1.8768
"""


def built(folder):
    """A block folder of make block, or a failure that says how to make it."""
    for name in ("6_final.odb", "6_final.def", "6_final.spef", "6_final.sdc", "6_final.v"):
        if not (folder / name).is_file():
            pytest.fail(f"{folder / name}: no such file; run make block")
    return folder


# Cell-count check

def test_every_row_cell_passes(capsys):
    print("counting the row cells of a DEF case that holds each once")
    found = block.check_counts(CASES / "all_row_cells.def")
    assert found == {name: 1 for name in cells.GENERATORS}
    assert "all 10 row cells are placed" in capsys.readouterr().out


@pytest.mark.parametrize("case, missing", [("no_decap_8.def", "uplatile__decap_8"), ("no_tap_1.def", "uplatile__tap_1")])
def test_missing_cell_fails(case, missing):
    print(f"counting the row cells of {case}")
    with pytest.raises(block.BlockError, match=f"no instance of {missing}$"):
        block.check_counts(CASES / case)


@pytest.mark.parametrize("case, message", [
    ("garbled_component.def", "component 4 can't be read"),
    ("master_missing.def", "component 2 can't be read"),
    ("wrong_count.def", "COMPONENTS gives 11, the section holds 10"),
    ("no_components.def", "no COMPONENTS section"),
])
def test_garbled_def_fails(case, message):
    print(f"reading {case}")
    with pytest.raises(block.BlockError, match=message):
        block.read_def(CASES / case)


def test_missing_def_fails(tmp_path):
    print("reading a DEF file that is not there")
    with pytest.raises(block.BlockError, match="No such file"):
        block.read_def(tmp_path / "6_final.def")


def test_def_without_die_fails(tmp_path):
    print("reading a DEF case with its DIEAREA taken out")
    text = (CASES / "all_row_cells.def").read_text()
    case = tmp_path / "no_die.def"
    case.write_text(re.sub(r"^DIEAREA.*\n", "", text, flags=re.M))
    with pytest.raises(block.BlockError, match="no DIEAREA"):
        block.read_def(case)


def test_statement_over_two_lines_and_escaped_name():
    print("reading a component statement over two lines and a name with escaped brackets")
    placement = block.read_def(CASES / "all_row_cells.def")
    assert ("cell_8", "uplatile__buf_4") in placement.components
    assert ("spare\\[0\\].gate", "uplatile__nand2b_1") in placement.components
    assert placement.die == (0.0, 0.0, 46.0, 8.16)


def test_command_exits_non_zero_on_a_missing_cell():
    print("running python -m uplatile.block count on the case without decap_8")
    run = subprocess.run([sys.executable, "-m", "uplatile.block", "count", str(CASES / "no_decap_8.def")],
                         cwd=block.ROOT, capture_output=True, text=True)
    print(run.stdout + run.stderr)
    assert run.returncode != 0
    assert "uplatile__decap_8            0" in run.stdout
    assert "no instance of uplatile__decap_8" in run.stderr


# Report parser

def test_report_is_read():
    print("reading a report of report.tcl")
    figures, masters = block.parse_report(REPORT, "case")
    assert figures["setup_slack_ns"] == 6.098433 and figures["core_area_um2"] == 6026.4
    assert masters["uplatile__tap_1"] == {"type": "CORE_WELLTAP", "count": 90, "area_um2": 1.8768}


@pytest.mark.parametrize("change, message", [
    (("hold_slack_ns=2.478456\n", ""), "no hold_slack_ns"),
    (("leakage_w=1.15e-09", "leakage_w=nan"), "not a finite number"),
    (("die_area_um2=7417.5", "die_area_um2=7417,5"), "is not a number"),
    (("count=45", "count=many"), "can't read"),
    (("read_liberty lib", "[ERROR STA-0001] no file"), "OpenROAD reported"),
    (("core_area_um2=6026.4\n", "core_area_um2=6026.4\ncore_area_um2=6026.4\n"), "core_area_um2 given twice"),
])
def test_garbled_report_fails(change, message):
    print(f"reading a report with '{change[0].strip()}' changed")
    with pytest.raises(block.BlockError, match=re.escape(message)):
        block.parse_report(REPORT.replace(*change), "case")


def test_report_without_masters_fails():
    print("reading a report that lists no master")
    text = "\n".join(line for line in REPORT.splitlines() if not line.startswith("master="))
    with pytest.raises(block.BlockError, match="no master listed"):
        block.parse_report(text, "case")


def test_missing_block_fails(tmp_path):
    print("reporting a block folder that holds nothing")
    with pytest.raises(block.BlockError, match="6_final.odb: no such file"):
        block.run_report(tmp_path, TT)


# Liberty leakage

def test_liberty_leakage_by_hand():
    print("summing the Liberty leakage of 45 inv_2 and 90 tap_1 by hand")
    if not TT.is_file():
        pytest.fail(f"{TT}: no such file; run make library")

    # Read the figure with a pattern of its own
    text = TT.read_text()
    group = text[text.index('cell ("uplatile__inv_2")'):]
    figure = float(re.search(r"cell_leakage_power : ([0-9.eE+-]+);", group)[1])
    unit = re.search(r'leakage_power_unit : "1nW"', text)
    assert unit, "the hand calculation takes nW"
    masters = {"uplatile__inv_2": {"type": "CORE", "count": 45, "area_um2": 5.6304},
               "uplatile__tap_1": {"type": "CORE_WELLTAP", "count": 90, "area_um2": 1.8768}}
    assert block.liberty_leakage(TT, masters) == pytest.approx(45 * figure * 1e-9, rel=1e-12)


def test_liberty_leakage_refuses_a_cell_it_lacks():
    print("summing the Liberty leakage of a logic cell that the Liberty does not hold")
    masters = {"uplatile__nand3_1": {"type": "CORE", "count": 1, "area_um2": 1.0}}
    with pytest.raises(block.BlockError, match="no cell uplatile__nand3_1"):
        block.liberty_leakage(TT, masters)


def test_liberty_leakage_refuses_a_garbled_unit(tmp_path):
    print("summing the Liberty leakage with the power unit garbled")
    case = tmp_path / "garbled.lib"
    case.write_text(TT.read_text().replace('leakage_power_unit : "1nW"', 'leakage_power_unit : "1nX"'))
    masters = {"uplatile__inv_2": {"type": "CORE", "count": 1, "area_um2": 5.6304}}
    with pytest.raises(block.BlockError, match="is not a power"):
        block.liberty_leakage(case, masters)


def test_wrong_library_name_fails():
    print("asking for the Liberty files of the library nokit")
    with pytest.raises(block.BlockError, match="no library nokit"):
        block.liberty_paths("nokit")


# Built blocks

@pytest.fixture(scope="module")
def results():
    """Both blocks reported once for the tests below."""
    return {library: block.summary(library, built(folder)) for library, folder in block.BLOCKS.items()}


def test_built_block_holds_every_row_cell():
    print("counting the row cells of build/block/6_final.def")
    found = block.check_counts(built(block.BLOCKS["uplatile"]) / "6_final.def")
    assert min(found.values()) > 0


@pytest.mark.parametrize("library", list(block.BLOCKS))
def test_openroad_leakage_agrees_with_liberty_sum(results, library):
    print(f"comparing OpenSTA's leakage of the {library} block with the sum of Liberty figures at tt")
    corner = results[library]["corners"]["tt"]
    print(f"Liberty sum {corner['liberty_leakage_w']:.4g} W, OpenSTA {corner['sta_leakage_w']:.4g} W")
    assert 0.8 < corner["sta_leakage_w"] / corner["liberty_leakage_w"] < 1.25


@pytest.mark.parametrize("library", list(block.BLOCKS))
def test_ss_is_slower_than_tt(results, library):
    print(f"comparing the worst setup slack of the {library} block at ss and tt")
    corners = results[library]["corners"]
    assert corners["ss"]["setup_slack_ns"] < corners["tt"]["setup_slack_ns"]


@pytest.mark.parametrize("library", list(block.BLOCKS))
def test_areas_agree_with_liberty_and_def(results, library):
    print(f"comparing the {library} block's areas with its Liberty, its DEF and its rows")
    result = results[library]
    path = block.liberty_paths(library)["tt"]
    for master, entry in result["masters"].items():
        found = leakage.library(path).find("cell", master)
        if found:
            assert entry["area_um2"] == pytest.approx(found[0].number("area"), abs=1e-4), master

    # Die from the DEF, core in whole sites
    x0, y0, x1, y1 = block.read_def(block.BLOCKS[library] / "6_final.def").die
    assert result["die_area_um2"] == pytest.approx((x1 - x0) * (y1 - y0), rel=1e-9)
    site = 0.46 * 4.08 if library == "uplatile" else 0.46 * 2.72
    assert result["core_area_um2"] / site == pytest.approx(round(result["core_area_um2"] / site), abs=1e-6)
    assert result["utilisation"] == pytest.approx(result["cell_area_um2"] / result["core_area_um2"])


@pytest.mark.parametrize("library", list(block.BLOCKS))
def test_slack_agrees_with_standalone_sta(results, library, tmp_path):
    print(f"timing the {library} block's Verilog again with the standalone sta at tt")
    if shutil.which("sta") is None:
        pytest.fail("sta: not on PATH")
    folder = block.BLOCKS[library]
    script = tmp_path / "slack.tcl"
    script.write_text("\n".join([
        f"read_liberty {block.liberty_paths(library)['tt']}",
        f"read_verilog {folder / '6_final.v'}",
        "link_design wrapper",
        f"read_sdc {folder / '6_final.sdc'}",
        f"read_spef {folder / '6_final.spef'}",
        "puts \"setup=[sta::format_time [sta::worst_slack_cmd max] 6]\"",
        "puts \"hold=[sta::format_time [sta::worst_slack_cmd min] 6]\"",
        "exit"]) + "\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=300)
    print(run.stdout[-500:] + run.stderr[-500:])
    assert run.returncode == 0
    setup = float(re.search(r"^setup=(\S+)$", run.stdout, re.M)[1])
    hold = float(re.search(r"^hold=(\S+)$", run.stdout, re.M)[1])
    corner = results[library]["corners"]["tt"]
    assert setup == pytest.approx(corner["setup_slack_ns"], abs=0.001)
    assert hold == pytest.approx(corner["hold_slack_ns"], abs=0.001)


@pytest.mark.parametrize("order", ["inv_2 first", "nand2b_1 first"])
def test_leakage_share_names_the_largest(order):
    print(f"naming the cell with the largest leakage share, {order}")
    entries = [("uplatile__inv_2", {"type": "CORE", "count": 1, "area_um2": 5.6304}),
               ("uplatile__nand2b_1", {"type": "CORE", "count": 10, "area_um2": 9.384})]
    if order != "inv_2 first":
        entries.reverse()
    result = {"library": "uplatile", "block": "case", "masters": dict(entries)}
    assert "the 10 instances of `uplatile__nand2b_1`" in block.leakage_shares(result, "the case")

    # Swap the counts, so that inv_2 carries more
    result["masters"]["uplatile__inv_2"]["count"], result["masters"]["uplatile__nand2b_1"]["count"] = 10, 1
    assert "the 10 instances of `uplatile__inv_2`" in block.leakage_shares(result, "the case")


def test_flow_settings_are_read():
    print("reading the shared settings of flow/wrapper/common.mk")
    settings = block.flow_settings()
    assert set(settings) == set(block.SHARED)


def test_flow_settings_without_a_setting_fail(tmp_path):
    print("reading a common.mk without PLACE_DENSITY")
    case = tmp_path / "common.mk"
    case.write_text("\n".join(line for line in block.SETTINGS.read_text().splitlines() if "PLACE_DENSITY" not in line))
    with pytest.raises(block.BlockError, match="no PLACE_DENSITY"):
        block.flow_settings(case)

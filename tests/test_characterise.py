"""Characteriser tests"""

import dataclasses
import json
import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from uplatile import logic, tiles
from uplatile.characterise import __main__ as command
from uplatile.characterise import compare, corners, job, liberty, reader, spice
from uplatile.characterise.spice import CharacterisationError

TT = corners.Corner("tt", "tt", 1.8, 25)

# Made-up cell for the side-state tests: A switches Y in three side states of B and C.
TEST_CELL = "test__a21o"
TEST_FUNCTION = "A|(B&C)"
TEST_NETLIST = f""".subckt {TEST_CELL} A B C VGND VNB VPB VPWR Y
.ends {TEST_CELL}
"""


@pytest.fixture
def test_cell(tmp_path, monkeypatch):
    """The made-up cell with its function and an empty extracted netlist."""
    (tmp_path / f"{TEST_CELL}.spice").write_text(TEST_NETLIST)
    monkeypatch.setitem(logic.FUNCTIONS, TEST_CELL, {"Y": TEST_FUNCTION})
    return job.Cell.extracted(TEST_CELL, tmp_path)


def all_names(cell, corner=TT):
    """Every name that the parts of a cell's job print."""
    names = {}
    for part in job.parts(cell, corner):
        names.update(part.names)
    return names


def total_steps(cell, corner=TT):
    """The largest steps of all the transients of a cell's job."""
    return sum(part.steps for part in job.parts(cell, corner))


def fake_output(names, corner, delay_of, inverting=False):
    """ngspice's printed lines for every name, with delays from delay_of(tag) in s.

    The output follows the input, or its inverse where inverting is set."""
    lines = []
    for name, point in names.items():
        if name.startswith("leak_"):
            lines.append(f"{name} = 1.8e-12")
            continue
        tag, what = name.rsplit("_", 1)
        rising = "input rise" in point
        value = {"delay": delay_of(tag), "slew": 20e-12, "supply": -5e-15, "input": -3e-15 if rising else 3e-15,
                 "rest": 0.0, "level": corner.vdd if rising != inverting else 0.0}[what]
        lines.append(f"{name}                =  {value:e} targ=  1e-09 trig=  1e-09")
    return "\n".join(lines) + "\n"


# Parsing

def test_parse_reads_measurements_and_prints():
    print("parsing a meas line and a print line")
    text = "df0 =  1.11e-11 targ=  1.0e-09 trig=  1.0e-09\nleak_0 = 2.5e-13\n"
    assert spice.parse(text, ["df0", "leak_0"], "here") == {"df0": 1.11e-11, "leak_0": 2.5e-13}


def test_parse_refuses_a_missing_measurement_with_its_point():
    print("parsing an output that lacks one measurement")
    with pytest.raises(CharacterisationError, match=r"inv at tt, slew 1 ns: no measurement df1"):
        spice.parse("df0 = 1e-11\n", {"df0": "slew 0 ns", "df1": "slew 1 ns"}, "inv at tt")


def test_parse_refuses_a_garbled_value():
    print("parsing a measurement that ngspice printed as failed")
    with pytest.raises(CharacterisationError, match="not a number"):
        spice.parse("df0 = failed\n", ["df0"], "inv at tt")


def test_parse_refuses_a_value_printed_twice():
    print("parsing a name printed twice")
    with pytest.raises(CharacterisationError, match="printed twice"):
        spice.parse("df0 = 1e-11\ndf0 = 2e-11\n", ["df0"], "inv at tt")


def test_a_failed_measurement_in_ngspice_stops_the_run(tmp_path):
    print("running ngspice on a deck whose measurement can never trigger")
    deck = ["* failing measurement", "V1 a 0 pwl(0 0 1n 1)", "R1 a 0 1k", ".control", "set num_threads=1",
            "tran 10p 2n", "meas tran late trig v(a) val=2 rise=1 targ v(a) val=0.5 rise=1", ".endc", ".end"]
    with pytest.raises(CharacterisationError, match="ramp at tt: ngspice said 'Error: measure  late"):
        spice.run(deck, tmp_path / "run", "ramp at tt")


@pytest.mark.parametrize("line", ["Warning from checkvalid: vector verdict is not available or has zero length.",
                                  "PPerror: syntax error"])
def test_a_lost_vector_or_misread_line_stops_the_run(tmp_path, line):
    print(f"running an ngspice that only warns: {line}")
    ngspice = tmp_path / "ngspice"
    ngspice.write_text(f"#!/bin/sh\necho 'verdict = 1'\necho '{line}'\n")
    ngspice.chmod(0o755)
    with pytest.raises(CharacterisationError, match=f"ngspice said '{re.escape(line)}'"):
        spice.run(["* warned", ".end"], tmp_path / "run", "here", ngspice=str(ngspice))


def test_missing_ngspice_fails(tmp_path):
    print("running a deck with an ngspice that is not there")
    with pytest.raises(CharacterisationError, match="not found"):
        spice.run(["* nothing", ".end"], tmp_path, "here", ngspice="no-such-ngspice")


# Cells

def test_missing_extracted_netlist_fails(tmp_path):
    print("reading a cell whose extracted netlist is missing")
    with pytest.raises(CharacterisationError, match="no extracted netlist"):
        job.Cell.extracted("uplatile__inv_2", tmp_path)


def test_netlist_without_the_subcircuit_fails(tmp_path):
    print("reading an extracted netlist that holds another cell")
    (tmp_path / "uplatile__inv_2.spice").write_text(".subckt nokit__inv_2 A Y\n.ends\n")
    with pytest.raises(CharacterisationError, match="has no .subckt uplatile__inv_2"):
        job.Cell.extracted("uplatile__inv_2", tmp_path)


def test_arcs_of_the_test_cell(test_cell):
    print("finding the arcs and side states of A|(B&C)")
    arcs = {(pin, output): (sense, sides) for pin, output, sense, sides in test_cell.arcs()}
    sense, sides = arcs[("A", "Y")]
    assert sense == "positive_unate"
    assert [logic.when(side) for side in sides] == ["!B&!C", "!B&C", "B&!C"]
    assert arcs[("B", "Y")][1] == [{"A": 0, "C": 1}]


def test_slowest_in_both_orders():
    print("picking the slowest of unequal delays in both orders")
    assert job.slowest([1e-11, 3e-11, 2e-11]) == 1
    assert job.slowest([3e-11, 1e-11, 2e-11]) == 0
    assert job.slowest([2e-11, 1e-11, 3e-11]) == 2
    with pytest.raises(ValueError):
        job.slowest([])


def test_tables_take_the_slowest_side_state_at_each_point(test_cell, tmp_path, monkeypatch):
    print("checking that each table point holds its slowest side state, in both orders")

    # Make side state 0 slowest at point 00 and side state 2 slowest at point 11.
    def delay_of(tag):
        side, point = re.match(r"a0s(\d)p(\d\d)", tag).groups() if tag.startswith("a0") else ("0", "99")
        slow = {"00": "0", "11": "2"}.get(point)
        return 90e-12 if side == slow else 10e-12 + 1e-12 * int(side)

    names = all_names(test_cell)
    monkeypatch.setattr(spice, "run", lambda lines, folder, where: fake_output(names, TT, delay_of))
    result = job.run(test_cell, TT, tmp_path)
    arc = next(arc for arc in result["arcs"] if arc["related_pin"] == "A")
    assert arc["cell_rise"][0][0] == pytest.approx(90e-12)
    assert arc["cell_rise"][1][1] == pytest.approx(90e-12)
    assert arc["cell_rise"][2][2] == pytest.approx(12e-12)


def test_a_missing_table_point_stops_the_run_with_its_point(test_cell, tmp_path, monkeypatch):
    print("dropping one measurement from the output of a whole run")
    names = all_names(test_cell)
    text = fake_output(names, TT, lambda tag: 10e-12)
    text = re.sub(r"^a0s1p34f_delay .*\n", "", text, flags=re.M)
    monkeypatch.setattr(spice, "run", lambda lines, folder, where: text)
    with pytest.raises(CharacterisationError, match=r"test__a21o at tt, A to Y, side state !B&C, slew 0.122474 ns, load 0.0380118 pF, input rise, delay"):
        job.run(test_cell, TT, tmp_path)


def test_an_unsettled_output_stops_the_run(test_cell, tmp_path, monkeypatch):
    print("giving one output a level short of its rail")
    names = all_names(test_cell)
    text = fake_output(names, TT, lambda tag: 10e-12)
    text = re.sub(r"^(a0s0p66f_level\s+=\s+)\S+", r"\g<1>1.7", text, flags=re.M)
    monkeypatch.setattr(spice, "run", lambda lines, folder, where: text)
    with pytest.raises(CharacterisationError, match="not settled"):
        job.run(test_cell, TT, tmp_path)


def test_energy_subtracts_the_load_only_where_it_charges(test_cell, tmp_path, monkeypatch):
    print("checking the energy of each edge against a hand calculation")
    names = all_names(test_cell)
    monkeypatch.setattr(spice, "run", lambda lines, folder, where: fake_output(names, TT, lambda tag: 10e-12))
    result = job.run(test_cell, TT, tmp_path)
    arc = result["arcs"][0]

    # The supply gives 5 fC at 1.8 V, 9 fJ; a rising output takes C V^2 of it for its load.
    load = job.LOADS_PF[3] * 1e-12
    assert arc["fall_power"][3][3] == pytest.approx(9e-15)
    assert arc["rise_power"][3][3] == pytest.approx(9e-15 - load * 1.8 ** 2)


def test_pin_capacitance_is_charge_over_swing(test_cell, tmp_path, monkeypatch):
    print("checking the input capacitance against a hand calculation")
    names = all_names(test_cell)
    monkeypatch.setattr(spice, "run", lambda lines, folder, where: fake_output(names, TT, lambda tag: 10e-12))
    result = job.run(test_cell, TT, tmp_path)

    # 3 fC over 1.8 V
    assert result["pins"]["A"]["rise_capacitance_f"] == pytest.approx(3e-15 / 1.8)
    assert result["pins"]["A"]["fall_capacitance_f"] == pytest.approx(3e-15 / 1.8)


# Corners and Liberty

def test_library_names_follow_the_kit():
    print("naming the libraries of the locked corners")
    assert [corner.library for corner in corners.load()] == ["uplatile__tt_025C_1v80", "uplatile__ss_100C_1v60"]
    assert corners.Corner("cold", "ss", 1.6, -40).library == "uplatile__ss_n40C_1v60"


def test_corner_without_a_supply_is_refused(tmp_path):
    print("reading a limits file whose corner has no vdd")
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(corners.CornerError, match="no 'vdd'"):
        corners.load(path)


def test_options_without_gmin_are_refused(tmp_path):
    print("reading a limits file whose options set no gmin")
    path = tmp_path / "limits.toml"
    path.write_text('[spice]\noptions = "reltol=1e-4"\n')
    with pytest.raises(corners.CornerError, match="no gmin"):
        corners.options(path)


def test_liberty_units(test_cell, tmp_path, monkeypatch):
    print("writing one cell's Liberty and reading back its units")
    names = all_names(test_cell)
    monkeypatch.setattr(spice, "run", lambda lines, folder, where: fake_output(names, TT, lambda tag: 10e-12))
    result = job.run(test_cell, TT, tmp_path)
    text = liberty.library(TT, [result], {TEST_CELL: 5.6304})
    assert text.startswith("/* Generated by python -m uplatile.characterise")

    # 1.8 pW is 1.8e-3 nW, 10 ps is 0.01 ns, and 3 fC over 1.8 V is 1.667e-3 pF.
    assert "cell_leakage_power : 0.0018;" in text
    assert re.search(r'cell_rise \("delay_template"\) \{.*?values\("0\.01, ', text, re.S)
    assert re.search(r'pin \("A"\) \{\s+direction : "input";\s+capacitance : 0\.001666666667;', text)


def test_logic_refuses_a_garbled_function():
    print("evaluating functions that can't be read")
    for garbled in ("A &", "(A", "A $ B"):
        with pytest.raises(logic.FunctionError):
            logic.evaluate(garbled, {"A": 1, "B": 0})


# Liberty against the logical-effort fit

def test_liberty_delay_against_the_fitted_line(tmp_path):
    """Compare inv_2's committed tt tables with tau_int + R_eff C from the effort bench at the same slew.

    The line is fitted to delays at 2 to 40 fF, so the point at 12.9 fF lies inside it. A factor of 2
    in load or time, or tables with rise and fall swapped, fall outside the band."""
    from uplatile import effort

    print("running the effort bench at tt for the fitted line")
    fits = effort.measure(TT, folder=tmp_path)["fits"]
    library = reader.parse((job.ROOT / "views" / "lib" / "uplatile__tt_025C_1v80.lib").read_text())
    timing = library.one("cell", "uplatile__inv_2").one("pin", "Y").one("timing")
    row, column = job.SLEWS_NS.index(effort.SLEW_NS), 3
    load_ff = job.LOADS_PF[column] * 1000
    for edge in ("rise", "fall"):
        by_hand = fits[edge]["tau_int_ps"] + fits[edge]["r_eff_kohm"] * load_ff
        table = timing.one(f"cell_{edge}").table()[2][row][column] * 1000
        print(f"  {edge}: table {table:.1f} ps, tau_int + R_eff C {by_hand:.1f} ps")
        assert table == pytest.approx(by_hand, rel=0.1)
    assert fits["rise"]["r_eff_kohm"] > 1.5 * fits["fall"]["r_eff_kohm"]


# Liberty reader

TABLE_LIBRARY = """library ("nokit__tt_025C_1v80") {
    /* One cell with one table */
    cell ("nokit__inv_1") {
        area : 3.75;
        pin ("Y") {
            timing () {
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.1, 0.2, 0.3", \\
                            "0.4, 0.5, 0.6");
                }
            }
        }
    }
}
"""


def rise_table(text):
    """The cell_rise group of the inverter in a Liberty text."""
    return reader.parse(text).one("cell", "nokit__inv_1").one("pin", "Y").one("timing").one("cell_rise")


def test_reader_reads_a_table():
    print("reading back a table of two slews and three loads")
    index_1, index_2, values = rise_table(TABLE_LIBRARY).table()
    assert index_1 == [0.01, 0.1]
    assert index_2 == [0.001, 0.01, 0.1]
    assert values == [[0.1, 0.2, 0.3], [0.4, 0.5, 0.6]]


@pytest.mark.parametrize("text, message", [
    (TABLE_LIBRARY.rsplit("}", 1)[0], "unbalanced braces"),
    (TABLE_LIBRARY + "}\n", "after the library group"),
], ids=["one_too_few", "one_too_many"])
def test_reader_refuses_unbalanced_braces(text, message):
    print(f"parsing a library whose braces do not pair up ({message})")
    with pytest.raises(reader.LibertyError, match=message):
        reader.parse(text)


ROWS = '"0.1, 0.2, 0.3", \\\n                            "0.4, 0.5, 0.6"'


@pytest.mark.parametrize("rows", [
    '"0.1, 0.2, 0.3", "0.4, 0.5"',
    '"0.1, 0.2, 0.3", "0.4, 0.5, 0.6, 0.7"',
    '"0.1, 0.2, 0.3"',
    '"0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9"',
], ids=["value_short", "value_over", "row_short", "row_over"])
def test_reader_refuses_values_that_do_not_fit(rows):
    print(f"reading a 2 by 3 table whose values are {rows}")
    assert ROWS in TABLE_LIBRARY
    with pytest.raises(reader.LibertyError, match="values do not fit the indices"):
        rise_table(TABLE_LIBRARY.replace(ROWS, rows)).table()


ONE_INDEX = """library (nokit) {
    cell (nokit__latch_1) {
        pin (CLK) {
            timing () {
                timing_type : "min_pulse_width";
                fall_constraint (pulse_width_template) {
                    index_1("0.02, 0.1, 0.5");
                    values(VALUES);
                }
            }
        }
    }
}
"""


def pulse_table(values):
    """The pulse width table of a one-index library whose values are given as Liberty text."""
    text = ONE_INDEX.replace("VALUES", values)
    return reader.parse(text).one("cell", "nokit__latch_1").one("pin", "CLK").one("timing").one("fall_constraint").table()


@pytest.mark.parametrize("values", ['"0.13, 0.18, 0.43"', '"0.13", "0.18", "0.43"'], ids=["one_string", "one_per_row"])
def test_reader_reads_a_table_of_one_index(values):
    print(f"reading a pulse width table of one index written as {values}")
    assert pulse_table(values) == ([0.02, 0.1, 0.5], [], [[0.13], [0.18], [0.43]])


@pytest.mark.parametrize("values", ['"0.13, 0.18"', '"0.13, 0.18, 0.43, 0.5"', '"0.13", "0.18"'],
                         ids=["value_short", "value_over", "row_short"])
def test_reader_refuses_a_table_of_one_index_that_does_not_fit(values):
    print(f"reading a pulse width table of three slews whose values are {values}")
    with pytest.raises(reader.LibertyError, match="values do not fit the indices"):
        pulse_table(values)


@pytest.mark.parametrize("old, new, read", [
    ("area : 3.75;", "area : nan;", lambda group: group.number("area")),
    ("area : 3.75;", "area : inf;", lambda group: group.number("area")),
    ('"0.4, 0.5, 0.6"', '"0.4, nan, 0.6"', lambda group: group.one("pin", "Y").one("timing").one("cell_rise").table()),
], ids=["nan_attribute", "infinite_attribute", "nan_table_value"])
def test_reader_refuses_a_non_finite_number(old, new, read):
    print(f"reading a library with {new}")
    assert old in TABLE_LIBRARY
    cell = reader.parse(TABLE_LIBRARY.replace(old, new)).one("cell", "nokit__inv_1")
    with pytest.raises(reader.LibertyError, match="not a finite number"):
        read(cell)


def test_reader_refuses_an_attribute_given_twice():
    print("parsing a cell whose area is given twice")
    with pytest.raises(reader.LibertyError, match="area given twice"):
        reader.parse(TABLE_LIBRARY.replace("area : 3.75;", "area : 3.75;\n        area : 5.0;"))


def test_one_refuses_two_groups_of_the_same_name():
    print("asking for the one inverter of a library that holds two, and of one that holds none")
    cell = TABLE_LIBRARY[TABLE_LIBRARY.index('    cell ("nokit__inv_1")'):TABLE_LIBRARY.rindex("}")]
    twice = reader.parse(TABLE_LIBRARY[:TABLE_LIBRARY.rindex("}")] + cell + "}\n")
    assert len(twice.find("cell", "nokit__inv_1")) == 2
    with pytest.raises(reader.LibertyError, match="2 groups cell nokit__inv_1"):
        twice.one("cell", "nokit__inv_1")
    with pytest.raises(reader.LibertyError, match="0 groups cell nokit__inv_4"):
        twice.one("cell", "nokit__inv_4")


# Stored results

def test_a_stored_result_is_reused_only_for_the_same_inputs(test_cell, tmp_path, monkeypatch):
    print("running twice on the same inputs, then once on a changed netlist")
    runs = []
    names = all_names(test_cell)

    def fake_run(lines, folder, where):
        runs.append(folder)
        return fake_output(names, TT, lambda tag: 10e-12)

    monkeypatch.setattr(spice, "run", fake_run)
    sessions = len(job.parts(test_cell, TT))
    first = job.run(test_cell, TT, tmp_path / "run")
    second = job.run(test_cell, TT, tmp_path / "run")
    assert len(runs) == sessions and first == second

    # Change the netlist, which must start a new run.
    test_cell.netlist.write_text(TEST_NETLIST + "* changed\n")
    job.run(test_cell, TT, tmp_path / "run")
    assert len(runs) == 2 * sessions


def test_a_garbled_stored_result_is_run_again(test_cell, tmp_path, monkeypatch):
    print("running over a stored result that is not JSON")
    runs = []
    names = all_names(test_cell)
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "result.json").write_text("{ not json")

    def fake_run(lines, folder, where):
        runs.append(folder)
        return fake_output(names, TT, lambda tag: 10e-12)

    monkeypatch.setattr(spice, "run", fake_run)
    job.run(test_cell, TT, tmp_path / "run")
    assert len(runs) == len(job.parts(test_cell, TT))


# Window rule

def test_window_grows_with_slew_and_load():
    print("checking that the window and step follow the point's slew and load")
    small, small_step = job.window(0.01, 0.0005)
    slow, _ = job.window(1.5, 0.0005)
    heavy, heavy_step = job.window(0.01, 0.331431)
    assert small == pytest.approx((0.01 / 0.6 + job.SETTLE_NS + job.SETTLE_NS_PER_PF * 0.0005) * 1e-9)
    assert slow - small == pytest.approx((1.5 - 0.01) / 0.6 * 1e-9)
    assert heavy - small == pytest.approx(job.SETTLE_NS_PER_PF * (0.331431 - 0.0005) * 1e-9)
    assert small_step == pytest.approx(small / job.STEPS_PER_WINDOW)
    assert heavy_step == pytest.approx(job.LARGEST_STEP_PS * 1e-12)


@pytest.mark.parametrize("slew, load", [
    (job.WINDOW_SLEW_LIMIT_NS * 1.000001, 0.0005),
    (0.01, job.WINDOW_LOAD_LIMIT_PF * 1.000001),
    (0.0, 0.0005),
    (0.01, -0.0005),
], ids=["slew_just_past", "load_just_past", "no_slew", "negative_load"])
def test_window_refuses_a_point_past_its_limits(slew, load):
    print(f"asking the window rule for slew {slew} ns and load {load} pF")
    job.window(job.WINDOW_SLEW_LIMIT_NS, job.WINDOW_LOAD_LIMIT_PF)
    with pytest.raises(CharacterisationError, match="outside"):
        job.window(slew, load)


@pytest.mark.parametrize("slew, load", [(None, 0.0005), ("fast", 0.0005), (0.01, math.nan), (0.01, math.inf), (True, 0.0005)],
                         ids=["missing_slew", "garbled_slew", "nan_load", "infinite_load", "boolean_slew"])
def test_window_refuses_a_missing_or_garbled_input(slew, load):
    print(f"asking the window rule for slew {slew!r} and load {load!r}")
    with pytest.raises(CharacterisationError, match="not a number"):
        job.window(slew, load)


# Jobs split into parts

@pytest.mark.parametrize("costs, limit, parts, totals", [
    ([5, 3, 3, 1], 6, [0, 1, 1, 0], [6, 6]),
    ([1, 3, 3, 5], 6, [0, 1, 1, 0], [6, 6]),
    ([4, 4, 4], 100, [0, 0, 0], [12]),
    ([], 10, [], [0]),
], ids=["largest_first", "largest_last", "one_part", "no_points"])
def test_share_fills_the_lightest_part(costs, limit, parts, totals):
    print(f"sharing costs {costs} into parts of about {limit}")
    placed = job.share(costs, limit)
    assert placed == parts
    assert [sum(cost for cost, part in zip(costs, placed) if part == number) for number in range(len(totals))] == totals


def test_share_refuses_a_limit_that_is_not_positive():
    print("sharing into parts of 0 steps")
    with pytest.raises(CharacterisationError, match="must be positive"):
        job.share([1, 2], 0)


def test_parts_hold_every_point_once(test_cell):
    print("splitting the test cell's job into parts and counting its transients")
    whole = job.parts(test_cell, TT, limit=1e12)
    split = job.parts(test_cell, TT, limit=total_steps(test_cell) / 3)
    assert len(whole) == 1 and len(split) == 3
    assert {part.count for part in split} == {3}
    names = [name for part in split for name in part.names]
    assert sorted(names) == sorted(whole[0].names)

    # A to Y has three side states, B and C one each: five sets of 7 by 7 points, and 8 input states for leakage.
    transients = [line for part in split for line in part.lines if line.startswith("tran ")]
    assert len(transients) == 5 * 7 * 7
    assert [sum(line == "op" for line in part.lines) for part in split] == [8, 0, 0]
    steps = [part.steps for part in split]
    largest = max(int(line.split()[2] and math.ceil(float(line.split()[2]) / float(line.split()[1]))) for line in transients)
    print(f"  steps per part {steps}, largest point {largest}")
    assert max(steps) - min(steps) <= largest


def test_split_job_gives_the_same_result(test_cell, tmp_path, monkeypatch):
    print("running the test cell in one part and in three, on the same fake output")
    names = all_names(test_cell)
    text = fake_output(names, TT, lambda tag: 10e-12 + 1e-12 * (sum(map(ord, tag)) % 7))
    folders = []

    def fake_run(lines, folder, where):
        folders.append(folder.relative_to(tmp_path).as_posix())
        return text

    monkeypatch.setattr(spice, "run", fake_run)
    steps = total_steps(test_cell)
    monkeypatch.setattr(job, "STEPS_PER_JOB", steps)
    whole = job.run(test_cell, TT, tmp_path / "whole")
    monkeypatch.setattr(job, "STEPS_PER_JOB", steps / 3)
    split = job.run(test_cell, TT, tmp_path / "split")
    assert folders == ["whole/part1", "split/part1", "split/part2", "split/part3"]
    assert whole["inputs_key"] != split["inputs_key"]
    whole.pop("inputs_key"), split.pop("inputs_key")
    assert whole == split


def test_a_missing_part_stops_the_merge(test_cell):
    print("merging the parts of a job with its second part missing")
    planned = job.parts(test_cell, TT, limit=total_steps(test_cell) / 3)
    values = {part.number: spice.parse(fake_output(part.names, TT, lambda tag: 10e-12), part.names, "here") for part in planned}
    job.merge(test_cell, TT, planned, values, "key")
    del values[1]
    with pytest.raises(CharacterisationError, match="test__a21o at tt: part 2 of 3 has no values"):
        job.merge(test_cell, TT, planned, values, "key")


# Grids of the PLA logic tiles

TEST_TILE = "test__tile_inv"
TEST_TILE_NETLIST = f""".subckt {TEST_TILE} A VGND VPWR Y
.ends {TEST_TILE}
"""
TEST_GRID = {"slews_ns": (0.02, 0.045, 0.1, 0.22, 0.5), "loads_pf": (0.002, 0.004, 0.008, 0.015, 0.03)}


@pytest.fixture
def test_tile(tmp_path, monkeypatch):
    """A made-up tile with a 5 by 5 grid, and only VPWR and VGND for supplies."""
    (tmp_path / f"{TEST_TILE}.spice").write_text(TEST_TILE_NETLIST)
    monkeypatch.setitem(logic.FUNCTIONS, TEST_TILE, {"Y": "!A"})
    monkeypatch.setitem(tiles.GRIDS, TEST_TILE, TEST_GRID)
    return job.Cell.extracted(TEST_TILE, tmp_path)


def fake_result(cell, tmp_path, monkeypatch):
    """A cell's result from fake ngspice output, its output inverting where every arc is negative unate."""
    names = all_names(cell)
    inverting = all(arc[2] == "negative_unate" for arc in cell.arcs())
    monkeypatch.setattr(spice, "run", lambda lines, folder, where: fake_output(names, TT, lambda tag: 10e-12, inverting))
    return job.run(cell, TT, tmp_path / cell.name)


def test_tile_takes_its_grid_and_middle_points(test_tile, test_cell):
    print("reading a tile's grid from uplatile.tiles and a row cell's from the kit")
    assert (test_tile.slews_ns, test_tile.loads_pf) == (TEST_GRID["slews_ns"], TEST_GRID["loads_pf"])
    assert test_tile.capacitance_point == test_tile.specify_point == (2, 2)
    assert (test_cell.slews_ns, test_cell.loads_pf) == (job.SLEWS_NS, job.LOADS_PF)
    assert (test_cell.capacitance_point, test_cell.specify_point) == ((3, 3), (2, 3))
    lines = job.parts(test_tile, TT)[0].lines
    assert sum(line.startswith("tran ") for line in lines) == 25
    assert "alter cload_y = 0.03p" in lines and not any("0.331431" in line for line in lines)


@pytest.mark.parametrize("slews, message", [
    ((0.02, 0.045, 0.045, 0.1), "do not rise"),
    ((0.1, 0.045), "do not rise"),
    (tuple(0.01 * (number + 1) for number in range(11)), "11 slews, not 1 to 10"),
    ((), "0 slews"),
], ids=["repeated", "falling", "eleven", "empty"])
def test_a_grid_the_deck_cannot_take_is_refused(test_tile, slews, message):
    print(f"characterising a tile whose slews are {slews}")
    with pytest.raises(CharacterisationError, match=message):
        job.parts(dataclasses.replace(test_tile, slews_ns=slews), TT)


def test_tile_tables_and_specify_use_its_grid(test_tile, tmp_path, monkeypatch):
    print("writing a tile's tables and specify line at the middle of its own grid")
    names = all_names(test_tile)
    monkeypatch.setattr(spice, "run", lambda lines, folder, where: fake_output(
        names, TT, lambda tag: 50e-12 if tag.startswith("a0s0p22") else 10e-12, inverting=True))
    result = job.run(test_tile, TT, tmp_path)
    assert result["specify_point"] == [2, 2]
    assert [len(row) for row in result["arcs"][0]["cell_rise"]] == [5] * 5
    assert command.specify(result) == ["(A => Y) = (0.050, 0.050);"]


def test_tile_pg_pins_have_no_bias(test_tile, test_cell, tmp_path, monkeypatch):
    print("writing the supply pins of a tile without bias pins and of a row cell with them")
    text = liberty.library(TT, [fake_result(test_cell, tmp_path, monkeypatch), fake_result(test_tile, tmp_path, monkeypatch)],
                           {TEST_CELL: 5.6304, TEST_TILE: 3.0})
    library = reader.parse(text)
    tile = library.one("cell", TEST_TILE)
    assert sorted(name for group in tile.find("pg_pin") for name in group.names) == ["VGND", "VPWR"]
    assert all("related_bias_pin" not in group.attributes for group in tile.find("pg_pin"))
    row = library.one("cell", TEST_CELL)
    assert row.one("pg_pin", "VPWR").attributes["related_bias_pin"] == "VPB"
    assert row.one("pg_pin", "VGND").attributes["related_bias_pin"] == "VNB"
    assert row.one("pg_pin", "VPB").attributes["physical_connection"] == "device_layer"


def test_liberty_without_supply_pins_is_refused(test_cell, tmp_path, monkeypatch):
    print("writing a cell whose result names no supply pins")
    result = fake_result(test_cell, tmp_path, monkeypatch)
    result["supplies"] = []
    with pytest.raises(ValueError, match="supply pins"):
        liberty.cell(result, 5.6304)


def test_templates_per_grid_size_read_by_opensta(test_tile, test_cell, tmp_path, monkeypatch):
    print("writing a library of a 7 by 7 row cell and a 5 by 5 tile, then reading it with OpenSTA")
    results = [fake_result(test_cell, tmp_path, monkeypatch), fake_result(test_tile, tmp_path, monkeypatch)]
    text = liberty.library(TT, results, {TEST_CELL: 5.6304, TEST_TILE: 3.0})
    library = reader.parse(text)
    templates = {group.names[0]: group for kind in ("lu_table_template", "power_lut_template") for group in library.find(kind)}
    assert sorted(templates) == ["delay_template", "delay_template_5x5", "energy_template", "energy_template_5x5"]
    assert templates["delay_template_5x5"].complex["index_1"] == ["1, 2, 3, 4, 5"]
    timing = library.one("cell", TEST_TILE).one("pin", "Y").one("timing")
    assert timing.one("cell_rise").names == ["delay_template_5x5"]
    assert library.one("cell", TEST_CELL).one("pin", "Y").find("timing")[0].one("cell_rise").names == ["delay_template"]

    # OpenSTA warns of a table whose template is not in the library.
    if shutil.which("sta") is None:
        pytest.fail("sta: not on PATH")
    path = tmp_path / "mixed.lib"
    path.write_text(text)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nexit\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    print(run.stdout + run.stderr)
    assert run.returncode == 0
    assert not re.search(r"warning|error", run.stdout + run.stderr, re.I)


# Comparison of two characterisations

def test_comparison_limit_is_the_larger_of_share_and_floor():
    print("comparing times just inside and just past 1% and 2 ps")
    assert compare.ratio(1e-9, 1.0099e-9) < 1 < compare.ratio(1e-9, 1.0101e-9)
    assert compare.ratio(1e-9, 0.9899e-9) > 1
    assert compare.ratio(100e-12, 101.99e-12) < 1 < compare.ratio(100e-12, 102.01e-12)
    assert compare.ratio(-70e-12, -72.01e-12) > 1


def test_comparison_worst_in_both_orders():
    print("picking the worst of unequal ratios in both orders")
    rows = [{"ratio": 0.2}, {"ratio": 0.9}, {"ratio": 0.5}]
    assert compare.worst(rows, lambda row: row["ratio"]) is rows[1]
    assert compare.worst(rows[::-1], lambda row: row["ratio"]) is rows[1]
    with pytest.raises(compare.ComparisonError):
        compare.worst([], lambda row: row["ratio"])


def write_results(folder, result, change=None):
    """A results folder of one cell at tt, with one table value changed."""
    data = json.loads(json.dumps(result))
    if change:
        kind, row, column, value = change
        data["arcs"][0][kind][row][column] = value
    (folder / "tt" / data["cell"]).mkdir(parents=True)
    (folder / "tt" / data["cell"] / "result.json").write_text(json.dumps(data))


def test_comparison_command_fails_a_point_past_the_limit(test_cell, tmp_path, monkeypatch, capsys):
    print("comparing two result folders that differ at one point, inside and past the limit")
    result = fake_result(test_cell, tmp_path / "runs", monkeypatch)
    write_results(tmp_path / "before", result)
    write_results(tmp_path / "inside", result, ("cell_rise", 6, 6, 11.9e-12))
    write_results(tmp_path / "past", result, ("cell_fall", 0, 0, 12.1e-12))
    assert compare.main([str(tmp_path / "before"), str(tmp_path / "inside")]) == 0
    assert compare.main([str(tmp_path / "before"), str(tmp_path / "past")]) == 1
    assert "cell_fall at (0, 0) 10.00 ps to 12.10 ps, 1.05 of its limit" in capsys.readouterr().out


def test_comparison_refuses_a_missing_or_garbled_result(test_cell, tmp_path, monkeypatch):
    print("comparing with a folder that lacks the cell, then with one whose result is not JSON")
    write_results(tmp_path / "before", fake_result(test_cell, tmp_path / "runs", monkeypatch))
    (tmp_path / "after").mkdir()
    with pytest.raises(compare.ComparisonError, match="no such file"):
        compare.main([str(tmp_path / "before"), str(tmp_path / "after")])
    (tmp_path / "after" / "tt" / TEST_CELL).mkdir(parents=True)
    (tmp_path / "after" / "tt" / TEST_CELL / "result.json").write_text("{ not json")
    with pytest.raises(compare.ComparisonError, match="not JSON"):
        compare.main([str(tmp_path / "before"), str(tmp_path / "after")])
    with pytest.raises(compare.ComparisonError, match="no results"):
        compare.main([str(tmp_path / "after" / "tt"), str(tmp_path / "before")])


# One point against a second simulation

def plain_deck(cell, corner, slew_ns, load_pf):
    """One transient of one instance into one load, at a fixed small step: the input rises at 1 ns and falls at 11 ns."""
    vdd = corner.vdd
    ramp = slew_ns / 0.6
    lines = spice.header("plain inv_2 point", corner) + [
        f'.include "{cell.netlist.resolve()}"',
        f"Vpwr pwr 0 {vdd:g}",
        f"Va a 0 pwl(0 0 1n 0 {1 + ramp:.9g}n {vdd:g} 11n {vdd:g} {11 + ramp:.9g}n 0)",
        f"X1 a 0 0 pwr pwr y {cell.name}",
        f"C1 y 0 {load_pf:g}p",
        ".control", "set num_threads=1", "tran 0.5p 21n 0 0.5p"]
    for name, start, way, out in (("fall", 1, "rise", "fall"), ("rise", 11, "fall", "rise")):
        low, high = (0.2 * vdd, 0.8 * vdd) if out == "rise" else (0.8 * vdd, 0.2 * vdd)
        lines += [f"meas tran {name}_delay trig v(a) val={vdd / 2:g} td={start}n {way}=1 targ v(y) val={vdd / 2:g} td={start}n {out}=1",
                  f"meas tran {name}_slew trig v(y) val={low:g} td={start}n {out}=1 targ v(y) val={high:g} td={start}n {out}=1"]
    return lines + [".endc", ".end"], ["fall_delay", "fall_slew", "rise_delay", "rise_slew"]


def test_one_point_of_inv_2_against_a_plain_deck(tmp_path):
    print("running one point of uplatile__inv_2 at tt through the per-point deck and through a plain deck")
    cell = job.Cell.extracted("uplatile__inv_2")
    slew, load = job.SLEWS_NS[3], job.LOADS_PF[3]
    one = dataclasses.replace(cell, slews_ns=(slew,), loads_pf=(load,), capacitance_point=(0, 0), specify_point=(0, 0))
    lines, names = plain_deck(cell, TT, slew, load)

    # Run the two sessions side by side.
    with ThreadPoolExecutor(max_workers=2) as pool:
        ours = pool.submit(job.run, one, TT, tmp_path / "point")
        plain = pool.submit(lambda: spice.parse(spice.run(lines, tmp_path / "plain", "plain deck"), names, "plain deck"))
        arc, values = ours.result()["arcs"][0], plain.result()
    for kind, name in (("cell_rise", "rise_delay"), ("cell_fall", "fall_delay"),
                       ("rise_transition", "rise_slew"), ("fall_transition", "fall_slew")):
        print(f"  {kind}: per-point {arc[kind][0][0] * 1e12:.3f} ps, plain {values[name] * 1e12:.3f} ps")
        assert compare.ratio(values[name], arc[kind][0][0]) <= 1

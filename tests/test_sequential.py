"""Input driver latch characterisation tests"""

import re
import stat

import pytest

from uplatile.characterise import corners, job, liberty, reader, sequential, spice
from uplatile.characterise.spice import CharacterisationError

TT = corners.Corner("tt", "tt", 1.8, 25)
SCHEMATIC = sequential.ROOT / "cells" / f"{sequential.CELL}.spice"

# Figures that the fake outputs give every search and table point, in s
SETUP_S = 111.3e-12
HOLD_S = -110.1e-12
WIDTH_S = 143.4e-12


@pytest.fixture(scope="module")
def session():
    """The whole session of tt on the schematic, written but not run."""
    return sequential.deck(SCHEMATIC, TT)


def search_values(search, low_works=0.0, high_works=1.0, edge=None, width=None, steps=None):
    """Printed values of one search that ends as asked: by default an edge at the middle of its bracket."""
    low, high = search["bracket"]
    edge = (low + high) / 2 if edge is None else edge
    width = sequential.RESOLUTION_S / 2 if width is None else width
    values = {f"{search['tag']}_lo": edge - width, f"{search['tag']}_hi": edge,
              f"{search['tag']}_lo_works": low_works, f"{search['tag']}_hi_works": high_works,
              f"{search['tag']}_steps": search["count"] if steps is None else steps}
    values.update({f"{search['tag']}_shape{number}": size for number, size in enumerate(search["shapes"])})
    return values


def fake_values(session, figures=None):
    """Every printed value of a session: settled outputs, small charges, and searches that end at the given figures."""
    vdd = session.vdd
    figures = figures or {}
    values = {}
    for name in session.names:
        if re.search(r"_(delay)_[tc]$", name):
            values[name] = 100e-12
        elif re.search(r"_slew_[tc]$", name):
            values[name] = 50e-12
        elif re.search(r"_(supply|data|clock)$", name):
            values[name] = -10e-15 if name.startswith(("data", "clock", "input")) else -5e-12
    for run in session.plan["delay"] + session.plan["clock"]:
        values.update({f"{run['tag']}_r_level_t": vdd, f"{run['tag']}_r_level_c": 0.0,
                       f"{run['tag']}_f_level_t": 0.0, f"{run['tag']}_f_level_c": vdd})
    for run in session.plan["input"]:
        values.update({f"{run['tag']}_{edge}_level": 0.0 for edge in ("clock_r", "data_r", "data_f", "clock_f")})
    for number, state in enumerate(session.plan["leakage"]):
        values[f"leak_{number}_level"] = state[2] * vdd
    for run in session.plan["high"]:
        values[f"{run['tag']}_t"] = run["level"] * vdd
        values[f"{run['tag']}_c"] = (1 - run["level"]) * vdd
    for search in session.plan["searches"]:
        edge = figures.get(search["tag"], {"setup": SETUP_S, "hold": HOLD_S, "pulse": WIDTH_S}[search["kind"]])
        values.update(search_values(search, edge=edge))
    return values


def printed(values):
    """ngspice's lines for the values, as meas and print write them."""
    return "\n".join(f"{name} = {value:e}" for name, value in values.items()) + "\n"


def fake_run(session, monkeypatch, tmp_path, values):
    """sequential.run with ngspice replaced by the printed values."""
    monkeypatch.setattr(spice, "run", lambda lines, folder, where, ngspice: printed(values))
    return sequential.run(TT, tmp_path, SCHEMATIC)


def search_of(session, tag):
    return next(search for search in session.plan["searches"] if search["tag"] == tag)


# Session

def test_session_covers_every_point(session):
    print("counting the runs and searches of one corner")
    plan = session.plan
    assert len(plan["delay"]) == len(plan["clock"]) == len(sequential.SLEWS_NS) * len(sequential.LOADS_PF)
    assert len(plan["leakage"]) == 6
    kinds = [search["kind"] for search in plan["searches"]]
    assert kinds.count("setup") == kinds.count("hold") == 2 * 9
    assert kinds.count("pulse") == 2 * 3

    # Gear integration is set only for the leakage run, the last of the session.
    gear = session.control.index("option method=gear")
    assert [line for line in session.control[gear:] if line.startswith("tran ")] == [session.control[gear + 1]]
    assert session.control[gear + 2].startswith("meas tran leak_0_")


def test_each_search_reaches_the_resolution(session):
    print("checking that each search's fixed step count narrows its bracket to the resolution")
    for search in session.plan["searches"]:
        low, high = search["bracket"]
        assert (high - low) / 2 ** search["count"] <= sequential.RESOLUTION_S
        assert (high - low) / 2 ** (search["count"] - 1) > sequential.RESOLUTION_S


def test_negative_numbers_are_refused_in_a_vector():
    print("writing a control-language vector with a negative number")
    assert sequential.listed([0.0, 1e-9, 1.8]) == "0 1e-09 1.8"
    with pytest.raises(ValueError, match="negative"):
        sequential.listed([0.0, -1e-9])


def test_moving_wave_parts_are_non_negative():
    print("splitting a wave that moves earlier with x into base, plus and minus")
    wave = sequential.Wave(0.0).edge(1e-9, 0.1e-9, 1.8, -1.0)
    base, plus, minus = wave.parts()
    assert base == [0.0, 0.0, 0.95e-9, 0.0, 1.05e-9, 1.8]
    assert plus == [0.0] * 6
    assert minus == [0.0, 0.0, 1.0, 0.0, 1.0, 0.0]
    with pytest.raises(ValueError, match="does not follow"):
        wave.edge(0.5e-9, 0.1e-9, 0.0)


def test_judge_requires_every_output_to_enter_and_stay():
    print("writing the verdict of two outputs")
    lines = sequential.judge({"lit_t": 1.8, "lit_c": 0.0}, 2e-10, 1.8)
    assert lines[0] == "let inside_lit_t = (abs(v(lit_t) - 1.8)) le 0.18"
    assert lines[-1] == ("let const.verdict = (entry_lit_t lt 1) * (left_lit_t lt 0.5) * "
                         "(entry_lit_c lt 1) * (left_lit_c lt 0.5)")


# Searches read from fake outputs

def test_search_returns_its_working_end(session):
    print("reading a search that ends at an edge inside its bracket")
    search = search_of(session, "setup_rise_1_1")
    assert sequential.searched(search_values(search, edge=SETUP_S), search, "here") == SETUP_S


def test_search_with_its_edge_at_the_working_limit(session):
    print("reading a search whose edge is at the working end of its bracket")
    search = search_of(session, "setup_rise_1_1")
    high = search["bracket"][1]
    assert sequential.searched(search_values(search, edge=high), search, "here") == high


@pytest.mark.parametrize("low_works, high_works, says", [
    pytest.param(1.0, 1.0, "works at both ends", id="edge short of the disturbed end"),
    pytest.param(0.0, 0.0, "disturbed at both ends", id="edge just past the working end"),
    pytest.param(1.0, 0.0, "wrong way round", id="ends the wrong way round"),
])
def test_search_that_never_changes_state_fails(session, low_works, high_works, says):
    print(f"reading a search whose ends give {low_works:g} and {high_works:g}")
    search = search_of(session, "hold_fall_2_0")
    with pytest.raises(CharacterisationError, match=says):
        sequential.searched(search_values(search, low_works, high_works), search, "here")


def test_search_just_wider_than_the_resolution_fails(session):
    print("reading a search that ended 1% wider than the resolution")
    search = search_of(session, "pulse_1_0")
    assert sequential.searched(search_values(search, width=sequential.RESOLUTION_S), search, "here")
    with pytest.raises(CharacterisationError, match="not within"):
        sequential.searched(search_values(search, width=sequential.RESOLUTION_S * 1.01), search, "here")


def test_search_with_a_step_short_fails(session):
    print("reading a search that took one step fewer than its count")
    search = search_of(session, "setup_fall_0_2")
    with pytest.raises(CharacterisationError, match="steps, not"):
        sequential.searched(search_values(search, steps=search["count"] - 1), search, "here")


def test_search_with_a_misread_wave_fails(session):
    print("reading a search whose wave lost a number in ngspice")
    search = search_of(session, "pulse_0_2")
    values = search_values(search)
    values[f"{search['tag']}_shape1"] -= 1
    with pytest.raises(CharacterisationError, match="shape 1 has"):
        sequential.searched(values, search, "here")


def test_worst_in_both_orders():
    print("picking the longest of unequal figures in both orders")
    assert sequential.worst([1e-10, 2e-10]) == 2e-10
    assert sequential.worst([2e-10, 1e-10]) == 2e-10
    with pytest.raises(ValueError):
        sequential.worst([])


# Whole corner from fake outputs

def test_result_has_the_shape_of_a_job_result(session, monkeypatch, tmp_path):
    print("reading a whole fake session into a result")
    result = fake_run(session, monkeypatch, tmp_path, fake_values(session))
    for key in ("cell", "corner", "vdd", "temp", "inputs", "outputs", "slews_ns", "loads_pf", "leakage", "pins", "arcs",
                "latch", "constraints", "pulse_widths"):
        assert key in result
    assert {(arc["related_pin"], arc["pin"], arc["timing_sense"], arc["timing_type"]) for arc in result["arcs"]} == {
        ("D", "LIT_T", "positive_unate", "combinational"), ("D", "LIT_C", "negative_unate", "combinational"),
        ("CLK", "LIT_T", "non_unate", "falling_edge"), ("CLK", "LIT_C", "non_unate", "falling_edge")}
    assert [entry["timing_type"] for entry in result["constraints"]] == ["setup_rising", "hold_rising"]
    assert result["constraints"][0]["rise_constraint"][1][1] == pytest.approx(SETUP_S)
    assert result["constraints"][1]["fall_constraint"][2][0] == pytest.approx(HOLD_S)
    assert result["pulse_widths"][0]["values"] == pytest.approx([WIDTH_S] * 3)
    assert [state["when"] for state in result["leakage"]] == [
        "!D&!CLK&!LIT_T", "D&!CLK&LIT_T", "D&CLK&LIT_T", "!D&CLK&LIT_T", "!D&CLK&!LIT_T", "D&CLK&!LIT_T"]


@pytest.mark.parametrize("first, second", [(150e-12, 140e-12), (140e-12, 150e-12)])
def test_pulse_width_takes_the_longer_level(session, monkeypatch, tmp_path, first, second):
    print(f"reading low pulse widths of {first * 1e12:g} ps writing 1 and {second * 1e12:g} ps writing 0")
    values = fake_values(session, {"pulse_1_1": first, "pulse_0_1": second})
    result = fake_run(session, monkeypatch, tmp_path, values)
    assert result["pulse_widths"][0]["values"][1] == pytest.approx(max(first, second))


def test_energy_splits_the_event_between_the_outputs(session, monkeypatch, tmp_path):
    print("checking one table's energy against a hand calculation")
    values = fake_values(session)
    result = fake_run(session, monkeypatch, tmp_path, values)

    # The supply gives 10 fC at 1.8 V; the rising LIT_T takes C V^2 for its load; leakage is 5 pA for a window.
    row, column = sequential.MIDDLE
    load = sequential.LOADS_PF[column] * 1e-12
    window = sequential.ramp(sequential.SLEWS_NS[row]) + sequential.settle(sequential.LOADS_PF[column])
    leakage = next(state["power_w"] for state in result["leakage"] if state["when"] == "D&!CLK&LIT_T")
    event = 10e-15 * 1.8 - leakage * window - load * 1.8 ** 2
    arc = next(arc for arc in result["arcs"] if arc["related_pin"] == "D" and arc["pin"] == "LIT_T")
    assert arc["rise_power"][row][column] == pytest.approx(event / 2)


def test_a_missing_measurement_stops_the_run(session, monkeypatch, tmp_path):
    print("dropping one search's working end from the output")
    values = fake_values(session)
    del values["hold_rise_2_2_hi"]
    with pytest.raises(CharacterisationError, match=r"Hold of D rising, CLK slew 0.5 ns, D slew 0.5 ns, hi: no measurement"):
        fake_run(session, monkeypatch, tmp_path, values)


def test_a_garbled_measurement_stops_the_run(session, monkeypatch, tmp_path):
    print("garbling one delay in the output")
    monkeypatch.setattr(spice, "run", lambda lines, folder, where, ngspice: printed(fake_values(session)).replace(
        "clock_3_1_f_delay_t = 1.000000e-10", "clock_3_1_f_delay_t = failed"))
    with pytest.raises(CharacterisationError, match="not a number"):
        sequential.run(TT, tmp_path, SCHEMATIC)


def test_an_unsettled_output_stops_the_run(session, monkeypatch, tmp_path):
    print("leaving one table's LIT_C short of its rail")
    values = fake_values(session)
    values["data_4_4_r_level_c"] = 0.1
    with pytest.raises(CharacterisationError, match="not settled"):
        fake_run(session, monkeypatch, tmp_path, values)


def test_a_leakage_state_not_reached_stops_the_run(session, monkeypatch, tmp_path):
    print("giving one leakage state the wrong stored value")
    values = fake_values(session)
    values["leak_3_level"] = 0.0
    with pytest.raises(CharacterisationError, match=r"leakage in state !D&CLK&LIT_T: output at 0.000 V"):
        fake_run(session, monkeypatch, tmp_path, values)


def test_a_disturbing_high_pulse_stops_the_run(session, monkeypatch, tmp_path):
    print("letting a short CLK high pulse move LIT_C by a fifth of the supply")
    values = fake_values(session)
    tag = next(run["tag"] for run in session.plan["high"] if run["level"] == 1)
    values[f"{tag}_c"] = 0.36
    with pytest.raises(CharacterisationError, match="needs a high pulse width"):
        fake_run(session, monkeypatch, tmp_path, values)


def test_a_failed_simulation_stops_the_run(tmp_path):
    print("running a session on an ngspice that reports an error")
    ngspice = tmp_path / "ngspice"
    ngspice.write_text("#!/bin/sh\necho 'Error: measure  data_0_0_r_delay_t failed'\n")
    ngspice.chmod(ngspice.stat().st_mode | stat.S_IEXEC)
    with pytest.raises(CharacterisationError, match="ngspice said 'Error: measure"):
        sequential.run(TT, tmp_path / "run", SCHEMATIC, ngspice=str(ngspice))


def test_a_netlist_with_other_ports_is_refused(tmp_path):
    print("reading a netlist whose input driver has no CLK")
    path = tmp_path / "driver.spice"
    path.write_text(f".subckt {sequential.CELL} D LIT_T LIT_C VPWR VGND\n.ends\n")
    with pytest.raises(CharacterisationError, match="not D CLK LIT_T LIT_C VPWR VGND"):
        sequential.Deck(path, TT)


# Parts

def part_values(planned, values):
    """The values of each part by its number, as simulate returns them."""
    return {part.number: {name: values[name] for name in part.names} for part in planned}


def distinct_values(session):
    """Fake values in which every delay, slew and charge differs, so that a value merged into the wrong place shows."""
    values = fake_values(session)
    for index, name in enumerate(sorted(values)):
        if re.search(r"_(delay|slew)_[tc]$|_(supply|data|clock)$", name):
            values[name] *= 1 + index * 1e-4
    return values


@pytest.fixture(scope="module")
def planned():
    """The parts of tt on the schematic, written but not run."""
    return sequential.parts(SCHEMATIC, TT)


def test_parts_are_fixed_and_cover_the_session(session, planned):
    print(f"splitting tt into {sequential.PARTS} parts and matching them with the one session")
    assert [part.number for part in planned] == list(range(sequential.PARTS))
    assert all(part.count == sequential.PARTS for part in planned)
    assert [part.lines for part in sequential.parts(SCHEMATIC, TT)] == [part.lines for part in planned]

    # Every printed name is in exactly one part, and the parts print what the one session prints.
    names = [name for part in planned for name in part.names]
    assert len(names) == len(set(names)) == len(session.names)
    assert set(names) == set(session.names)

    # Each part loads the models once and ends its control block once; gear is set only before the leakage, last in part 1.
    for part in planned:
        assert sum(line.startswith(".lib ") for line in part.lines) == 1
        assert part.lines.count(".endc") == 1
        assert part.lines[0] == f"* {sequential.CELL} at tt, part {part.number + 1} of {sequential.PARTS}"
        assert ("option method=gear" in part.lines) == (part.number == 0)
    first = planned[0].lines
    gear = first.index("option method=gear")
    assert [line for line in first[gear:] if line.startswith("tran ")] == [first[gear + 1]]
    print("largest steps of the parts: " + ", ".join(str(part.steps) for part in planned))


def test_split_gives_the_one_session_result(session, planned, monkeypatch, tmp_path):
    print("merging fake values part by part and reading them as one session")

    # Round the values as ngspice's printed lines do, so that the run below reads the same numbers.
    values = {name: float(f"{value:e}") for name, value in distinct_values(session).items()}
    one = sequential.read(values, session, "one session")
    merged = sequential.merge(SCHEMATIC, TT, planned, part_values(planned, values), "key")
    assert merged.pop("inputs_key") == "key"
    assert merged == one

    # The same from the run, with ngspice replaced by the printed values
    ran = fake_run(session, monkeypatch, tmp_path, values)
    assert ran["inputs_key"] == sequential.inputs_key(planned, SCHEMATIC)
    assert {key: value for key, value in ran.items() if key not in ("inputs_key", "seconds")} == one


@pytest.mark.parametrize("lost", ["missing", "failed"])
def test_a_lost_part_stops_the_merge(session, planned, lost):
    print(f"merging the parts with part 3 {lost}")
    values = part_values(planned, fake_values(session))
    if lost == "missing":
        del values[2]
    else:
        values[2] = None
    with pytest.raises(CharacterisationError, match=f"part 3 of {sequential.PARTS} has no values"):
        sequential.merge(SCHEMATIC, TT, planned, values, "key")


@pytest.mark.parametrize("change", ["one short", "one more"])
def test_a_part_with_another_count_of_values_stops_the_merge(session, planned, change):
    print(f"merging the parts with part 2 giving {change} value")
    values = part_values(planned, fake_values(session))
    if change == "one short":
        values[1].pop(next(iter(values[1])))
    else:
        values[1]["stray_value"] = 1.0
    count = len(planned[1].names)
    shown = count - 1 if change == "one short" else count + 1
    with pytest.raises(CharacterisationError, match=f"part 2 of {sequential.PARTS} gave {shown} values, not the {count}"):
        sequential.merge(SCHEMATIC, TT, planned, values, "key")


def test_values_of_an_unplanned_part_stop_the_merge(session, planned):
    print("merging the parts with values of one more part")
    values = part_values(planned, fake_values(session))
    values[sequential.PARTS] = {}
    with pytest.raises(CharacterisationError, match=f"part {sequential.PARTS + 1}, which is not among"):
        sequential.merge(SCHEMATIC, TT, planned, values, "key")


def test_a_second_run_starts_no_session(session, monkeypatch, tmp_path):
    print("running tt twice in one folder, the second time with no ngspice")
    first = fake_run(session, monkeypatch, tmp_path, fake_values(session))

    def refused(lines, folder, where, ngspice):
        raise AssertionError(f"{where}: a session started")
    monkeypatch.setattr(spice, "run", refused)
    assert sequential.run(TT, tmp_path, SCHEMATIC) == first


def test_a_changed_part_changes_the_key(planned):
    print("changing one line of part 4 and digesting the parts again")
    changed = [job.Part(part.number, part.count, list(part.lines), part.names, part.steps) for part in planned]
    changed[3].lines[-3] += " "
    assert sequential.inputs_key(changed, SCHEMATIC) != sequential.inputs_key(planned, SCHEMATIC)


@pytest.mark.parametrize("costs, totals, placed", [
    pytest.param([5, 3, 3], [0, 0], [0, 1, 1], id="largest first"),
    pytest.param([3, 5, 3], [0, 0], [1, 0, 1], id="largest first, other order"),
    pytest.param([4, 4], [0, 0], [0, 1], id="ties to the earlier cost and the lower part"),
    pytest.param([2, 2], [5, 0], [1, 1], id="a part that holds the tables"),
    pytest.param([2, 2], [0, 5], [0, 0], id="a part that holds the tables, other order"),
])
def test_spread_fills_the_lightest_part(costs, totals, placed):
    print(f"spreading costs {costs} over parts holding {totals}")
    assert job.spread(costs, totals) == placed


@pytest.mark.parametrize("hold", [
    pytest.param(("hold", 1, 2, "rise"), id="another D slew"),
    pytest.param(("hold", 1, 1, "fall"), id="the other D edge"),
    pytest.param(("setup", 1, 1, "rise"), id="a setup"),
])
def test_a_pair_that_does_not_mirror_is_refused(hold):
    print(f"pairing the setup of D rising at the middle slews with {' '.join(map(str, hold))}")
    setup = sequential.constraint_search(TT, "setup", 1, 1, "rise")
    with pytest.raises(ValueError, match="does not mirror"):
        sequential.Deck(SCHEMATIC, TT).pair(setup, sequential.constraint_search(TT, *hold))


# Views

def test_liberty_cell_reads_back(session, monkeypatch, tmp_path):
    print("reading the written cell group back with the Liberty reader")
    result = fake_run(session, monkeypatch, tmp_path, fake_values(session))
    text = "\n".join(liberty.header(TT, max(result["slews_ns"]), [liberty.size(result)]) + sequential.templates(result)
                     + sequential.cell_lines(result, 10.0) + ["}"]) + "\n"
    cell = reader.parse(text).one("cell", sequential.CELL)
    latch = cell.one("latch")
    assert latch.names == ["IQ", "IQ_N"]
    assert latch.attributes["enable"] == "!CLK"
    assert [group.names[0] for group in cell.find("pg_pin")] == ["VGND", "VPWR"]
    assert cell.one("pin", "LIT_C").attributes["function"] == "IQ_N"
    timing = {group.attributes["timing_type"]: group for pin in cell.find("pin") for group in pin.find("timing")}
    assert set(timing) == {"setup_rising", "hold_rising", "min_pulse_width", "combinational", "falling_edge"}
    index_1, index_2, rows = timing["setup_rising"].one("rise_constraint").table()
    assert index_1 == index_2 == list(sequential.CONSTRAINT_SLEWS_NS)
    assert rows[1][1] == pytest.approx(SETUP_S * 1e9)

    # A table of one index has its values in one string, as the kit's constraint_3_0_1 tables have.
    width = timing["min_pulse_width"].one("fall_constraint").complex["values"]
    assert [float(value) for value in width[0].split(",")] == [pytest.approx(WIDTH_S * 1e9)] * 3


def test_verilog_specify_lies_within_the_tables(session, monkeypatch, tmp_path):
    print("checking each specify figure against its table's range")
    values = fake_values(session, {"setup_rise_1_1": 120e-12, "hold_fall_1_1": -100e-12})
    result = fake_run(session, monkeypatch, tmp_path, values)
    text = sequential.verilog(result)
    assert text.startswith(f"// Generated by {liberty.GENERATOR} from cells/{sequential.CELL}.spice and uplatile__tt_025C_1v80.lib")
    assert "$setup(D, posedge CLK, 0.120);" in text
    assert "$hold(posedge CLK, D, -0.100);" in text
    assert f"$width(negedge CLK, {WIDTH_S * 1e9:.3f});" in text
    assert "(negedge CLK => (LIT_C -: D)) = (0.100, 0.100);" in text


# One real run

def test_searches_in_ngspice(tmp_path):
    print("running a setup and hold pair, the hold alone and two searches that can't end, at tt in one ngspice session")
    session = sequential.Deck(SCHEMATIC, TT)
    found = sequential.constraint_search(TT, "setup", 1, 1, "rise")
    hold = sequential.constraint_search(TT, "hold", 1, 1, "rise")
    session.pair(found, hold)
    session.search(dict(hold, tag="hold_alone"))

    # Brackets wholly after CLK has risen: a hold that always works and a setup that never does
    hold_high = hold["bracket"][1]
    always = dict(hold, tag="hold_always", bracket=(hold_high / 2, hold_high))
    setup_low = found["bracket"][0]
    never = dict(found, tag="setup_never", bracket=(setup_low, setup_low / 2))
    for search in (always, never):
        session.search(search)
    output = spice.run(session.lines(), tmp_path, "searches at tt")
    values = spice.parse(output, session.names, "searches at tt")
    plan = {search["tag"]: search for search in session.plan["searches"]}

    # The hold from the pair's shared runs is the hold found alone, to the last digit.
    held = sequential.searched(values, plan[hold["tag"]], "here")
    print(f"hold of D rising at the middle slews: {held * 1e12:.2f} ps in the pair, "
          f"{sequential.searched(values, plan['hold_alone'], 'here') * 1e12:.2f} ps alone")
    assert held == sequential.searched(values, plan["hold_alone"], "here")
    assert values[f"{hold['tag']}_lo"] == values["hold_alone_lo"]

    # The edge, worked at its figure and disturbed within the resolution short of it
    figure = sequential.searched(values, plan[found["tag"]], "here")
    print(f"setup of D rising at the middle slews: {figure * 1e12:.2f} ps")
    assert found["bracket"][0] < figure < found["bracket"][1]
    assert values[f"{found['tag']}_lo_works"] == 0 and values[f"{found['tag']}_hi_works"] == 1
    with pytest.raises(CharacterisationError, match="works at both ends"):
        sequential.searched(values, plan["hold_always"], "here")
    with pytest.raises(CharacterisationError, match="disturbed at both ends"):
        sequential.searched(values, plan["setup_never"], "here")

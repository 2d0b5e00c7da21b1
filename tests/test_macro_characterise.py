"""PLA macro characterisation tests"""

import concurrent.futures
import re
import shutil
import stat
import subprocess

import pytest

from uplatile import logic, pla
from uplatile.characterise import corners, macro, reader, spice
from uplatile.characterise.spice import CharacterisationError
from uplatile.pla import netlist

TT = corners.Corner("tt", "tt", 1.8, 25)
PERSONALITY = macro.PERSONALITY
VDD = TT.vdd

# Figures that the fake outputs give, in s
DELAY_S = {"rise_delay": 550e-12, "rise_slew": 150e-12, "fall_delay": 330e-12, "fall_slew": 90e-12}
SETUP_S = 100.3e-12
HOLD_S = -60.2e-12
HIGH_S = 480.7e-12
LOW_S = 280.4e-12
CHARGE_C = 3e-15 * VDD
LEAKAGE_A = 60e-12


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """The macro's schematic netlist as make pla writes it, with the drives that logical effort gives the first case."""
    return netlist.write(PERSONALITY, netlist.Sizes(3, 1), tmp_path_factory.mktemp("schematic"))


@pytest.fixture(scope="module")
def session(schematic):
    """The whole session of tt on the schematic, written but not run."""
    return macro.deck(schematic, TT)


# Fake outputs

def fake_delay(vector, row, column, output, what):
    """A delay or slew that grows a little with the vector, so that the last switching vector is the slowest."""
    return DELAY_S[what] + (vector * 0.1 + row + column * 2 + output * 0.01) * 1e-12


def fake_values(session, delays=None):
    """Every printed value of a session: settled outputs, small charges and currents, and searches that end at the
    figures above. delays replaces fake_delay by (vector, row, column, output, what)."""
    delays = delays or {}
    plan, personality = session.plan, session.personality
    values = {}

    def delay(vector, row, column, output, what):
        return delays.get((vector, row, column, output, what), fake_delay(vector, row, column, output, what))

    for run in plan["delay"]:
        tag, row, column = run["tag"], run["row"], run["column"]
        if "vector" in run:
            bits = pla.evaluate(personality, macro.vectors(personality)[run["vector"]])
            for output, bit in enumerate(bits):
                name = f"{tag}_out{output}"
                if not bit:
                    values[f"{name}_highest"] = 0.001
                    continue
                values.update({f"{name}_{what}": delay(run["vector"], row, column, output, what) for what in DELAY_S})
                values.update({f"{name}_rise_level": VDD, f"{name}_fall_level": 0.0})
            if (row, column) == macro.CENTRE:
                values.update({f"{tag}_charge_rise": -12e-15 * VDD, f"{tag}_charge_fall": 12e-15 * VDD})
    for pick in plan["picks"]:
        found = [delay(vector, *macro.CENTRE, pick["output"], f"{pick['edge']}_delay") for vector in pick["candidates"]]
        values[pick["name"]] = float(pick["candidates"][macro.slowest(found)])
    for run in plan["delay"]:
        if "vector" in run:
            continue
        tag, output = run["tag"], run["output"]
        picks = {"rising": int(values[f"pick_out{output}_rise"]), "falling": int(values[f"pick_out{output}_fall"])}
        for half, edges in (("rising", ("rise_delay", "rise_slew", "fall_delay", "fall_slew")), ("falling", ("fall_delay", "fall_slew"))):
            name = f"{tag}_{half}_out{output}"
            for what in edges:
                values[f"{name}_{what}"] = delay(picks[half], run["row"], run["column"], output, what)
            values[f"{name}_fall_level"] = 0.0
        values[f"{tag}_rising_out{output}_rise_level"] = VDD
    for pin in plan["capacitance"]:
        values.update({f"capacitance{pin}_low_rise": -CHARGE_C, f"capacitance{pin}_low_fall": CHARGE_C,
                       f"capacitance{pin}_high_rise": -CHARGE_C / 10, f"capacitance{pin}_high_fall": CHARGE_C / 10})
    for number_of, state in enumerate(plan["leakage"]):
        values.update({f"leakage{number_of}_supply": -LEAKAGE_A, f"leakage{number_of}_clock": 0.0})
        values.update({f"leakage{number_of}_in{pin}": 0.0 for pin in range(personality.inputs)})
        for node, share in macro.expected(personality, state["vector"], state["clock"]).items():
            values[f"leakage{number_of}_{node.replace('xdut.', '')}"] = share * VDD
        if state["clock"]:
            values[f"leakage{number_of}_earlier"] = -LEAKAGE_A
    for search in plan["searches"]:
        values.update(search_values(search))
    for search in plan["pulses"]:
        values.update(pulse_values(search))
    return values


def search_values(search, setup=SETUP_S, hold=HOLD_S, width=macro.RESOLUTION_S / 2, ends=((0, 1), (1, 0)), screened=None, failed=0):
    """Printed values of one constraint search that ends as asked."""
    tag = search["tag"]
    others = len(search["candidates"]) - 1 if screened is None else screened
    values = {f"{tag}_runs": 20.0}
    for kind, low, high, (bottom, top) in (("setup", setup - width, setup, ends[0]), ("hold", -hold, -hold + width, ends[1])):
        values.update({f"{tag}_{kind}_lo": low, f"{tag}_{kind}_hi": high, f"{tag}_{kind}_bottom": float(bottom),
                       f"{tag}_{kind}_top": float(top), f"{tag}_{kind}_steps": float(search["count"]),
                       f"{tag}_{kind}_screened": float(others), f"{tag}_{kind}_extended": 0.0, f"{tag}_{kind}_failed": float(failed),
                       f"{tag}_{kind}_worst": float(search["candidates"][0])})
    return values


def pulse_values(search, figure=None, width=macro.RESOLUTION_S / 2, top=1, bottom=-1, ends=(0, 1)):
    """Printed values of one pulse width search that ends as asked."""
    name = f"{search['tag']}_{search['kind']}"
    figure = figure if figure is not None else (HIGH_S if search["kind"] == "high" else LOW_S)
    return {f"{name}_top": float(top), f"{name}_chosen": 15.0, f"{name}_metric": 4e-10, f"{name}_pre_lo": figure - width,
            f"{name}_pre_hi": figure, f"{name}_pre_steps": float(search["count"]), f"{name}_figure": figure,
            f"{name}_lo": figure - width, f"{name}_hi": figure, f"{name}_lo_works": float(ends[0]), f"{name}_hi_works": float(ends[1]),
            f"{name}_runs": 2.0, f"{name}_bottom": float(bottom)}


def printed(values):
    """ngspice's lines for the values, as meas and print write them."""
    return "\n".join(f"{name} = {value:.10e}" for name, value in values.items()) + "\n"


def fake_run(schematic, monkeypatch, tmp_path, values):
    """macro.run with ngspice replaced by the printed values."""
    monkeypatch.setattr(spice, "run", lambda lines, folder, where, ngspice: printed(values))
    return macro.run(TT, tmp_path, schematic)


def search_of(session, tag):
    return next(search for search in session.plan["searches"] if search["tag"] == tag)


def pulse_of(session, kind, row):
    return next(search for search in session.plan["pulses"] if search["kind"] == kind and search["row"] == row)


# Personality

def test_functions_are_the_personality():
    print("evaluating each output's Liberty function over the latched inputs against the personality")
    for vector in macro.vectors(PERSONALITY):
        for clock in (0, 1):
            state = {"CLK": clock, **{f"IQ{pin}": bit for pin, bit in enumerate(vector)}}
            wanted = [clock & bit for bit in pla.evaluate(PERSONALITY, vector)]
            assert [logic.evaluate(macro.function(PERSONALITY, output), state) for output in range(PERSONALITY.outputs)] == wanted
    assert macro.function(PERSONALITY, 2) == "CLK&((IQ0&!IQ1&IQ3))"


def test_deciding_vectors_change_an_output():
    print("listing the vectors in which each input decides an output")
    assert macro.deciding(PERSONALITY, 0) == [(0, 0, 0, 0), (0, 0, 0, 1), (0, 0, 1, 1), (0, 1, 0, 0), (0, 1, 0, 1)]
    for pin in range(PERSONALITY.inputs):
        found = macro.deciding(PERSONALITY, pin)
        for vector in macro.vectors(PERSONALITY):
            if vector[pin]:
                continue
            flipped = vector[:pin] + (1,) + vector[pin + 1:]
            changes = pla.evaluate(PERSONALITY, vector) != pla.evaluate(PERSONALITY, flipped)
            assert (vector in found) == changes


def test_library_name_follows_the_corner():
    print("naming the macro's Liberty library at tt and ss")
    assert macro.library_name(TT) == "uplatile_pla_wake_4x6x3__tt_025C_1v80"
    assert macro.library_name(corners.Corner("ss", "ss", 1.6, 100)) == "uplatile_pla_wake_4x6x3__ss_100C_1v60"


# Session

def test_session_covers_every_point(session):
    print("counting the runs and searches of one corner")
    plan = session.plan
    static = [run for run in plan["delay"] if "vector" in run]
    picked = [run for run in plan["delay"] if "vector" not in run]
    points = len(macro.SLEWS_NS) * len(macro.LOADS_PF)
    assert len(static) == (1 + len(macro.CORNERS)) * len(macro.switching(PERSONALITY))
    assert len(picked) == (points - 1 - len(macro.CORNERS)) * PERSONALITY.outputs
    assert len(plan["searches"]) == PERSONALITY.inputs * 2 * len(macro.CONSTRAINT_SLEWS_NS) ** 2
    assert len(plan["pulses"]) == 2 * len(macro.PULSE_SLEWS_NS)
    assert len(plan["leakage"]) == len(macro.LEAKAGE_STATES)
    assert plan["capacitance"] == list(range(PERSONALITY.inputs))

    # Gear integration is set only before the leakage, the last runs of the session.
    gear = session.control.index("option method=gear")
    assert session.control[gear - 1] == "* Leakage in each state"
    later = [line for line in session.control[gear:] if line.strip().startswith("tran ")]
    assert later and all(line.startswith(f"tran {macro.number(macro.LEAKAGE_STEP_S)} ") for line in later)


def test_parts_are_fixed_and_cover_the_session(schematic, session):
    print(f"splitting tt into {macro.PARTS} parts and matching them with the one session")
    planned = macro.parts(schematic, TT)
    assert [part.number for part in planned] == list(range(macro.PARTS))
    assert [part.lines for part in macro.parts(schematic, TT)] == [part.lines for part in planned]
    names = [name for part in planned for name in part.names]
    assert len(names) == len(set(names)) and set(names) == set(session.names)
    for part in planned:
        assert sum(line.startswith(".lib ") for line in part.lines) == 1
        assert part.lines.count(".endc") == 1
        assert ("option method=gear" in part.lines) == (part.number == 0)
    print("largest steps of the parts: " + ", ".join(str(part.steps) for part in planned))


def test_more_parts_than_searches_are_refused(schematic, monkeypatch):
    searches = len(macro.units(macro.PERSONALITY))
    print(f"splitting tt into {searches + 1} parts, one per search and the tables, then one more")
    monkeypatch.setattr(macro, "PARTS", searches + 1)
    assert len(macro.parts(schematic, TT)) == searches + 1
    monkeypatch.setattr(macro, "PARTS", searches + 2)
    with pytest.raises(CharacterisationError, match="hold no run"):
        macro.parts(schematic, TT)


def test_a_netlist_with_other_ports_is_refused(tmp_path):
    print("reading a macro netlist without CLK")
    path = tmp_path / "macro.spice"
    path.write_text(f".subckt {macro.CELL} IN0 IN1 IN2 IN3 OUT0 OUT1 OUT2 VPWR VGND\n.ends\n")
    with pytest.raises(CharacterisationError, match="not IN0 IN1 IN2 IN3 CLK OUT0 OUT1 OUT2 VPWR VGND"):
        macro.Deck(path, TT)


def test_a_missing_netlist_is_refused(tmp_path):
    print("planning the parts of a netlist that does not exist")
    with pytest.raises(CharacterisationError, match="no netlist"):
        macro.parts(tmp_path / "none.spice", TT)


# Pickers

def test_slowest_and_worst_in_both_orders():
    print("picking the slowest delay and the longest constraint of unequal values in both orders")
    assert macro.slowest([540e-12, 560e-12]) == 1
    assert macro.slowest([560e-12, 540e-12]) == 0
    assert macro.slowest([550e-12, 550e-12]) == 0
    assert macro.worst([1e-10, 2e-10]) == 2e-10
    assert macro.worst([2e-10, 1e-10]) == 2e-10
    with pytest.raises(ValueError):
        macro.worst([])


# Searches read from fake outputs

def test_search_returns_setup_and_hold(session):
    print("reading a search that ends inside its bracket")
    search = search_of(session, "constraint0_rise_00")
    figures = macro.constraint_figures(search_values(search), search, "here")
    assert figures["setup"]["figure"] == pytest.approx(SETUP_S)
    assert figures["hold"]["figure"] == pytest.approx(HOLD_S)


@pytest.mark.parametrize("ends, says", [
    pytest.param(((1, 1), (1, 0)), "setup works at both ends", id="setup works at both ends"),
    pytest.param(((0, 0), (1, 0)), "setup is disturbed at both ends", id="setup disturbed at both ends"),
    pytest.param(((1, 0), (1, 0)), "wrong way round", id="setup the wrong way round"),
    pytest.param(((0, 1), (1, 1)), "hold works at both ends", id="hold works at both ends"),
    pytest.param(((0, 1), (0, 0)), "hold is disturbed at both ends", id="hold disturbed at both ends"),
])
def test_search_that_never_changes_state_fails(session, ends, says):
    print(f"reading a search whose ends give {ends}")
    search = search_of(session, "constraint2_fall_11")
    with pytest.raises(CharacterisationError, match=says):
        macro.constraint_figures(search_values(search, ends=ends), search, "here")


def test_search_just_wider_than_the_resolution_fails(session):
    print("reading a search that ended at the resolution, then 1% wider")
    search = search_of(session, "constraint1_rise_01")
    assert macro.constraint_figures(search_values(search, width=macro.RESOLUTION_S), search, "here")
    with pytest.raises(CharacterisationError, match="not within"):
        macro.constraint_figures(search_values(search, width=macro.RESOLUTION_S * 1.01), search, "here")


def test_search_edge_just_past_its_bracket_fails(session):
    print("reading a setup at the top of its bracket, then just past it")
    search = search_of(session, "constraint3_rise_10")
    high = search["bracket"][1]
    assert macro.constraint_figures(search_values(search, setup=high), search, "here")["setup"]["figure"] == high
    with pytest.raises(CharacterisationError, match="not within"):
        macro.constraint_figures(search_values(search, setup=high * 1.001), search, "here")


def test_search_short_of_a_vector_fails(session):
    print("reading a search that confirmed one vector fewer than it has")
    search = search_of(session, "constraint0_fall_00")
    with pytest.raises(CharacterisationError, match="confirmed at"):
        macro.constraint_figures(search_values(search, screened=len(search["candidates"]) - 2), search, "here")


def test_search_with_a_vector_that_never_works_fails(session):
    print("reading a search in which a vector failed at the top of its bracket")
    search = search_of(session, "constraint0_fall_00")
    with pytest.raises(CharacterisationError, match="disturbed at vector"):
        macro.constraint_figures(search_values(search, failed=1), search, "here")


def test_pulse_width_returns_its_working_end(session):
    print("reading a low width search that ends inside its bracket")
    search = pulse_of(session, "low", 0)
    assert macro.pulse_figure(pulse_values(search), search, "here")["figure"] == pytest.approx(LOW_S)


@pytest.mark.parametrize("change, says", [
    pytest.param({"bottom": 1}, "right at both ends", id="right at both ends"),
    pytest.param({"top": 0}, "not come out right at the generous width", id="wrong at the generous width"),
    pytest.param({"ends": (1, 1)}, "without a failing and a working width", id="no failing width"),
    pytest.param({"ends": (0, 0)}, "without a failing and a working width", id="no working width"),
])
def test_pulse_search_that_never_changes_state_fails(session, change, says):
    print(f"reading a high width search with {change}")
    search = pulse_of(session, "high", 0)
    with pytest.raises(CharacterisationError, match=says):
        macro.pulse_figure(pulse_values(search, **change), search, "here")


def test_pulse_width_just_past_its_bracket_fails(session):
    print("reading a high width at the top of its bracket, then just past it")
    search = pulse_of(session, "high", 0)
    top = search["bracket"][1]
    assert macro.pulse_figure(pulse_values(search, figure=top), search, "here")["figure"] == top
    with pytest.raises(CharacterisationError, match="not within"):
        macro.pulse_figure(pulse_values(search, figure=top * 1.001), search, "here")


# Whole corner from fake outputs

def test_result_has_every_view_figure(schematic, session, monkeypatch, tmp_path):
    print("reading a whole fake session into a result")
    result = fake_run(schematic, monkeypatch, tmp_path, fake_values(session))
    assert [arc["pin"] for arc in result["arcs"]] == ["OUT0", "OUT1", "OUT2"]
    row, column = macro.CENTRE
    assert result["arcs"][0]["cell_rise"][row][column] == pytest.approx(fake_delay(15, row, column, 0, "rise_delay"))
    assert result["arcs"][0]["vectors"] == {"rise": 15, "fall": 15}
    assert [entry["timing_type"] for entry in result["constraints"]][:2] == ["setup_rising", "hold_rising"]
    assert result["constraints"][0]["rise_constraint"][1][0] == pytest.approx(SETUP_S)
    assert result["constraints"][1]["fall_constraint"][0][1] == pytest.approx(HOLD_S)
    assert result["pulse_widths"]["rise_constraint"] == pytest.approx([HIGH_S] * len(macro.PULSE_SLEWS_NS))
    assert result["pins"]["IN0"]["capacitance_f"] == pytest.approx(CHARGE_C / VDD)
    assert result["pins"]["CLK"]["rise_capacitance_f"] == pytest.approx(12e-15)
    assert [state["power_w"] for state in result["leakage"]] == pytest.approx([LEAKAGE_A * VDD] * len(macro.LEAKAGE_STATES))
    assert all(not record["disagree"] for record in result["worst"])


@pytest.mark.parametrize("slower", [8, 2], ids=["a later vector slower", "an earlier vector slower"])
def test_a_corner_that_disagrees_takes_its_own_slowest(schematic, session, monkeypatch, tmp_path, slower):
    print(f"making vector {slower} the slowest OUT0 rise at one corner only")
    row, column = macro.CORNERS[3]
    changed = {(slower, row, column, 0, "rise_delay"): fake_delay(15, row, column, 0, "rise_delay") + 3e-12}
    result = fake_run(schematic, monkeypatch, tmp_path, fake_values(session, changed))
    arc = result["arcs"][0]
    assert arc["cell_rise"][row][column] == pytest.approx(changed[(slower, row, column, 0, "rise_delay")])
    record = next(record for record in result["worst"] if record["pin"] == "OUT0" and record["edge"] == "rise")
    assert record["centre"] == 15
    assert record["disagree"] == [{"point": [row, column], "slowest": slower, "by_s": pytest.approx(3e-12)}]


def test_a_pick_that_is_not_the_slowest_stops_the_run(schematic, session, monkeypatch, tmp_path):
    print("printing a pick of OUT1 rise that the centre's delays do not give")
    values = fake_values(session)
    values["pick_out1_rise"] = 6.0
    with pytest.raises(CharacterisationError, match="ngspice picked vector 6 as the slowest of OUT1 rise"):
        fake_run(schematic, monkeypatch, tmp_path, values)


def test_a_missing_measurement_stops_the_run(schematic, session, monkeypatch, tmp_path):
    print("dropping one search's working end from the output")
    values = fake_values(session)
    del values["constraint1_rise_11_setup_hi"]
    with pytest.raises(CharacterisationError, match="Setup and hold of IN1 rising, CLK slew 0.22 ns, IN1 slew 0.22 ns, setup, hi: no measurement"):
        fake_run(schematic, monkeypatch, tmp_path, values)


def test_a_garbled_measurement_stops_the_run(schematic, session, monkeypatch, tmp_path):
    print("garbling one delay in the output")
    values = fake_values(session)
    name = "picked12_rising_out0_rise_delay"
    text = printed(values).replace(f"{name} = {values[name]:.10e}", f"{name} = failed")
    monkeypatch.setattr(spice, "run", lambda lines, folder, where, ngspice: text)
    with pytest.raises(CharacterisationError, match="not a number"):
        macro.run(TT, tmp_path, schematic)


def test_an_unsettled_output_stops_the_run(schematic, session, monkeypatch, tmp_path):
    print("leaving OUT2 short of its rail before CLK falls at one point")
    values = fake_values(session)
    values["picked31_rising_out2_rise_level"] = 1.7
    with pytest.raises(CharacterisationError, match="not settled"):
        fake_run(schematic, monkeypatch, tmp_path, values)


def test_an_output_that_rises_where_it_must_not_stops_the_run(schematic, session, monkeypatch, tmp_path):
    print("letting OUT1 rise to a third of the supply in a vector where it is 0")
    values = fake_values(session)
    values["delay2_22_out1_highest"] = 0.6
    with pytest.raises(CharacterisationError, match="OUT1 rises to 0.600 V"):
        fake_run(schematic, monkeypatch, tmp_path, values)


def test_leakage_that_has_not_settled_stops_the_run(schematic, session, monkeypatch, tmp_path):
    print("moving a CLK high state's supply current by 2% over its last phase")
    values = fake_values(session)
    values["leakage2_earlier"] = -LEAKAGE_A * 1.02
    with pytest.raises(CharacterisationError, match="has not settled"):
        fake_run(schematic, monkeypatch, tmp_path, values)


def test_a_lost_part_stops_the_merge(schematic, session):
    print("merging the parts with part 3 missing")
    planned = macro.parts(schematic, TT)
    values = fake_values(session)
    found = {part.number: {name: values[name] for name in part.names} for part in planned}
    del found[2]
    with pytest.raises(CharacterisationError, match=f"part 3 of {macro.PARTS} has no values"):
        macro.merge(schematic, TT, planned, found, "key")


def test_a_failed_simulation_stops_the_run(schematic, tmp_path):
    print("running the sessions on an ngspice that reports an error")
    ngspice = tmp_path / "ngspice"
    ngspice.write_text("#!/bin/sh\necho 'Error: measure  delay2_22_out0_rise_delay failed'\n")
    ngspice.chmod(ngspice.stat().st_mode | stat.S_IEXEC)
    with pytest.raises(CharacterisationError, match="ngspice said 'Error: measure"):
        macro.run(TT, tmp_path / "run", schematic, ngspice=str(ngspice))


# Views

@pytest.fixture(scope="module")
def written(schematic, session, tmp_path_factory):
    """The Liberty file and Verilog of a fake tt result."""
    folder = tmp_path_factory.mktemp("views")
    values = fake_values(session)
    result = macro.read(values, session, "fake")
    library = folder / f"{macro.library_name(TT)}.lib"
    library.write_text(macro.library(result, TT, 200.0))
    model = folder / f"{macro.CELL}.v"
    model.write_text(macro.verilog(result))
    return result, library, model


def test_liberty_reads_back(written):
    print("reading the written cell group back with the Liberty reader")
    _, library, _ = written
    cell = reader.parse(library.read_text()).one("cell", macro.CELL)
    latches = cell.find("latch")
    assert [latch.names for latch in latches] == [[f"IQ{pin}", f"IQ{pin}_N"] for pin in range(4)]
    assert all(latch.attributes["enable"] == "!CLK" for latch in latches)
    assert [latch.attributes["data_in"] for latch in latches] == ["IN0", "IN1", "IN2", "IN3"]
    assert cell.one("pin", "OUT2").attributes["function"] == "CLK&((IQ0&!IQ1&IQ3))"
    timing = {(pin.names[0], group.attributes["timing_type"]): group for pin in cell.find("pin") for group in pin.find("timing")}
    assert {key[1] for key in timing} == {"setup_rising", "hold_rising", "min_pulse_width", "combinational"}
    index_1, index_2, rows = timing[("IN0", "setup_rising")].one("rise_constraint").table()
    assert index_1 == index_2 == list(macro.CONSTRAINT_SLEWS_NS)
    assert rows[0][0] == pytest.approx(SETUP_S * 1e9)
    index_1, _, rows = timing[("CLK", "min_pulse_width")].one("fall_constraint").table()
    assert index_1 == list(macro.PULSE_SLEWS_NS) and [row[0] for row in rows] == pytest.approx([LOW_S * 1e9] * len(macro.PULSE_SLEWS_NS))
    arc = timing[("OUT0", "combinational")]
    assert arc.attributes["timing_sense"] == "positive_unate" and arc.attributes["related_pin"] == "CLK"
    assert len(cell.find("leakage_power")) == len(macro.LEAKAGE_STATES)


def test_liberty_reads_in_opensta_and_yosys(written, tmp_path):
    print("reading the written Liberty file with OpenSTA and Yosys")
    _, library, _ = written
    for tool in ("sta", "yosys"):
        assert shutil.which(tool), f"{tool} is not installed"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\nputs \"read\"\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    output = done.stdout + done.stderr
    print(output.strip())
    assert done.returncode == 0 and "read" in output
    assert not re.search(r"warning|error", output, re.I)
    done = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {library}"], capture_output=True, text=True)
    assert done.returncode == 0 and not re.search(r"warning|error", done.stdout + done.stderr, re.I)


def test_verilog_names_its_source_and_compiles(written, tmp_path):
    print("checking the Verilog's header, functions and specify block, and compiling it")
    _, _, model = written
    text = model.read_text()
    assert text.startswith("// Generated by python -m uplatile.characterise from ")
    assert "uplatile_pla_wake_4x6x3__tt_025C_1v80.lib at CLK slew 0.1 ns and load 0.012873 pF" in text
    assert "assign OUT2 = CLK&((IQ0&~IQ1&IQ3));" in text
    row, column = macro.CENTRE
    assert f"(CLK => OUT0) = ({fake_delay(15, row, column, 0, 'rise_delay') * 1e9:.3f}, {fake_delay(15, row, column, 0, 'fall_delay') * 1e9:.3f});" in text
    assert f"$setup(IN3, posedge CLK, {SETUP_S * 1e9:.3f});" in text
    assert f"$hold(posedge CLK, IN3, {HOLD_S * 1e9:.3f});" in text
    assert f"$width(negedge CLK, {LOW_S * 1e9:.3f});" in text
    done = subprocess.run(["iverilog", "-o", str(tmp_path / "model.vvp"), str(model)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_specify_figures_lie_within_their_tables():
    print("interpolating a constraint table inside and outside its slews")
    table, index = [[100e-12, 200e-12], [300e-12, 400e-12]], [0.045, 0.22]
    assert macro.interpolated_table(table, index, 0.045) == pytest.approx(100e-12)
    assert macro.interpolated_table(table, index, 0.5) == pytest.approx(400e-12)
    assert macro.interpolated_table(table, index, 0.01) == pytest.approx(100e-12)
    assert 100e-12 < macro.interpolated_table(table, index, 0.1) < 400e-12


# Real runs on the schematic at tt

def plain_deck(schematic, candidates, biases):
    """A deck written apart from the characteriser: OUT0's rising delay at each vector at the grid's centre, and the
    small-signal capacitance of IN0 with CLK low at each bias."""
    row, column = macro.CENTRE
    length = macro.SLEWS_NS[row] / 0.6 * 1e-9
    lines = ["* Plain CLK to OUT0 delays and IN0 capacitance", f'.lib "{corners.models()}" tt', f".option {corners.options()}", ".temp 25",
             f'.include "{schematic}"', f"Vpwr pwr 0 {VDD}", f"Vclk clk 0 pwl(0 0 100p 0 {100e-12 + length:.6e} {VDD})",
             "Vin0 in0 0 dc 0 ac 1", "Vin1 in1 0 dc 0", "Vin2 in2 0 dc 0", "Vin3 in3 0 dc 0",
             f"Xdut in0 in1 in2 in3 clk out0 out1 out2 pwr 0 {macro.CELL}"]
    lines += [f"Cout{output} out{output} 0 {macro.LOADS_PF[column]}p" for output in range(3)]
    lines += [".control", "set num_threads=1"]
    for vector in candidates:
        lines += [f"alter vin{pin} dc = {bit * VDD}" for pin, bit in enumerate(macro.vectors(PERSONALITY)[vector])]
        lines += ["tran 2p 1.2n 0 2p", f"meas tran plain_{vector} trig v(clk) val={VDD / 2} rise=1 targ v(out0) val={VDD / 2} rise=1",
                  "destroy all"]
    lines += [f"alter vin{pin} dc = 0" for pin in range(4)]
    for number_of, bias in enumerate(biases):
        lines += [f"alter vin0 dc = {bias}", "ac lin 1 1meg 1meg", f"let small_{number_of} = -imag(i(vin0)) / (2 * pi * 1e6)",
                  f"print small_{number_of}", "destroy all"]
    lines += [".endc", ".end"]
    return lines


@pytest.fixture(scope="module")
def ran(schematic, tmp_path_factory):
    """One characteriser session (the centre's delays of every switching vector, the picks, IN0's capacitance and two
    constraint searches, one of them in a bracket above the edge) beside one plain deck, at tt."""
    folder = tmp_path_factory.mktemp("ran")
    session = macro.Deck(schematic, TT)
    for vector in macro.switching(PERSONALITY):
        session.delay(vector, *macro.CENTRE)
    session.picks()
    session.capacitance(0)
    session.constraint(0, "rise", 0, 0)
    session.constraint(1, "fall", 0, 0, bracket=(0.2e-9, 0.3e-9))
    candidates = next(pick["candidates"] for pick in session.plan["picks"] if pick["output"] == 0 and pick["edge"] == "rise")
    biases = [VDD * step / 8 for step in range(9)]
    plain = plain_deck(schematic, candidates, biases)
    plain_names = [f"plain_{vector}" for vector in candidates] + [f"small_{number_of}" for number_of in range(len(biases))]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        characterised = pool.submit(spice.run, session.lines(), folder / "characteriser", "characteriser at tt")
        second = pool.submit(spice.run, plain, folder / "plain", "plain deck at tt")
        values = spice.parse(characterised.result(), session.names, "characteriser at tt")
        other = spice.parse(second.result(), plain_names, "plain deck at tt")
    return session, values, other, candidates, biases


def test_worst_vector_is_the_slowest_in_a_plain_deck(ran):
    session, values, other, candidates, _ = ran
    chosen = int(values["pick_out0_rise"])
    plain = {vector: other[f"plain_{vector}"] for vector in candidates}
    print("OUT0 rising delay at the centre by vector (ps): "
          + ", ".join(f"{vector}: {delay * 1e12:.2f}" for vector, delay in plain.items()) + f"; the characteriser chose {chosen}")
    assert chosen == max(plain, key=plain.get)


def test_capacitance_agrees_with_small_signal(ran):
    session, values, other, _, biases = ran
    charge = (-values["capacitance0_low_rise"] + values["capacitance0_low_fall"]) / (2 * VDD)
    small = [other[f"small_{number_of}"] for number_of in range(len(biases))]
    average = sum((first + second) / 2 for first, second in zip(small, small[1:])) / (len(small) - 1)
    print(f"IN0 with CLK low: charge over swing {charge * 1e15:.3f} fF, small-signal average {average * 1e15:.3f} fF, "
          f"from {min(small) * 1e15:.3f} to {max(small) * 1e15:.3f} fF")
    assert 0.8 < charge / average < 1.25


def test_constraint_search_in_ngspice(ran):
    session, values, _, _, _ = ran
    search = session.plan["searches"][0]
    figures = macro.constraint_figures(values, search, "tt")
    print(f"IN0 rising at slews 0.045 ns: setup {figures['setup']['figure'] * 1e12:.1f} ps, hold {figures['hold']['figure'] * 1e12:.1f} ps, "
          f"{values[search['tag'] + '_runs']:g} runs")
    low, high = search["bracket"]
    assert low < -figures["hold"]["figure"] < figures["setup"]["figure"] < high

    # A latch needs its input steady from the setup to the hold, so the two add up to more than nothing.
    assert figures["setup"]["figure"] + figures["hold"]["figure"] > 0


def test_a_search_above_its_edge_never_changes_state_in_ngspice(ran):
    session, values, _, _, _ = ran
    search = session.plan["searches"][1]
    print(f"reading IN1 falling in a bracket of {search['bracket'][0] * 1e12:g} to {search['bracket'][1] * 1e12:g} ps")
    assert values[f"{search['tag']}_setup_bottom"] == 1 and values[f"{search['tag']}_setup_top"] == 1
    with pytest.raises(CharacterisationError, match="setup works at both ends"):
        macro.constraint_figures(values, search, "tt")

"""Logical-effort sizing of the PLA drivers"""

import concurrent.futures
import math
from pathlib import Path

import pytest

from uplatile import pla
from uplatile.characterise import corners, spice
from uplatile.pla import effort, netlist, tiles

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
WAKE = CASES / "wake_4x6x3.pla"
RC = CASES / "pla_effort"
RUNS = ROOT / "build" / "pla_tests" / "effort"

# A floor under every input of the hand calculations, so that it moves none of them
SMALL_FF = 0.01

# Stage efforts one step either side of LEAST_STAGE_EFFORT
STEP = 0.01

# Made-up capacitances in fF and wire capacitances in fF/um for the line loads
ROUND_CAPS = {"precharge_column": 2.0, "precharge_row": 3.0, "buffer_input": 4.0, "or_gate": 1.0, "and_gate": 0.5,
              "drain": 0.5, "keeper_input": 2.0, "unit": 1.5, "chain_input": 1.0}
ROUND_WIRES = {"met1": 0.2, "met2": 0.1}

# Planned pitches in um that the hand figures below assume
COLUMN_UM, LITERAL_ROW_UM, OR_ROW_UM = 1.84, 1.36, 1.36

# The wake case by hand, with ROUND_CAPS and ROUND_WIRES (4 inputs, 6 products, 3 outputs):
# C_CLK (3.5) = 6 x (2.0 + 0.2 x 1.84) = 14.208 fF
# C_CLK_delay (3.6) = 2 x 4 x 0.1 x 1.36 + 3 x (3.0 + 1.36 x 0.1) = 1.088 + 9.408 = 10.496 fF
# C_AND of product 2, 01-1 with 3 literals (3.7) = 4 x 2 x 0.1 x 1.36 + 3 x 0.5 + 4.0 = 6.588 fF
# C_INTR of product 1, output part 110 (3.8) = 3 x 0.1 x 1.36 + 2 x 1.0 = 2.408 fF
# C_OR of output 0, driven by products 0, 1, 2 and 5 (3.9) = 6 x 1.84 x 0.2 + 4 x 0.5 + 2.0 = 6.208 fF
# lit_t0, on which the two cubes with input 0 at 0 place a crosspoint = 6 x 1.84 x 0.2 + 2 x 0.5 = 3.208 fF
# lit_c0, on which the three cubes with input 0 at 1 place one = 6 x 1.84 x 0.2 + 3 x 0.5 = 3.708 fF
HAND_LOADS = {"clk": 14.208, "clk_delay": 10.496, ("and", 2): 6.588, ("intr", 1): 2.408, ("or", 0): 6.208,
              ("literal", "lit_t0"): 3.208, ("literal", "lit_c0"): 3.708}

# Small-signal check of the port capacitances: bias points across the swing, the frequency and the band
BIAS_POINTS = 73
FREQUENCY_HZ = 1e6
SMALL_SIGNAL_BAND = 0.05
SMALL_SIGNAL_PORTS = ("unit", "and_gate")


def inverters(count, fixed_ff):
    """A path of inverters with a fixed first input and no side loads."""
    return [effort.Stage("stage0", fixed_ff=fixed_ff)] + [effort.Stage(f"stage{index}") for index in range(1, count)]


# Two stages by hand

def test_two_inverters():
    # Stage effort is sqrt(32 / 2) = 4, so the last input is 32 / 4 = 8 fF
    inputs, stage_effort, modified = effort.size_path(inverters(2, 2.0), 32.0, SMALL_FF)
    print(f"two inverters from 2 fF into 32 fF: inputs {inputs} fF, stage effort {stage_effort:.6f}, modified {modified}")
    assert stage_effort == pytest.approx(4.0, rel=1e-9)
    assert inputs == pytest.approx([2.0, 8.0], rel=1e-9)
    assert not modified


def test_two_stages_with_side_load_on_the_fixed_stage():
    # The OR row's shape: effort 2, fixed input 2 fF, side load 1 fF on its output.
    # At a stage effort f the last input is L / f and the first is 2 (1 + L / f) / f, so L = f^2 - f.
    stages = [effort.Stage("pull-down", effort=2.0, side_ff=1.0, fixed_ff=2.0), effort.Stage("inverter")]

    # Take f = 3: L = 6 fF and the last input is 2 fF
    inputs, stage_effort, modified = effort.size_path(stages, 6.0, SMALL_FF)
    print(f"basic: inputs {inputs} fF, stage effort {stage_effort:.6f}, modified {modified}")
    assert stage_effort == pytest.approx(3.0, rel=1e-9)
    assert inputs == pytest.approx([2.0, 2.0], rel=1e-9)
    assert not modified

    # Take f = 1.5: L = 0.75 fF and the last input is 0.5 fF. The stage ahead of the last is the fixed one, so the
    # basic sizes stand under the least stage effort too.
    inputs, stage_effort, modified = effort.size_path(stages, 0.75, SMALL_FF)
    print(f"under the least effort: inputs {inputs} fF, stage effort {stage_effort:.6f}, modified {modified}")
    assert stage_effort == pytest.approx(1.5, rel=1e-9)
    assert inputs == pytest.approx([2.0, 0.5], rel=1e-9)
    assert not modified


# Each side of LEAST_STAGE_EFFORT

@pytest.mark.parametrize("count", [2, 3])
@pytest.mark.parametrize("direction", [+1, -1])
def test_least_stage_effort_each_side(count, direction):
    # An inverter path of stage effort f from 1 fF has load f^count and inputs f^index
    wanted = effort.LEAST_STAGE_EFFORT * (1 + direction * STEP)
    load = wanted ** count
    inputs, stage_effort, modified = effort.size_path(inverters(count, 1.0), load, SMALL_FF)
    print(f"{count} inverters into {load:.5f} fF: stage effort {stage_effort:.6f}, inputs "
          f"{[round(value, 5) for value in inputs]} fF, modified {modified}")
    assert stage_effort == pytest.approx(wanted, rel=1e-9)
    basic = [wanted ** index for index in range(count)]
    if direction > 0:
        assert not modified
        assert inputs == pytest.approx(basic, rel=1e-9)
        return

    # Below the limit two stages keep the basic sizes, since the stage ahead of the last is the fixed one
    if count == 2:
        assert not modified
        assert inputs == pytest.approx(basic, rel=1e-9)
        return

    # With three, the last input stays and the stage ahead of it is held at a fan-out of 4
    assert modified
    assert inputs[-1] / inputs[-2] == pytest.approx(effort.HELD_FAN_OUT, rel=1e-9)
    assert inputs == pytest.approx([1.0, basic[2] / 4, basic[2]], rel=1e-9)


# Three stages with a side load by hand

def test_three_stages_with_side_load_basic():
    # Fixed 1 fF, side load S on the middle stage's output, load L. At f: x2 = L / f, x1 = (S + x2) / f, 1 = x1 / f.
    # Take f = 3, S = 3 fF: then L = 27 - 9 = 18 fF, x2 = 6 fF and x1 = 3 fF
    stages = [effort.Stage("first", fixed_ff=1.0), effort.Stage("middle", side_ff=3.0), effort.Stage("last")]
    inputs, stage_effort, modified = effort.size_path(stages, 18.0, SMALL_FF)
    print(f"basic: inputs {inputs} fF, stage effort {stage_effort:.6f}, modified {modified}")
    assert stage_effort == pytest.approx(3.0, rel=1e-9)
    assert inputs == pytest.approx([1.0, 3.0, 6.0], rel=1e-9)
    assert not modified


def test_three_stages_with_side_load_modified():
    # Fixed 8 fF, side load 6 fF on the middle stage, load L. At f = 1.5: 8 = (6 + L / 1.5) / 1.5^2, so L = 18 fF.
    # The basic sizes are 8, 12 and 12 fF. The modified method keeps the last at 12 fF and holds the middle stage
    # at a fan-out of 4: x1 = (6 + 12) / 4 = 4.5 fF.
    stages = [effort.Stage("first", fixed_ff=8.0), effort.Stage("middle", side_ff=6.0), effort.Stage("last")]
    inputs, stage_effort, modified = effort.size_path(stages, 18.0, SMALL_FF)
    print(f"modified: inputs {inputs} fF, stage effort {stage_effort:.6f}, modified {modified}")
    assert stage_effort == pytest.approx(1.5, rel=1e-9)
    assert inputs == pytest.approx([8.0, 4.5, 12.0], rel=1e-9)
    assert modified


# Floor at least_ff

def test_floor_raises_free_stages_only():
    # The two inverters of test_two_inverters give 8 fF for the last stage, under a floor of 10 fF
    inputs, _, _ = effort.size_path(inverters(2, 2.0), 32.0, 10.0)
    print(f"two inverters with a floor of 10 fF: inputs {inputs} fF")
    assert inputs == pytest.approx([2.0, 10.0], rel=1e-9)

    # The modified middle stage of 4.5 fF is raised to 5 fF, and the fixed 8 fF and last 12 fF stay
    stages = [effort.Stage("first", fixed_ff=8.0), effort.Stage("middle", side_ff=6.0), effort.Stage("last")]
    inputs, _, _ = effort.size_path(stages, 18.0, 5.0)
    print(f"three stages with a floor of 5 fF: inputs {inputs} fF")
    assert inputs == pytest.approx([8.0, 5.0, 12.0], rel=1e-9)

    # A floor above the fixed input leaves the fixed input alone
    inputs, _, _ = effort.size_path(inverters(2, 2.0), 32.0, 50.0)
    assert inputs == pytest.approx([2.0, 50.0], rel=1e-9)


# Refusals

@pytest.mark.parametrize("stages, load, words", [
    ([effort.Stage("only", fixed_ff=1.0)], 10.0, "a path of 1 stages"),
    ([effort.Stage("first"), effort.Stage("last")], 10.0, "only the first, has a fixed input"),
    ([effort.Stage("first", fixed_ff=1.0), effort.Stage("last", fixed_ff=2.0)], 10.0, "only the first, has a fixed input"),
    ([effort.Stage("first", fixed_ff=1.0), effort.Stage("last")], 0.0, "must all be positive"),
    ([effort.Stage("first", fixed_ff=1.0), effort.Stage("last")], -5.0, "must all be positive"),
    ([effort.Stage("first", fixed_ff=0.0), effort.Stage("last")], 10.0, "must all be positive"),
], ids=["one stage", "no fixed input", "fixed later stage", "zero load", "negative load", "zero fixed input"])
def test_size_path_refuses(stages, load, words):
    print(f"sizing {[stage.name for stage in stages]} into {load:g} fF, which must be refused")
    with pytest.raises(effort.EffortError, match=words):
        effort.size_path(stages, load, 1.0)


# Pull-down effort

def test_pull_down_effort_by_hand():
    # Foot 0.84 um in series with a 0.42 um crosspoint pulls down as one nfet of 0.84 x 0.42 / 1.26 = 0.28 um.
    # clk_or sees the foot and the precharge, 0.84 + 0.84 um, against 0.42 + 0.84 um of the unit inverter.
    # The effort is (1.68 / 1.26) x (0.42 / 0.28) = 2.
    widths = (tiles.FOOT_NFET, tiles.CROSSPOINT_NFET, tiles.PRECHARGE_PFET, tiles.UNIT_NFET, tiles.UNIT_PFET)
    print(f"foot, crosspoint, precharge, unit nfet and pfet: {widths} um; pull-down effort {effort.pull_down_effort():.6f}")
    assert widths == (0.84, 0.42, 0.84, 0.42, 0.84)
    assert effort.pull_down_effort() == pytest.approx(2.0, rel=1e-12)


# Line loads

def test_line_loads_by_hand():
    assert (effort.COLUMN_UM, effort.LITERAL_ROW_UM, effort.OR_ROW_UM) == (COLUMN_UM, LITERAL_ROW_UM, OR_ROW_UM)
    loads = effort.line_loads(pla.read(WAKE), ROUND_CAPS, ROUND_WIRES)
    for key, by_hand in HAND_LOADS.items():
        value = loads[key] if isinstance(key, str) else loads[key[0]][key[1]]
        print(f"{key}: {value:.4f} fF, by hand {by_hand} fF")
        assert value == pytest.approx(by_hand, rel=1e-12)
    assert len(loads["and"]) == len(loads["intr"]) == 6 and len(loads["or"]) == 3 and len(loads["literal"]) == 8



# The parts of the same loads that no schematic device holds, with ROUND_CAPS and ROUND_WIRES:
# prod2 = 2 x 4 x 1.36 x 0.1 + 3 x 0.5 = 2.588 fF, prod_buf1 = 3 x 1.36 x 0.1 = 0.408 fF,
# sum0 = 6 x 1.84 x 0.2 + 4 x 0.5 = 4.208 fF, clk_and = 6 x 0.2 x 1.84 = 2.208 fF,
# clk_or = 2 x 4 x 0.1 x 1.36 + 3 x 0.1 x 1.36 = 1.496 fF, lit_c3 = 6 x 1.84 x 0.2 = 2.208 fF
HAND_WIRING = {"prod2": 2.588, "prod_buf1": 0.408, "sum0": 4.208, "clk_and": 2.208, "clk_or": 1.496, "lit_c3": 2.208}


def test_planned_wiring_by_hand():
    wiring = effort.wiring(pla.read(WAKE), ROUND_CAPS, ROUND_WIRES)
    for net, by_hand in HAND_WIRING.items():
        print(f"{net}: {wiring[net]:.4f} fF, by hand {by_hand} fF")
        assert wiring[net] == pytest.approx(by_hand, rel=1e-12)

    # Require one capacitor on every line that a bench probes or a driver charges
    lines = {"clk_and", "clk_or"} | {f"{kind}{index}" for kind in ("lit_t", "lit_c") for index in range(4)}
    lines |= {f"{kind}{index}" for kind in ("prod", "prod_buf") for index in range(6)} | {f"sum{index}" for index in range(3)}
    assert set(wiring) == lines

# Wire capacitance

def test_wire_capacitance_of_a_good_file():
    found = effort.wire_capacitance(RC / "setrc_good.tcl")
    print(f"setrc_good.tcl: {found} fF/um")
    assert found == pytest.approx({"met1": 0.2, "met2": 0.1}, rel=1e-12)


@pytest.mark.parametrize("name, words", [
    ("setrc_no_met2.tcl", "no capacitance for met2"),
    ("setrc_met1_garbled.tcl", "'2.0E-0.4' of met1 is not a number"),
    ("setrc_missing.tcl", "no such file"),
])
def test_wire_capacitance_refuses(name, words):
    path = RC / name
    print(f"reading {name}, which must be refused")
    assert path.exists() == (name != "setrc_missing.tcl")
    with pytest.raises(effort.EffortError, match=words):
        effort.wire_capacitance(path)


def test_wire_capacitance_of_the_kit_platform():
    found = effort.wire_capacitance()
    print(f"{effort.rc_file()}: {found} fF/um")
    assert set(found) == {"met1", "met2"}
    assert all(0.05 < value < 0.5 for value in found.values())


# Fingers

@pytest.mark.parametrize("input_ff, expected", [(2.1, 1), (2.4, 2), (3.6, 2), (3.9, 3), (0.45, 1), (0.0, 1)])
def test_fingers(input_ff, expected):
    print(f"{input_ff} fF over a 1.5 fF unit: {effort.fingers(input_ff, 1.5)} fingers, expected {expected}")
    assert effort.fingers(input_ff, 1.5) == expected


# Predicted delay

def test_predict_by_hand():
    fits = {"rise": {"tau_int_ps": 20.0, "r_eff_kohm": 4.0}, "fall": {"tau_int_ps": 10.0, "r_eff_kohm": 2.0}}
    sizes = netlist.Sizes(3, 2)
    found = {"clock": {"inputs_ff": [1.5, 4.0], "load_ff": 30.0}, "output": {"load_ff": 12.0}}
    # Clock driver: the unit inverter falls into the last stage of 3 unit inputs, 10 + 2 x 4.5 = 19 ps,
    # then the last stage rises into the line, 20 + 4 / 3 x 30 = 60 ps
    # Output inverter: rises into its load, 20 + 4 / 2 x 12 = 44 ps
    predicted = effort.predict(fits, sizes, found)
    print(f"predicted {predicted}, by hand clock 79 ps and output 44 ps")
    assert predicted["clock_ps"] == pytest.approx(79.0, rel=1e-12)
    assert predicted["output_ps"] == pytest.approx(44.0, rel=1e-12)


# Measured capacitances at tt

def small_signal_deck(corner):
    """The unit inverter's input and an AND crosspoint's gate at BIAS_POINTS biases across the swing, each held as
    in capacitance_deck, with an AC source of 1 V that reads its capacitance, and the names it prints."""
    vdd = corner.vdd
    unit, crosspoint = effort.UNIT, tiles.name("and_present")
    lines = spice.header(f"PLA port capacitances by small signal at {corner.name}", corner)
    lines += [tiles.schematic(unit), tiles.schematic(crosspoint), f"Vpwr vpwr 0 {vdd:g}"]
    names = []
    for point in range(BIAS_POINTS):
        bias = vdd * point / (BIAS_POINTS - 1)
        lines += [f"Vunit{point} unit{point} 0 dc {bias:.6f} ac 1", f"Xunit{point} unit{point} unit_y{point} vpwr 0 {unit}",
                  f"Vgate{point} gate{point} 0 dc {bias:.6f} ac 1", f"Xgate{point} vpwr gate{point} 0 0 {crosspoint}"]
    control = [".control", "set num_threads=1", f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}"]
    for point in range(BIAS_POINTS):
        for label, source in (("unit", f"vunit{point}"), ("and_gate", f"vgate{point}")):
            # Take C from the current that the source delivers, -i(v) = j w C
            name = f"{label}_{point}"
            control += [f"let {name} = -imag(i({source})) / (2 * pi * {FREQUENCY_HZ:g})", f"print {name}"]
            names.append(name)
    return lines + control + [".endc", ".end"], names


def small_signal(corner, folder):
    """{port: fF}, the mean of the small-signal capacitance over the swing by the trapezoid rule.

    The mean over the swing is the charge per volt that measure_capacitances reads."""
    lines, names = small_signal_deck(corner)
    where = f"PLA small-signal capacitances at {corner.name}"
    values = spice.parse(spice.run(lines, folder, where), names, where)
    found = {}
    for label in SMALL_SIGNAL_PORTS:
        points = [values[f"{label}_{point}"] * 1e15 for point in range(BIAS_POINTS)]
        found[label] = (sum(points) - (points[0] + points[-1]) / 2) / (BIAS_POINTS - 1)
    return found


@pytest.fixture(scope="module")
def measured():
    """Port capacitances at tt by measure_capacitances and by small signal, run side by side."""
    corner = corners.corner("tt")
    print(f"measuring the PLA port capacitances at tt twice, by charge and by small signal, in {RUNS.relative_to(ROOT)}")
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        charge = pool.submit(effort.measure_capacitances, corner, RUNS / "capacitance")
        signal = pool.submit(small_signal, corner, RUNS / "small_signal")
        return charge.result(), signal.result()


def test_capacitances_by_two_methods(measured):
    caps, signal = measured
    for name, value in caps.items():
        print(f"{name}: {value:.4f} fF")
    assert set(caps) == {label for label, _, _, _ in effort.PORTS} | {"drain"}
    for label in SMALL_SIGNAL_PORTS:
        print(f"{label}: {caps[label]:.4f} fF by charge, {signal[label]:.4f} fF by small signal "
              f"({caps[label] / signal[label] - 1:+.2%}, band {SMALL_SIGNAL_BAND:.0%})")
        assert abs(caps[label] / signal[label] - 1) <= SMALL_SIGNAL_BAND


def test_size_of_the_wake_case(measured):
    caps, _ = measured
    personality = pla.read(WAKE)
    found = effort.size(personality, caps, effort.wire_capacitance())
    sizes = found["sizes"]
    for label in ("clock", "output"):
        path = found[label]
        print(f"{label}: inputs {[round(value, 3) for value in path['inputs_ff']]} fF into {path['load_ff']:.3f} fF, "
              f"stage effort {path['stage_effort']:.3f}, modified {path['modified']}, {path['fingers']} fingers")
    print(f"sizes: {sizes}")
    assert isinstance(sizes, netlist.Sizes)
    assert sizes.stages == netlist.DELAY_STAGES
    assert sizes.clock_fingers == found["clock"]["fingers"] == effort.fingers(found["clock"]["inputs_ff"][-1], caps["unit"])
    assert sizes.output_fingers == found["output"]["fingers"] == effort.fingers(found["output"]["inputs_ff"][-1], caps["unit"])

    # Clock driver by hand: two inverters from the unit, so f = sqrt(load / unit)
    clock = found["clock"]
    assert clock["load_ff"] == pytest.approx(found["loads"]["clk"] + caps["chain_input"], rel=1e-12)
    assert clock["stage_effort"] == pytest.approx(math.sqrt(clock["load_ff"] / caps["unit"]), rel=1e-9)

    # Output path by hand: precharge_row x f^2 = g (S f + L), with the widest OR line as S
    output = found["output"]
    side, load, gain = max(found["loads"]["or"]), netlist.OUTPUT_LOAD_FF, effort.pull_down_effort()
    fixed = caps["precharge_row"]
    by_hand = (gain * side + math.sqrt((gain * side) ** 2 + 4 * fixed * gain * load)) / (2 * fixed)
    print(f"output path stage effort {output['stage_effort']:.4f}, by hand {by_hand:.4f}")
    assert output["stage_effort"] == pytest.approx(by_hand, rel=1e-9)

    # Write the macro with these sizes
    text = netlist.text(personality, sizes)
    assert tiles.name("clock_driver", sizes.clock_fingers) in text
    assert tiles.name("output_inverter", sizes.output_fingers) in text

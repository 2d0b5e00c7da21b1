"""Logical-effort sizing of the PLA drivers"""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from uplatile import effort as inverter_fit
from uplatile.characterise import corners as corner_list
from uplatile.characterise import job, spice
from uplatile.pla import netlist, tiles

ROOT = Path(__file__).resolve().parents[2]

# Planned tile pitches in um, which set the line lengths until the tiles are drawn
COLUMN_UM = 1.84        # product column, four sites
LITERAL_ROW_UM = 1.36   # literal line of the AND plane, four tracks
OR_ROW_UM = 1.36        # OR line, four tracks

# Planned drain diffusion of a crosspoint: contact, its enclosure and its space to the gate, in um
DRAIN_LENGTH_UM = 0.29

# Layers of the lines: literal, OR and clock lines run across the columns on met1, product lines down them on met2
ACROSS, DOWN = "met1", "met2"

# A stage effort under this falls back to the modified method of the thesis's section 4.1.2
LEAST_STAGE_EFFORT = 2.0
HELD_FAN_OUT = 4.0

# The tile inverter of one finger, on which tau_int and R_eff are fitted
UNIT = tiles.name("output_inverter", 1)


class EffortError(ValueError):
    """A sizing that can't be done, or a measurement that is missing."""


# Wire capacitance

def rc_file():
    """The flow's correlated RC of the kit platform, which gives the capacitance of each routing layer."""
    if not os.environ.get("FLOW_HOME"):
        raise EffortError("FLOW_HOME is not set, so the kit platform's setRC.tcl can't be read")
    return Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hd" / "setRC.tcl"


def wire_capacitance(path=None):
    """{layer: fF/um} of met1 and met2 from set_layer_rc lines, whose unit is pF/um."""
    path = Path(path) if path else rc_file()
    if not path.is_file():
        raise EffortError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*set_layer_rc\s+-layer\s+(\S+)\s+-capacitance\s+(\S+)", line)
        if match and match.group(1) in (ACROSS, DOWN):
            try:
                value = float(match.group(2)) * 1000
            except ValueError:
                raise EffortError(f"{path}: capacitance '{match.group(2)}' of {match.group(1)} is not a number") from None
            if not value > 0:
                raise EffortError(f"{path}: capacitance {value:g} fF/um of {match.group(1)} is not positive")
            found[match.group(1)] = value
    missing = [layer for layer in (ACROSS, DOWN) if layer not in found]
    if missing:
        raise EffortError(f"{path}: no capacitance for {', '.join(missing)}")
    return found


# Device capacitances

# Ports whose capacitance the sizing needs: (name, tile, port, other ports held as in evaluation).
# Ports that are not named float, which suits only outputs that the tile itself drives.
PORTS = (
    ("unit", UNIT, "A", {}),
    ("precharge_column", tiles.name("precharge_column"), "CLK", {"LINE": "vpwr", "FOOT": "0"}),
    ("precharge_row", tiles.name("precharge_row"), "CLK", {"LINE": "vpwr", "FOOT": "0"}),
    ("buffer_input", tiles.name("interplane_buffer"), "PROD", {}),
    ("or_gate", tiles.name("or_present"), "PROD_BUF", {"SUM": "vpwr", "FOOT": "0"}),
    ("and_gate", tiles.name("and_present"), "LIT", {"PROD": "vpwr", "FOOT": "0"}),
    ("keeper_input", tiles.name("or_keeper"), "SUM", {}),
    ("chain_input", tiles.name("delay_stage"), "A", {"CLK": "vpwr"}),
)

# Input ramp of the capacitance runs, 0 to 100%, and the time each edge settles
RAMP_PS = 100
SETTLE_NS = 2.0


def capacitance_deck(corner):
    """A deck that ramps each port from 0 V to vdd and back, and the names of the charges it prints."""
    vdd = corner.vdd
    rise, fall, end = 0.2e-9, 0.2e-9 + SETTLE_NS * 1e-9, 0.2e-9 + 2 * SETTLE_NS * 1e-9
    ramp = RAMP_PS * 1e-12
    lines = spice.header(f"PLA tile port capacitances at {corner.name}", corner)
    for tile in dict.fromkeys(tile for _, tile, _, _ in PORTS):
        lines.append(tiles.schematic(tile))
    lines += [f"Vpwr vpwr 0 {vdd:g}"]
    names = []
    for label, tile, port, held in PORTS:
        nodes = []
        for name in tiles.ports(tile):
            if name == port:
                nodes.append(f"{label}_in")
            elif name == "VPWR":
                nodes.append("vpwr")
            elif name == "VGND":
                nodes.append("0")
            else:
                nodes.append(held.get(name, f"{label}_{name.lower()}"))
        lines.append(f"V{label} {label}_in 0 pwl(0 0 {rise:g} 0 {rise + ramp:g} {vdd:g} {fall:g} {vdd:g} {fall + ramp:g} 0)")
        lines.append(f"X{label} {' '.join(nodes)} {tile}")
        names.append(label)

    # Crosspoint drain as planned: its junction and overlap, gate and source at 0 V
    width = tiles.CROSSPOINT_NFET
    area, perimeter = width * DRAIN_LENGTH_UM, 2 * (width + DRAIN_LENGTH_UM)
    lines.append(f"Vdrain drain_in 0 pwl(0 0 {rise:g} 0 {rise + ramp:g} {vdd:g} {fall:g} {vdd:g} {fall + ramp:g} 0)")
    lines.append(f"Xdrain drain_in 0 0 0 {tiles.NFET} w={width} l={tiles.LENGTH} ad={area:.4f} pd={perimeter:.4f}")
    names.append("drain")

    # Charge drawn from each source as its port rises, taken back as it falls
    control = [".control", "set num_threads=1", f"tran 1p {end:g} 0 5p"]
    for label in names:
        control.append(f"meas tran {label}_rise integ i(v{label}) from={rise:g} to={fall:g}")
        control.append(f"meas tran {label}_fall integ i(v{label}) from={fall:g} to={end:g}")
    return lines + control + [".endc", ".end"], names


def measure_capacitances(corner, folder):
    """{name: fF}, each the mean of the charge over the swing as the port rises and as it falls."""
    lines, names = capacitance_deck(corner)
    where = f"PLA port capacitances at {corner.name}"
    output = spice.run(lines, folder, where)
    values = spice.parse(output, [f"{label}_{way}" for label in names for way in ("rise", "fall")], where)
    found = {}
    for label in names:
        # A source delivers charge as a negative current into its positive node.
        rise, fall = -values[f"{label}_rise"], values[f"{label}_fall"]
        if not (rise > 0 and fall > 0):
            raise EffortError(f"{where}: {label} took charge {rise:g} C rising and gave back {fall:g} C falling")
        found[label] = (rise + fall) / 2 / corner.vdd * 1e15
    return found


# Line loads

def crosspoints(personality):
    """(AND crosspoints of each product, OR crosspoints of each product, OR crosspoints of each output)."""
    and_counts = [sum(1 for literal in cube.inputs if literal in "01") for cube in personality.cubes]
    or_counts = [sum(1 for output in range(personality.outputs) if personality.drives(product, output))
                 for product in range(personality.products)]
    row_counts = [sum(1 for product in range(personality.products) if personality.drives(product, output))
                  for output in range(personality.outputs)]
    return and_counts, or_counts, row_counts


def line_loads(personality, caps, wires):
    """Line capacitances in fF by the thesis's equations 3.5 to 3.9, at the planned pitches.

    C_OR also takes the junctions of its crosspoints, which the thesis's text names beside equation 3.9, and
    leaves out the output inverter, whose input the sizing chooses."""
    inputs, outputs, products = personality.inputs, personality.outputs, personality.products
    across, down = wires[ACROSS], wires[DOWN]
    and_counts, or_counts, row_counts = crosspoints(personality)
    and_height = 2 * inputs * LITERAL_ROW_UM
    return {
        "clk": products * (caps["precharge_column"] + across * COLUMN_UM),
        "clk_delay": 2 * inputs * down * LITERAL_ROW_UM + outputs * (caps["precharge_row"] + OR_ROW_UM * down),
        "and": [down * and_height + count * caps["drain"] + caps["buffer_input"] for count in and_counts],
        "intr": [outputs * down * OR_ROW_UM + count * caps["or_gate"] for count in or_counts],
        "or": [products * COLUMN_UM * across + count * caps["drain"] + caps["keeper_input"] for count in row_counts],
        "literal": {f"{line}{index}": products * COLUMN_UM * across
                    + sum(1 for cube in personality.cubes if cube.inputs[index] == literal) * caps["and_gate"]
                    for index in range(inputs) for line, literal in (("lit_t", "0"), ("lit_c", "1"))},
    }


# Stage sizing

@dataclass(frozen=True)
class Stage:
    """One stage of a path: its logical effort, the side load on its output in fF, and a fixed input in fF."""

    name: str
    effort: float = 1.0
    side_ff: float = 0.0
    fixed_ff: float | None = None


def backward(stages, load_ff, stage_effort):
    """Input capacitances of each stage at one stage effort, sized from the load back (equation 4.3).

    Each stage drives its own side load beside the next stage's input, or beside load_ff for the last stage."""
    inputs = [0.0] * len(stages)
    out = load_ff
    for index in range(len(stages) - 1, -1, -1):
        inputs[index] = stages[index].effort * (stages[index].side_ff + out) / stage_effort
        out = inputs[index]
    return inputs


def solve(stages, load_ff):
    """(input capacitances, stage effort) of the basic method: one stage effort that meets the fixed first input."""
    # Bisect on the logarithm of the effort, since the first input falls as the effort grows
    low, high = 1e-6, 1e6
    for _ in range(200):
        middle = math.sqrt(low * high)
        if backward(stages, load_ff, middle)[0] > stages[0].fixed_ff:
            low = middle
        else:
            high = middle
    stage_effort = math.sqrt(low * high)
    inputs = backward(stages, load_ff, stage_effort)
    inputs[0] = stages[0].fixed_ff
    return inputs, stage_effort


def size_path(stages, load_ff, least_ff):
    """(input capacitance of each stage in fF, stage effort, whether the modified method was used).

    The first stage's input is fixed and the others are free. The basic method of the thesis's section 4.1.1 gives
    every stage one effort, at which the sizes from the load back meet the fixed input. Where that effort falls
    under LEAST_STAGE_EFFORT, the modified method of section 4.1.2 keeps the last stage and holds the stage ahead
    of it at a fan-out of HELD_FAN_OUT, as table 4.2 does, then sizes the stages before that again for their new
    load. In a path of two stages the stage ahead of the last is the fixed one, so the basic sizes stand. No free
    stage is smaller than least_ff, the smallest tile inverter."""
    if len(stages) < 2:
        raise EffortError(f"a path of {len(stages)} stages; sizing needs two or more")
    if stages[0].fixed_ff is None or any(stage.fixed_ff is not None for stage in stages[1:]):
        raise EffortError("the first stage of a path, and only the first, has a fixed input")
    if not (load_ff > 0 and least_ff > 0 and stages[0].fixed_ff > 0):
        raise EffortError(f"load {load_ff:g} fF, least input {least_ff:g} fF and fixed input "
                          f"{stages[0].fixed_ff:g} fF must all be positive")
    inputs, stage_effort = solve(stages, load_ff)

    # Hold the stage ahead of the last at a fan-out of 4 where the effort is low
    ahead = len(stages) - 2
    modified = stage_effort < LEAST_STAGE_EFFORT and ahead > 0
    if modified:
        inputs[ahead] = (stages[ahead].side_ff + inputs[-1]) / HELD_FAN_OUT
        inputs[:ahead] = solve(stages[:ahead], inputs[ahead])[0]

    # Keep every free stage at the smallest tile inverter or more
    for index in range(1, len(stages)):
        inputs[index] = max(inputs[index], least_ff)
    return inputs, stage_effort, modified


# Paths of the macro

def pull_down_effort():
    """Logical effort of an OR row's evaluation, from clk_or on the foot and precharge gates through the foot and
    one crosspoint in series, beside the unit inverter's pull-down (widths stand in for capacitance and current)."""
    series = 1 / (1 / tiles.FOOT_NFET + 1 / tiles.CROSSPOINT_NFET)
    inputs = (tiles.FOOT_NFET + tiles.PRECHARGE_PFET) / (tiles.UNIT_NFET + tiles.UNIT_PFET)
    return inputs * tiles.UNIT_NFET / series


def fingers(input_ff, unit_ff):
    """Whole fingers of the unit inverter nearest an input capacitance, one at least."""
    return max(1, round(input_ff / unit_ff))


def clock_path(personality, caps, loads):
    """The clock driver's stages, from CLK on the unit inverter to clk_and, and its load in fF.

    clk_and carries C_CLK of equation 3.5 and the first stage of the delay chain."""
    stages = [Stage("first inverter", fixed_ff=caps["unit"]), Stage("last inverter")]
    return stages, loads["clk"] + caps["chain_input"]


def output_path(personality, caps, loads):
    """The evaluation path's tail: the OR row pulled down from clk_or, then the output inverter, and its load.

    The OR line's side load is the largest over the rows."""
    stages = [Stage("OR pull-down", effort=pull_down_effort(), side_ff=max(loads["or"]), fixed_ff=caps["precharge_row"]),
              Stage("output inverter")]
    return stages, netlist.OUTPUT_LOAD_FF


def size_case(personality, folder):
    """(capacitances, wire capacitances, sizing) of a personality, from the tile capacitances at the typical corner."""
    typical = corner_list.load()[0]
    print(f"measuring tile capacitances at {typical.name}", flush=True)
    caps = measure_capacitances(typical, Path(folder) / "capacitance")
    wires = wire_capacitance()
    found = size(personality, caps, wires)
    sizes = found["sizes"]
    print(f"clock driver {sizes.clock_fingers} fingers (stage effort {found['clock']['stage_effort']:.2f}), "
          f"output inverter {sizes.output_fingers} fingers (stage effort {found['output']['stage_effort']:.2f})", flush=True)
    return caps, wires, found


def size(personality, caps, wires):
    """The macro's sizes and the figures behind them."""
    loads = line_loads(personality, caps, wires)
    found = {"loads": loads}
    drives = {}
    for label, path in (("clock", clock_path), ("output", output_path)):
        stages, load = path(personality, caps, loads)
        inputs, stage_effort, modified = size_path(stages, load, caps["unit"])
        drives[label] = fingers(inputs[-1], caps["unit"])
        found[label] = {"stages": [stage.name for stage in stages], "load_ff": load, "inputs_ff": inputs,
                        "stage_effort": stage_effort, "modified": modified, "fingers": drives[label]}
    found["sizes"] = netlist.Sizes(drives["clock"], drives["output"])
    return found


# Delay of the sized drivers

def inverter_cell(folder):
    """The unit tile inverter as the fit's cell, from its schematic."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{UNIT}.spice"
    path.write_text(tiles.schematic(UNIT))
    return job.Cell(UNIT, path, tiles.ports(UNIT), ["A"], {"Y": "!A"})


def fit(corner, folder):
    """tau_int and R_eff of the unit tile inverter at one corner, at the five loads of uplatile.effort."""
    folder = Path(folder)
    return inverter_fit.measure(corner, folder / corner.name, inverter_cell(folder))


def predict(fits, sizes, found):
    """Predicted delays in ps by tau = tau_int + (R_eff / s) C of each stage.

    The clock driver's first stage falls as CLK rises and drives the last stage's input, which rises into the
    clock line. The output inverter rises as its OR line falls."""
    rise, fall = fits["rise"], fits["fall"]
    clock = found["clock"]
    # Load the first stage with the drawn last stage, clock_fingers unit inverters like the first
    first = fall["tau_int_ps"] + fall["r_eff_kohm"] * sizes.clock_fingers * clock["inputs_ff"][0]
    last = rise["tau_int_ps"] + rise["r_eff_kohm"] / sizes.clock_fingers * clock["load_ff"]
    output = rise["tau_int_ps"] + rise["r_eff_kohm"] / sizes.output_fingers * found["output"]["load_ff"]
    return {"clock_ps": first + last, "output_ps": output}


def delay_deck(corner, sizes, found):
    """A deck of the sized clock driver and output inverter, each into its load as a capacitor, and its names."""
    vdd = corner.vdd
    first, second, end = job.edges()
    ramp = inverter_fit.SLEW_NS * 1e-9 / (job.SLEW_HIGH - job.SLEW_LOW)
    half = job.DELAY_THRESHOLD * vdd
    clock = tiles.name("clock_driver", sizes.clock_fingers)
    output = tiles.name("output_inverter", sizes.output_fingers)
    lines = spice.header(f"PLA drivers at {corner.name}", corner) + [tiles.schematic(clock), tiles.schematic(output)]
    lines += [f"Vpwr vpwr 0 {vdd:g}",
              f"Vin in 0 pwl(0 0 {first:g} 0 {first + ramp:g} {vdd:g} {second:g} {vdd:g} {second + ramp:g} 0)",
              f"Vfall fall 0 pwl(0 {vdd:g} {first:g} {vdd:g} {first + ramp:g} 0)",
              f"Xclock in clock vpwr 0 {clock}", f"Cclock clock 0 {found['clock']['load_ff']:g}f",
              f"Xoutput fall out vpwr 0 {output}", f"Coutput out 0 {found['output']['load_ff']:g}f"]
    control = [".control", "set num_threads=1", f"tran {job.STEP_PS}p {end:g} 0 {job.MAX_STEP_PS}p",
               f"meas tran clock_delay trig v(in) val={half:g} rise=1 targ v(clock) val={half:g} rise=1",
               f"meas tran output_delay trig v(fall) val={half:g} fall=1 targ v(out) val={half:g} rise=1"]
    return lines + control + [".endc", ".end"], ["clock_delay", "output_delay"]


def measure_delays(corner, sizes, found, folder):
    """Delays in ps of the sized clock driver and output inverter on their schematics, into lumped loads."""
    lines, names = delay_deck(corner, sizes, found)
    where = f"PLA drivers at {corner.name}"
    values = spice.parse(spice.run(lines, Path(folder) / corner.name, where), names, where)
    for name, value in values.items():
        if not value > 0:
            raise EffortError(f"{where}: {name} is {value:g} s, not positive")
    return {"clock_ps": values["clock_delay"] * 1e12, "output_ps": values["output_delay"] * 1e12}


# Planned wiring

def wiring(personality, caps, wires):
    """{net: fF} of the wire and crosspoint junctions that the schematic lacks, at the planned pitches.

    These are the parts of equations 3.5 to 3.9 that no schematic device holds, for a study of what the wiring
    may take from the race margin before the tiles are drawn."""
    inputs, outputs, products = personality.inputs, personality.outputs, personality.products
    across, down = wires[ACROSS], wires[DOWN]
    and_counts, _, row_counts = crosspoints(personality)
    found = {"clk_and": products * across * COLUMN_UM,
             "clk_or": 2 * inputs * down * LITERAL_ROW_UM + outputs * down * OR_ROW_UM}
    for index in range(inputs):
        found[f"lit_t{index}"] = found[f"lit_c{index}"] = products * COLUMN_UM * across
    for product in range(products):
        found[f"prod{product}"] = 2 * inputs * LITERAL_ROW_UM * down + and_counts[product] * caps["drain"]
        found[f"prod_buf{product}"] = outputs * OR_ROW_UM * down
    for output in range(outputs):
        found[f"sum{output}"] = products * COLUMN_UM * across + row_counts[output] * caps["drain"]
    return found

"""One cell at one corner"""

import hashlib
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from uplatile import logic
from uplatile.characterise import spice
from uplatile.characterise.spice import CharacterisationError

ROOT = Path(__file__).resolve().parents[2]

# Grids of sky130_fd_sc_hd: input slew in ns (20% to 80%), load in pF
SLEWS_NS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
LOADS_PF = (0.0005, 0.00147641, 0.00435958, 0.012873, 0.0380118, 0.112242, 0.331431)

# Thresholds as sky130_fd_sc_hd: delay at 50%, slew from 20% to 80%
DELAY_THRESHOLD = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# Table point whose transients also give the input pin capacitance
CAPACITANCE_POINT = (3, 3)

# Table point of each specify delay and datasheet figure: input slew 0.0531329 ns and load 0.012873 pF
SPECIFY_POINT = (2, 3)

# Edge times in ns and steps in ps of the benches that run several instances in one transient (the effort benches)
FIRST_EDGE_NS = 1.0
WINDOW_NS = 20.0
STEP_PS = 1
MAX_STEP_PS = 2

# Window rule of the characteriser's own transients, one per table point.
# The input rises after LEAD_NS, falls one window later and the run ends one window after that.
# A window is the input ramp, then SETTLE_NS, then SETTLE_NS_PER_PF for each pF of load.
# The largest time step is the window over STEPS_PER_WINDOW, and at most LARGEST_STEP_PS.
# The ramp has one more corner QUIET_PS before each window's end.
LEAD_NS = 0.1
SETTLE_NS = 2.0
SETTLE_NS_PER_PF = 150.0
STEPS_PER_WINDOW = 1000
LARGEST_STEP_PS = 5.0
QUIET_PS = 50

# The rule was checked at the ss corner up to these (the kit grid's largest point); beyond them it is refused.
WINDOW_SLEW_LIMIT_NS = 1.5
WINDOW_LOAD_LIMIT_PF = 0.331431

# An output is settled within this share of the supply of its rail at the end of a window.
SETTLED_SHARE = 0.02

# Largest steps of the transients in one ngspice session, by the window rule; a cell with more is split into
# parts of nearly equal steps.
STEPS_PER_JOB = 300000


def window(slew_ns, load_pf):
    """Time in s from an input edge to the next, and the largest time step in s, for one table point."""
    for what, value, limit in (("slew", slew_ns, WINDOW_SLEW_LIMIT_NS), ("load", load_pf, WINDOW_LOAD_LIMIT_PF)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CharacterisationError(f"window rule: {what} {value!r} is not a number")
        if not 0 < value <= limit:
            raise CharacterisationError(f"window rule: {what} {value:g} is outside (0, {limit:g}], where the rule was checked")
    ramp_ns = slew_ns / (SLEW_HIGH - SLEW_LOW)
    span_ns = ramp_ns + SETTLE_NS + SETTLE_NS_PER_PF * load_pf
    return span_ns * 1e-9, min(span_ns / STEPS_PER_WINDOW, LARGEST_STEP_PS * 1e-3) * 1e-9


@dataclass
class Cell:
    """A cell's pins and grid as the characteriser needs them."""
    name: str
    netlist: Path
    ports: list
    inputs: list
    outputs: dict = field(default_factory=dict)
    slews_ns: tuple = SLEWS_NS
    loads_pf: tuple = LOADS_PF
    capacitance_point: tuple = CAPACITANCE_POINT
    specify_point: tuple = SPECIFY_POINT

    @classmethod
    def extracted(cls, name, folder=ROOT / "build" / "extracted"):
        """The cell as `signoff extract` wrote it, with its functions from uplatile.logic.

        A PLA logic tile takes its grid from uplatile.tiles.GRIDS and its capacitance and specify points at the grid's middle."""
        path = Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise CharacterisationError(f"{name}: no extracted netlist {path}; run signoff extract first")
        ports = spice.subcircuit_ports(path, name)
        outputs = logic.FUNCTIONS.get(name, {})
        inputs = [port for port in ports if port not in outputs and port not in logic.SUPPLIES]
        unknown = [pin for pin in logic.inputs(name) if pin not in inputs]
        if unknown:
            raise CharacterisationError(f"{name}: function names {', '.join(unknown)}, which are no ports of {path}")

        # Import the tiles here, since their generators need gdsfactory and the sign-off benches that import
        # this module run without it.
        from uplatile import tiles
        if name not in tiles.GRIDS:
            return cls(name, path, ports, inputs, dict(outputs))
        grid = tiles.GRIDS[name]
        slews, loads = tuple(grid["slews_ns"]), tuple(grid["loads_pf"])
        middle = (len(slews) // 2, len(loads) // 2)
        return cls(name, path, ports, inputs, dict(outputs), slews, loads, middle, middle)

    def check_grid(self):
        """Refuse a grid that does not rise or that the deck's point names can't take, and a point off the grid."""
        for what, grid in (("slews", self.slews_ns), ("loads", self.loads_pf)):
            # Point names give a row and a column one digit each.
            if not 0 < len(grid) <= 10:
                raise CharacterisationError(f"{self.name}: {len(grid)} {what}, not 1 to 10")
            if any(later <= earlier for earlier, later in zip(grid, grid[1:])):
                raise CharacterisationError(f"{self.name}: {what} {grid} do not rise")
        for point in (self.capacitance_point, self.specify_point):
            if not (0 <= point[0] < len(self.slews_ns) and 0 <= point[1] < len(self.loads_pf)):
                raise CharacterisationError(f"{self.name}: point {point} is off its {len(self.slews_ns)} by {len(self.loads_pf)} grid")

    def arcs(self):
        """(input, output, sense, side states) for every input that can switch an output."""
        result = []
        for output, function in self.outputs.items():
            for pin in self.inputs:
                others = [other for other in self.inputs if other != pin]
                sides, senses = [], set()
                for side in logic.states(others):
                    low = logic.evaluate(function, {**side, pin: 0})
                    high = logic.evaluate(function, {**side, pin: 1})
                    if low != high:
                        sides.append(side)
                        senses.add("positive_unate" if high else "negative_unate")
                if not sides:
                    continue
                if len(senses) > 1:
                    raise CharacterisationError(f"{self.name}: {pin} to {output} is not unate")
                result.append((pin, output, senses.pop(), sides))
        return result


@dataclass
class Part:
    """One ngspice session of a job: its number, the job's count of parts, its deck, the names it prints and the largest steps of its transients."""
    number: int
    count: int
    lines: list
    names: dict
    steps: int


def instance(cell, prefix, pins, supply):
    """One instance line, its nets named by prefix and pin."""
    nodes = []
    for port in cell.ports:
        if port in ("VGND", "VNB"):
            nodes.append("0")
        elif port in ("VPWR", "VPB"):
            nodes.append(supply)
        else:
            nodes.append(pins.get(port, f"{prefix}_{port.lower()}"))
    return f"X{prefix} {' '.join(nodes)} {cell.name}"


def edges():
    """Times in s of the two input edges and of the end of the run, for the effort benches."""
    first = FIRST_EDGE_NS * 1e-9
    second = first + WINDOW_NS * 1e-9
    return first, second, second + WINDOW_NS * 1e-9


def moment(time):
    """A time in s as deck text, to ten digits so that a short ramp late in a long run keeps its length."""
    return f"{time:.10g}"


def source(pin):
    """Name of the source that drives an input pin."""
    return f"vin_{pin.lower()}"


def load(output):
    """Name of the capacitor on an output pin."""
    return f"cload_{output.lower()}"


def circuit(cell, corner):
    """The one instance, a PWL source on every input, one capacitor on every output and the supply."""
    lines = [f"Vsupply supply 0 {corner.vdd:g}"]
    pins = {}
    for pin in cell.inputs:
        pins[pin] = pin.lower()
        lines.append(f"{source(pin)} {pins[pin]} 0 pwl(0 0)")
    for output in cell.outputs:
        pins[output] = output.lower()
        lines.append(f"{load(output)} {pins[output]} 0 0")
    lines.append(instance(cell, "dut", pins, "supply"))
    return lines


def hold(pin, value):
    """The control line that holds an input at a level."""
    return f"alter @{source(pin)}[pwl] = [ 0 {value:g} ]"


def leakage_lines(cell, corner):
    """For each input state, the inputs set, an operating point and the print of the power that every source delivers.

    Returns (control lines, the printed names in state order with their points)."""
    control, names = [], {}
    for number, state in enumerate(logic.states(cell.inputs)):
        control.append(f"* Leakage in state {logic.when(state) or 'none'}")
        control += [hold(pin, corner.vdd if value else 0) for pin, value in state.items()]
        control.append("op")

        # Add the power of each input held high to the supply's, since an antenna diode leaks from its pin.
        # ngspice gives the current that a source delivers a negative sign.
        terms = [f"-i(vsupply) * {corner.vdd:g}"]
        terms += [f"-i({source(pin)}) * {corner.vdd:g}" for pin, value in state.items() if value]
        control += [f"let leak_{number} = {' + '.join(terms)}", f"print leak_{number}", "destroy all"]
        names[f"leak_{number}"] = f"leakage in state {logic.when(state) or 'none'}"
    return control, names


def times(slew_ns, load_pf):
    """Times in s of one point's two input edges and its end, its ramp and its largest step."""
    span, step = window(slew_ns, load_pf)
    first = LEAD_NS * 1e-9
    return first, first + span, first + 2 * span, slew_ns * 1e-9 / (SLEW_HIGH - SLEW_LOW), step


def transient(cell, corner, pin, side, loaded, slew_ns, load_pf):
    """Control lines that set the ramp on one pin, the side inputs and the loads, then run the transient.

    Returns (lines, the count of largest steps in the run)."""
    vdd = corner.vdd
    first, second, end, ramp, step = times(slew_ns, load_pf)

    # Add a corner to the ramp QUIET_PS before each window's end. ngspice restarts its integration at a corner,
    # which clears the trapezoidal rule's ringing from the supply current that the leakage reading takes.
    quiet = QUIET_PS * 1e-12
    vertices = [(0, 0), (first, 0), (first + ramp, vdd), (second - quiet, vdd), (second, vdd), (second + ramp, 0), (end - quiet, 0), (end, 0)]
    lines = [f"alter @{source(pin)}[pwl] = [ {' '.join(f'{moment(time)} {level:g}' for time, level in vertices)} ]"]
    lines += [hold(other, vdd if value else 0) for other, value in side.items()]
    lines += [f"alter {load(output)} = {load_pf if output in loaded else 0:g}p" for output in cell.outputs]
    lines.append(f"tran {moment(step)} {moment(end)} 0 {moment(step)}")
    return lines, math.ceil(end / step)


def point_lines(cell, corner, tag, arc, side, slew_ns, load_pf):
    """One table point of one arc and side state: its transient and measurements.

    The input rises at the first edge and falls at the second. Returns (control, names with their points, steps)."""
    pin, output, sense, _ = arc
    vdd = corner.vdd
    first, second, end, _, _ = times(slew_ns, load_pf)
    control, steps = transient(cell, corner, pin, side, [output], slew_ns, load_pf)
    control.insert(0, f"* {pin} to {output}, side state {logic.when(side) or 'none'}, slew {slew_ns:g} ns, load {load_pf:g} pF")
    names = {}

    # Delay, slew, supply charge, input charge and end level for each input edge
    node, out = pin.lower(), output.lower()
    for edge, start, stop, way in (("first", first, second, "rise"), ("second", second, end, "fall")):
        output_way = way if sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[way]
        low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
        slew_from, slew_to = (low, high) if output_way == "rise" else (high, low)
        half = DELAY_THRESHOLD * vdd
        name = f"{tag}{edge[0]}"
        control.append(f"meas tran {name}_delay trig v({node}) val={half:g} td={moment(start)} {way}=1 targ v({out}) val={half:g} td={moment(start)} {output_way}=1")
        control.append(f"meas tran {name}_slew trig v({out}) val={slew_from:g} td={moment(start)} {output_way}=1 targ v({out}) val={slew_to:g} td={moment(start)} {output_way}=1")
        control.append(f"meas tran {name}_supply integ i(vsupply) from={moment(start)} to={moment(stop)}")
        control.append(f"meas tran {name}_input integ i({source(pin)}) from={moment(start)} to={moment(stop)}")
        control.append(f"meas tran {name}_rest find i(vsupply) at={moment(stop - 1e-11)}")
        control.append(f"meas tran {name}_level find v({out}) at={moment(stop - 1e-11)}")
        for what in ("delay", "slew", "supply", "input", "rest", "level"):
            names[f"{name}_{what}"] = (f"{pin} to {output}, side state {logic.when(side) or 'none'}, slew {slew_ns:g} ns, "
                                       f"load {load_pf:g} pF, input {way}, {what}")

    # Free the transient's vectors before the next point
    control.append("destroy all")
    return control, names, steps


def unswitched(cell, arcs):
    """Inputs that switch no output, such as an antenna diode's pin."""
    switching = {arc[0] for arc in arcs}
    return [pin for pin in cell.inputs if pin not in switching]


def capacitance_lines(cell, corner, pin_number, pin):
    """One transient whose input pin rises and falls at the capacitance point's slew, the other inputs low and no load.

    Returns (control, names with their points, steps)."""
    slew_ns = cell.slews_ns[cell.capacitance_point[0]]
    load_pf = cell.loads_pf[cell.capacitance_point[1]]
    first, second, end, _, _ = times(slew_ns, load_pf)
    side = {other: 0 for other in cell.inputs if other != pin}
    control, steps = transient(cell, corner, pin, side, [], slew_ns, load_pf)
    control.insert(0, f"* Capacitance of {pin}")
    names = {}
    for edge, start, stop, way in (("first", first, second, "rise"), ("second", second, end, "fall")):
        name = f"c{pin_number}{edge[0]}_input"
        control.append(f"meas tran {name} integ i({source(pin)}) from={moment(start)} to={moment(stop)}")
        names[name] = f"capacitance of {pin}, input {way}"
    control.append("destroy all")
    return control, names, steps


def point_blocks(cell, corner, arcs):
    """(control, names, steps) of every transient of a cell, in table order."""
    blocks = []
    for arc_number, arc in enumerate(arcs):
        for side_number, side in enumerate(arc[3]):
            for row, slew in enumerate(cell.slews_ns):
                for column, load_pf in enumerate(cell.loads_pf):
                    blocks.append(point_lines(cell, corner, f"a{arc_number}s{side_number}p{row}{column}", arc, side, slew, load_pf))
    for pin_number, pin in enumerate(unswitched(cell, arcs)):
        blocks.append(capacitance_lines(cell, corner, pin_number, pin))
    return blocks


def spread(costs, totals):
    """The part of each cost among parts that hold the given totals, largest first into the lightest part.

    Ties go to the earlier cost and the lower part."""
    totals = list(totals)
    placed = [0] * len(costs)
    for index in sorted(range(len(costs)), key=lambda index: (-costs[index], index)):
        part = min(range(len(totals)), key=lambda part: (totals[part], part))
        placed[index] = part
        totals[part] += costs[index]
    return placed


def share(costs, limit):
    """The part number of each cost: the total over limit rounded up, at least one part, filled by spread()."""
    if not limit > 0:
        raise CharacterisationError(f"steps per job {limit}: must be positive")
    return spread(costs, [0] * max(1, math.ceil(sum(costs) / limit)))


def parts(cell, corner, leakage_only=False, gmin=None, limit=None):
    """The ngspice sessions of one cell and corner, the leakage in the first, each transient in one of them.

    leakage_only leaves out the transients; gmin replaces the locked value, for the bench's own test;
    limit replaces STEPS_PER_JOB."""
    cell.check_grid()
    arcs = [] if leakage_only else cell.arcs()
    blocks = [] if leakage_only else point_blocks(cell, corner, arcs)
    placed = share([steps for _, _, steps in blocks], limit or STEPS_PER_JOB)
    count = max(placed, default=0) + 1
    result = []
    for number in range(count):
        title = f"{cell.name} at {corner.name}" + (f", part {number + 1} of {count}" if count > 1 else "")
        netlist = spice.header(title, corner, gmin)
        netlist += [f'.include "{cell.netlist.resolve()}"', "", "* One instance with its sources and loads"] + circuit(cell, corner)
        control = [".control", "set num_threads=1"]
        names = {}
        if number == 0:
            lines, printed = leakage_lines(cell, corner)
            control += lines
            names.update(printed)
        mine = [block for block, part in zip(blocks, placed) if part == number]
        for lines, measured, _ in mine:
            control += lines
            names.update(measured)
        control.append(".endc")
        result.append(Part(number, count, netlist + [""] + control + [".end"], names, sum(steps for _, _, steps in mine)))
    return result


def slowest(candidates):
    """Index of the candidate with the largest delay. Ties keep the first."""
    if not candidates:
        raise ValueError("no candidates")
    best = 0
    for number, delay in enumerate(candidates):
        if delay > candidates[best]:
            best = number
    return best


def inputs_key(planned, cell):
    """A digest of everything a job's result depends on: the decks of its parts, the netlist and the code."""
    digest = hashlib.sha256()
    for part in planned:
        digest.update("\n".join(part.lines).encode())
    digest.update(cell.netlist.read_bytes())
    for module in (__file__, spice.__file__, logic.__file__):
        digest.update(Path(module).read_bytes())
    return digest.hexdigest()


def parts_key(planned, netlist, modules):
    """A digest of the decks of a job's parts, its netlist and the code modules that make and read them."""
    digest = hashlib.sha256()
    for part in planned:
        digest.update("\n".join(part.lines).encode())
    digest.update(Path(netlist).read_bytes())
    for module in modules:
        digest.update(Path(module).read_bytes())
    return digest.hexdigest()


def simulate_part(name, corner, part, folder, ngspice="ngspice"):
    """Run one part of a cell's job in its own folder under the job's folder and return its parsed values."""
    where = f"{name} at {corner.name}, part {part.number + 1} of {part.count}"
    output = spice.run(part.lines, Path(folder) / f"part{part.number + 1}", where, ngspice)
    return spice.parse(output, part.names, where)


def merged_parts(where, planned, values):
    """The values of every part, by part number, as one dict. A part without values, with other values than it
    names, or not among the planned parts stops the merge."""
    merged = {}
    for part in planned:
        found = values.get(part.number)
        if found is None:
            raise CharacterisationError(f"{where}: part {part.number + 1} of {part.count} has no values")
        if set(found) != set(part.names):
            raise CharacterisationError(f"{where}: part {part.number + 1} of {part.count} gave {len(found)} values, "
                                        f"not the {len(part.names)} that it prints")
        merged.update(found)
    unplanned = sorted(set(values) - {part.number for part in planned})
    if unplanned:
        raise CharacterisationError(f"{where}: values of part {unplanned[0] + 1}, which is not among the {len(planned)} parts")
    return merged


def stored(folder, key):
    """The result stored in a job's folder if its inputs are the same, else None."""
    path = Path(folder) / "result.json"
    if not path.is_file():
        return None
    try:
        earlier = json.loads(path.read_text())
    except json.JSONDecodeError:
        return None
    return earlier if isinstance(earlier, dict) and earlier.get("inputs_key") == key else None


def simulate(cell, corner, part, folder):
    """Run one part in its own folder under the job's folder and return its parsed values."""
    where = f"{cell.name} at {corner.name}"
    run_folder = Path(folder) / f"part{part.number + 1}"
    return spice.parse(spice.run(part.lines, run_folder, where), part.names, where)


def merge(cell, corner, planned, values, key, leakage_only=False):
    """The figures of one cell at one corner (SI units) from the values of every part, by part number.

    A part without values stops the job."""
    where = f"{cell.name} at {corner.name}"
    for part in planned:
        if part.number not in values:
            raise CharacterisationError(f"{where}: part {part.number + 1} of {part.count} has no values")
    merged = {}
    for part in planned:
        merged.update(values[part.number])
    vdd = corner.vdd
    arcs = [] if leakage_only else cell.arcs()
    slews, loads = cell.slews_ns, cell.loads_pf

    # Leakage power per input state
    result = {"cell": cell.name, "corner": corner.name, "vdd": vdd, "temp": corner.temp, "inputs_key": key,
              "inputs": cell.inputs, "outputs": cell.outputs, "supplies": [port for port in cell.ports if port in logic.SUPPLIES],
              "slews_ns": list(slews), "loads_pf": list(loads),
              "specify_point": list(cell.specify_point), "leakage": [], "pins": {}, "arcs": []}
    for number, state in enumerate(logic.states(cell.inputs)):
        result["leakage"].append({"state": state, "when": logic.when(state), "power_w": merged[f"leak_{number}"] + 0.0})

    # Tables, taking each point from its slowest side state
    for arc_number, (pin, output, sense, sides) in enumerate(arcs):
        rising_output = {"first": "rise" if sense == "positive_unate" else "fall"}
        rising_output["second"] = "fall" if rising_output["first"] == "rise" else "rise"
        tables = {name: [[0.0] * len(loads) for _ in slews] for name in
                  ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
        charges = {"rise": [], "fall": []}
        for row, slew in enumerate(slews):
            for column, load_pf in enumerate(loads):
                first, second, end, _, _ = times(slew, load_pf)
                windows = {"first": second - first, "second": end - second}
                for edge in ("first", "second"):
                    way = rising_output[edge]
                    figures = []
                    for side_number in range(len(sides)):
                        tag = f"a{arc_number}s{side_number}p{row}{column}{edge[0]}"
                        point = f"{where}, {pin} to {output}, side state {side_number}, slew {slew} ns, load {load_pf} pF, {edge} edge"
                        level = merged[f"{tag}_level"]
                        target = vdd if way == "rise" else 0.0
                        if abs(level - target) > SETTLED_SHARE * vdd:
                            raise CharacterisationError(f"{point}: output at {level:.3f} V, not settled at the end of its window")
                        delay, slew_out = merged[f"{tag}_delay"], merged[f"{tag}_slew"]
                        # Allow a negative delay, which a slow ramp into a light load gives, as in the kit's tables.
                        if slew_out <= 0:
                            raise CharacterisationError(f"{point}: slew {slew_out:g} s is not positive")

                        # Energy from the supply less leakage, and less the load's C V^2 where it charges it
                        energy = -vdd * merged[f"{tag}_supply"] + vdd * merged[f"{tag}_rest"] * windows[edge]
                        if way == "rise":
                            energy -= load_pf * 1e-12 * vdd * vdd
                        figures.append((delay, slew_out, energy, merged[f"{tag}_input"]))
                    chosen = figures[slowest([figure[0] for figure in figures])]
                    tables[f"cell_{way}"][row][column] = chosen[0]
                    tables[f"{way}_transition"][row][column] = chosen[1]
                    tables[f"{way}_power"][row][column] = chosen[2]
                    if (row, column) == tuple(cell.capacitance_point):
                        input_way = "rise" if edge == "first" else "fall"
                        # Charge over swing: the source gives charge as the input rises and takes it back as it falls.
                        sign = -1 if input_way == "rise" else 1
                        charges[input_way].append(max(sign * figure[3] for figure in figures) / vdd)
        result["arcs"].append({"related_pin": pin, "pin": output, "timing_sense": sense,
                               "side_states": [logic.when(side) for side in sides], **tables})
        capacitance = result["pins"].setdefault(pin, {"rise_capacitance_f": 0.0, "fall_capacitance_f": 0.0})
        capacitance["rise_capacitance_f"] = max(capacitance["rise_capacitance_f"], *charges["rise"])
        capacitance["fall_capacitance_f"] = max(capacitance["fall_capacitance_f"], *charges["fall"])

    # Charge over swing of the inputs that switch no output
    if not leakage_only:
        for pin_number, pin in enumerate(unswitched(cell, arcs)):
            result["pins"][pin] = {"rise_capacitance_f": -merged[f"c{pin_number}f_input"] / vdd,
                                   "fall_capacitance_f": merged[f"c{pin_number}s_input"] / vdd}
    for pin in result["pins"].values():
        pin["capacitance_f"] = (pin["rise_capacitance_f"] + pin["fall_capacitance_f"]) / 2
    return result


def store(folder, result):
    """Write a job's result in its folder."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "result.json").write_text(json.dumps(result, indent=1) + "\n")


def run(cell, corner, folder, leakage_only=False, gmin=None):
    """Simulate one cell at one corner, its parts one after another, and return its figures as a dict (SI units).

    leakage_only and gmin are passed to parts(). A result in the folder whose inputs are the same is
    returned without a new run, so that make check after make costs no second characterisation."""
    planned = parts(cell, corner, leakage_only, gmin)
    key = inputs_key(planned, cell)
    earlier = stored(folder, key)
    if earlier is not None:
        return earlier
    values = {part.number: simulate(cell, corner, part, folder) for part in planned}
    result = merge(cell, corner, planned, values, key, leakage_only)
    store(folder, result)
    return result

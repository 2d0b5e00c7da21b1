"""One cell at one corner"""

import hashlib
import json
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

# Edge times in ns: first input edge, second input edge, end of the run.
# Each window is long enough for the slowest ramp and the largest load to settle at the ss corner.
FIRST_EDGE_NS = 1.0
WINDOW_NS = 20.0

# Time step and largest step in ps
STEP_PS = 1
MAX_STEP_PS = 2

# An output is settled within this share of the supply of its rail at the end of a window.
SETTLED_SHARE = 0.02


@dataclass
class Cell:
    """A cell's pins as the characteriser needs them."""
    name: str
    netlist: Path
    ports: list
    inputs: list
    outputs: dict = field(default_factory=dict)

    @classmethod
    def extracted(cls, name, folder=ROOT / "build" / "extracted"):
        """The cell as `signoff extract` wrote it, with its functions from uplatile.logic."""
        path = Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise CharacterisationError(f"{name}: no extracted netlist {path}; run signoff extract first")
        ports = spice.subcircuit_ports(path, name)
        outputs = logic.FUNCTIONS.get(name, {})
        inputs = [port for port in ports if port not in outputs and port not in logic.SUPPLIES]
        unknown = [pin for pin in logic.inputs(name) if pin not in inputs]
        if unknown:
            raise CharacterisationError(f"{name}: function names {', '.join(unknown)}, which are no ports of {path}")
        return cls(name, path, ports, inputs, dict(outputs))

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


def leakage_lines(cell, corner):
    """Instances held in each input state, and the lines that print the power that every source delivers.

    Returns (netlist lines, control lines, the printed names in state order with their points)."""
    netlist, control, names = [], [], {}
    for number, state in enumerate(logic.states(cell.inputs)):
        prefix = f"l{number}"
        supply = f"{prefix}_pwr"
        netlist.append(f"V{prefix} {supply} 0 {corner.vdd:g}")
        pins = {}
        for pin, value in state.items():
            node = f"{prefix}_{pin.lower()}"
            netlist.append(f"V{prefix}_{pin.lower()} {node} 0 {corner.vdd if value else 0:g}")
            pins[pin] = node
        netlist.append(instance(cell, prefix, pins, supply))

        # Add the power of each input held high to the supply's, since an antenna diode leaks from its pin.
        # ngspice gives the current that a source delivers a negative sign.
        terms = [f"-i(v{prefix}) * {corner.vdd:g}"]
        terms += [f"-i(v{prefix}_{pin.lower()}) * {corner.vdd:g}" for pin, value in state.items() if value]
        control.append(f"let leak_{number} = {' + '.join(terms)}")
        control.append(f"print leak_{number}")
        names[f"leak_{number}"] = f"leakage in state {logic.when(state) or 'none'}"
    return netlist, control, names


def edges():
    """Times in s of the two input edges and of the end of the run."""
    first = FIRST_EDGE_NS * 1e-9
    second = first + WINDOW_NS * 1e-9
    return first, second, second + WINDOW_NS * 1e-9


def arc_lines(cell, corner, arc_number, arc, side_number, side):
    """Instances over the grid for one arc and side state, with their measurements.

    The input rises at the first edge and falls at the second. Returns (netlist, control, names with their points)."""
    pin, output, sense, _ = arc
    vdd = corner.vdd
    first, second, end = edges()
    netlist, control, names = [], [], {}
    for row, slew in enumerate(SLEWS_NS):
        ramp = slew * 1e-9 / (SLEW_HIGH - SLEW_LOW)
        for column, load in enumerate(LOADS_PF):
            prefix = f"a{arc_number}s{side_number}p{row}{column}"
            supply, node, out = f"{prefix}_pwr", f"{prefix}_{pin.lower()}", f"{prefix}_{output.lower()}"
            netlist.append(f"V{prefix} {supply} 0 {vdd:g}")
            netlist.append(f"V{prefix}_in {node} 0 pwl(0 0 {first:g} 0 {first + ramp:g} {vdd:g} {second:g} {vdd:g} {second + ramp:g} 0)")
            pins = {pin: node, output: out}
            for other, value in side.items():
                pins[other] = f"{prefix}_{other.lower()}"
                netlist.append(f"V{prefix}_{other.lower()} {pins[other]} 0 {vdd if value else 0:g}")
            netlist.append(instance(cell, prefix, pins, supply))
            netlist.append(f"C{prefix} {out} 0 {load:g}p")

            # Delay, slew, supply charge, input charge and end level for each input edge
            for edge, start, stop, way in (("first", first, second, "rise"), ("second", second, end, "fall")):
                output_way = way if sense == "positive_unate" else {"rise": "fall", "fall": "rise"}[way]
                low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
                slew_from, slew_to = (low, high) if output_way == "rise" else (high, low)
                half = DELAY_THRESHOLD * vdd
                tag = f"{prefix}{edge[0]}"
                control.append(f"meas tran {tag}_delay trig v({node}) val={half:g} td={start:g} {way}=1 targ v({out}) val={half:g} td={start:g} {output_way}=1")
                control.append(f"meas tran {tag}_slew trig v({out}) val={slew_from:g} td={start:g} {output_way}=1 targ v({out}) val={slew_to:g} td={start:g} {output_way}=1")
                control.append(f"meas tran {tag}_supply integ i(v{prefix}) from={start:g} to={stop:g}")
                control.append(f"meas tran {tag}_input integ i(v{prefix}_in) from={start:g} to={stop:g}")
                control.append(f"meas tran {tag}_rest find i(v{prefix}) at={stop - 1e-11:g}")
                control.append(f"meas tran {tag}_level find v({out}) at={stop - 1e-11:g}")
                for what in ("delay", "slew", "supply", "input", "rest", "level"):
                    names[f"{tag}_{what}"] = (f"{pin} to {output}, side state {logic.when(side) or 'none'}, slew {slew:g} ns, "
                                              f"load {load:g} pF, input {way}, {what}")
    return netlist, control, names


def unswitched(cell, arcs):
    """Inputs that switch no output, such as an antenna diode's pin."""
    switching = {arc[0] for arc in arcs}
    return [pin for pin in cell.inputs if pin not in switching]


def capacitance_lines(cell, corner, pin_number, pin):
    """One instance whose input pin rises and falls at the capacitance point's slew, the other inputs low.

    Returns (netlist, control, names with their points)."""
    vdd = corner.vdd
    first, second, end = edges()
    ramp = SLEWS_NS[CAPACITANCE_POINT[0]] * 1e-9 / (SLEW_HIGH - SLEW_LOW)
    prefix = f"c{pin_number}"
    supply, node = f"{prefix}_pwr", f"{prefix}_{pin.lower()}"
    netlist = [f"V{prefix} {supply} 0 {vdd:g}",
               f"V{prefix}_in {node} 0 pwl(0 0 {first:g} 0 {first + ramp:g} {vdd:g} {second:g} {vdd:g} {second + ramp:g} 0)"]
    pins = {pin: node}
    for other in cell.inputs:
        if other != pin:
            pins[other] = f"{prefix}_{other.lower()}"
            netlist.append(f"V{prefix}_{other.lower()} {pins[other]} 0 0")
    netlist.append(instance(cell, prefix, pins, supply))
    control, names = [], {}
    for edge, start, stop, way in (("first", first, second, "rise"), ("second", second, end, "fall")):
        tag = f"{prefix}{edge[0]}_input"
        control.append(f"meas tran {tag} integ i(v{prefix}_in) from={start:g} to={stop:g}")
        names[tag] = f"capacitance of {pin}, input {way}"
    return netlist, control, names


def deck(cell, corner, leakage_only=False, gmin=None):
    """The whole deck for one cell and corner, and the names it prints.

    leakage_only leaves out the transients; gmin replaces the locked value, for the bench's own test."""
    netlist = spice.header(f"{cell.name} at {corner.name}", corner, gmin)
    netlist.append(f'.include "{cell.netlist.resolve()}"')
    control = [".control", "set num_threads=1", "op"]
    names = {}

    # Leakage
    lines, prints, printed = leakage_lines(cell, corner)
    netlist += ["", "* Leakage in each input state"] + lines
    control += prints
    names.update(printed)

    # Arcs over the grid
    arcs = [] if leakage_only else cell.arcs()
    transients = []
    for arc_number, arc in enumerate(arcs):
        for side_number, side in enumerate(arc[3]):
            lines, measures, measured = arc_lines(cell, corner, arc_number, arc, side_number, side)
            netlist += ["", f"* Arc {arc[0]} to {arc[1]}, side state {logic.when(side) or 'none'}"] + lines
            transients += measures
            names.update(measured)

    # Inputs that switch no output
    for pin_number, pin in enumerate([] if leakage_only else unswitched(cell, arcs)):
        lines, measures, measured = capacitance_lines(cell, corner, pin_number, pin)
        netlist += ["", f"* Capacitance of {pin}"] + lines
        transients += measures
        names.update(measured)
    if transients:
        _, _, end = edges()
        control.append(f"tran {STEP_PS}p {end:g} 0 {MAX_STEP_PS}p")
        control += transients
    control += [".endc"]
    return netlist + [""] + control + [".end"], names, arcs


def slowest(candidates):
    """Index of the candidate with the largest delay. Ties keep the first."""
    if not candidates:
        raise ValueError("no candidates")
    best = 0
    for number, delay in enumerate(candidates):
        if delay > candidates[best]:
            best = number
    return best


def inputs_key(lines, cell):
    """A digest of everything a run's result depends on: its deck, the netlist and the code."""
    digest = hashlib.sha256("\n".join(lines).encode())
    digest.update(cell.netlist.read_bytes())
    for module in (__file__, spice.__file__, logic.__file__):
        digest.update(Path(module).read_bytes())
    return digest.hexdigest()


def run(cell, corner, folder, leakage_only=False, gmin=None):
    """Simulate one cell at one corner and return its figures as a dict (SI units).

    leakage_only and gmin are passed to deck(). A result in the folder whose inputs are the same is
    returned without a new run, so that make check after make costs no second characterisation."""
    where = f"{cell.name} at {corner.name}"
    lines, names, arcs = deck(cell, corner, leakage_only, gmin)
    key = inputs_key(lines, cell)
    stored = Path(folder) / "result.json"
    if stored.is_file():
        try:
            earlier = json.loads(stored.read_text())
        except json.JSONDecodeError:
            earlier = {}
        if earlier.get("inputs_key") == key:
            return earlier
    output = spice.run(lines, folder, where)
    values = spice.parse(output, names, where)
    vdd = corner.vdd
    first, second, end = edges()
    windows = {"first": second - first, "second": end - second}

    # Leakage power per input state
    result = {"cell": cell.name, "corner": corner.name, "vdd": vdd, "temp": corner.temp, "inputs_key": key,
              "inputs": cell.inputs, "outputs": cell.outputs, "slews_ns": list(SLEWS_NS), "loads_pf": list(LOADS_PF),
              "leakage": [], "pins": {}, "arcs": []}
    for number, state in enumerate(logic.states(cell.inputs)):
        result["leakage"].append({"state": state, "when": logic.when(state), "power_w": values[f"leak_{number}"] + 0.0})

    # Tables, taking each point from its slowest side state
    for arc_number, (pin, output, sense, sides) in enumerate(arcs):
        rising_output = {"first": "rise" if sense == "positive_unate" else "fall"}
        rising_output["second"] = "fall" if rising_output["first"] == "rise" else "rise"
        tables = {key: [[0.0] * len(LOADS_PF) for _ in SLEWS_NS] for key in
                  ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
        charges = {"rise": [], "fall": []}
        for row in range(len(SLEWS_NS)):
            for column, load in enumerate(LOADS_PF):
                for edge in ("first", "second"):
                    way = rising_output[edge]
                    figures = []
                    for side_number in range(len(sides)):
                        tag = f"a{arc_number}s{side_number}p{row}{column}{edge[0]}"
                        point = f"{where}, {pin} to {output}, side state {side_number}, slew {SLEWS_NS[row]} ns, load {load} pF, {edge} edge"
                        level = values[f"{tag}_level"]
                        target = vdd if way == "rise" else 0.0
                        if abs(level - target) > SETTLED_SHARE * vdd:
                            raise CharacterisationError(f"{point}: output at {level:.3f} V, not settled at the end of its window")
                        delay, slew = values[f"{tag}_delay"], values[f"{tag}_slew"]
                        # Allow a negative delay, which a slow ramp into a light load gives, as in the kit's tables.
                        if slew <= 0:
                            raise CharacterisationError(f"{point}: slew {slew:g} s is not positive")

                        # Energy from the supply less leakage, and less the load's C V^2 where it charges it
                        energy = -vdd * values[f"{tag}_supply"] + vdd * values[f"{tag}_rest"] * windows[edge]
                        if way == "rise":
                            energy -= load * 1e-12 * vdd * vdd
                        figures.append((delay, slew, energy, values[f"{tag}_input"]))
                    chosen = figures[slowest([figure[0] for figure in figures])]
                    tables[f"cell_{way}"][row][column] = chosen[0]
                    tables[f"{way}_transition"][row][column] = chosen[1]
                    tables[f"{way}_power"][row][column] = chosen[2]
                    if (row, column) == CAPACITANCE_POINT:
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
            result["pins"][pin] = {"rise_capacitance_f": -values[f"c{pin_number}f_input"] / vdd,
                                   "fall_capacitance_f": values[f"c{pin_number}s_input"] / vdd}
    for pin in result["pins"].values():
        pin["capacitance_f"] = (pin["rise_capacitance_f"] + pin["fall_capacitance_f"]) / 2
    Path(folder).mkdir(parents=True, exist_ok=True)
    stored.write_text(json.dumps(result, indent=1) + "\n")
    return result

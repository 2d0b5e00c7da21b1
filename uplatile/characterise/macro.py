"""PLA macro characterisation"""

import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from uplatile import logic, pla, views
from uplatile.characterise import corners, job, liberty, spice
from uplatile.characterise.sequential import Wave, listed, number, ramp, row_table
from uplatile.characterise.spice import CharacterisationError
from uplatile.pla import netlist as pla_netlist

ROOT = Path(__file__).resolve().parents[2]
CASE = ROOT / "tests" / "cases" / "wake_4x6x3.pla"
PERSONALITY = pla.read(CASE)
CELL = pla_netlist.macro_name(PERSONALITY)
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
SCHEMATIC = ROOT / "build" / "pla" / f"{CELL}.cdl"
GENERATOR = "python -m uplatile.characterise.macro"

# Delay grid: CLK slew in ns (20% to 80%) by OUT load in pF.
# A row cell of the block drives CLK, about 12 fF of latch, clock driver and chain inputs, and its wire: buf_4 gives
# it under 0.25 ns and inv_2 up to about 0.45 ns at ss, so the slews run from a strong driver's 20 ps to 0.5 ns.
# OUT drives one or a few row-cell inputs and their wire. The middle load is the 12.873 fF that the output inverter
# is sized for, and the loads run from one input on a short wire to a long route, as the output inverter tile's grid.
SLEWS_NS = (0.02, 0.045, 0.1, 0.22, 0.5)
LOADS_PF = (0.002, 0.005, 0.012873, 0.025, 0.05)
CENTRE = (2, 2)
CORNERS = ((0, 0), (0, 4), (4, 0), (4, 4))

# Constraint grid of CLK slew by input slew, two inner slews of the delay grid on each axis. Setup and hold bend
# down as slews grow, as the input driver's do, so a line through two inner slews lies above them outside those
# slews and a little below them between.
CONSTRAINT_SLEWS_NS = (0.045, 0.22)

# CLK slews of the pulse width searches
PULSE_SLEWS_NS = (0.1,)

# Load on every output while a constraint or width is searched: the least, where outputs settle soonest.
SEARCH_LOAD_PF = LOADS_PF[0]

# A line works when it enters this share of the supply around its right level and stays there.
BAND_SHARE = 0.1

# A table output is settled within this share of the supply at the end of its window.
SETTLED_SHARE = job.SETTLED_SHARE

# Searches end within this width in s.
RESOLUTION_S = 1e-12

# Largest time steps in s. At tt on the schematic a step of 10 ps moves CLK to OUT by 1.2 ps against 1 ps, and a
# setup edge by less than 2 ps against 2.5 ps. Searches take 20 ps, which moved a setup edge by about 2 ps against
# 10 ps at tt and cut their time by about 40%; signoff's arcs check runs the cell a few percent past each figure.
DELAY_STEP_S = 10e-12
SEARCH_STEP_S = 20e-12
LEAKAGE_STEP_S = 100e-12

# Times in ns. The outputs settle within 2% of the supply this long after a CLK ramp ends, and longer by the load.
# On the extracted macro at ss with 2 fF they took 1.30 ns after a rising CLK and 0.74 ns after a falling one, and
# 39 ns and 25 ns more for each pF. The margin is for a third stage in the delay chain.
LEAD_NS = 0.05
EVALUATE_NS = 1.6
EVALUATE_NS_PER_PF = 45.0
PRECHARGE_NS = 0.95
PRECHARGE_NS_PER_PF = 30.0

# Times in ns of the searches: a generous CLK high and low phase after its ramp. An output must reach its band
# QUIET_NS before a judged window ends.
SEARCH_EVALUATE_NS = 1.6
SEARCH_PRECHARGE_NS = 1.1
QUIET_NS = 0.1

# Spans in ns past the ramps of a constraint search's bracket: D changes up to SETUP_SPAN_NS before the ramps
# meet, and up to HOLD_SPAN_NS after they part. On the extracted macro a literal line's wire makes some vectors need
# more than 0.2 ns of setup at tt, and the loaded CLK line closes the latches later than on the schematic, so an
# input at tt still disturbed it 0.05 ns after the ramps part.
SETUP_SPAN_NS = 0.6
HOLD_SPAN_NS = 0.3

# The inputs of a pulse width run move to the next vector this long after CLK rises through 50%, and their edges
# take the grid's fastest slew.
HOLD_AFTER_NS = 0.1
INPUT_SLEW_NS = SLEWS_NS[0]

# Pin capacitance runs: input slew in ns and the time each edge is given.
CAPACITANCE_SLEW_NS = SLEWS_NS[CENTRE[0]]
CAPACITANCE_WINDOW_NS = 0.6

# Leakage with CLK high: the run holds the state for three phases of this length, and its supply current may move
# by this share over the last. On the extracted macro at ss the current settles within 15 ns.
LEAKAGE_PHASE_NS = 6
LEAKAGE_SETTLED_SHARE = 0.01

# Leakage states: CLK and the input vector, which with CLK high is the vector latched.
LEAKAGE_STATES = ((0, (0, 0, 0, 0)), (0, (0, 1, 1, 0)), (1, (0, 1, 1, 0)), (0, (1, 0, 0, 1)), (1, (1, 0, 0, 1)))

# ngspice sessions of a corner. The count is fixed, so that the sessions and the stored result do not follow the machine.
# The first holds the tables, whose runs pick the slowest vectors for those after them, and the leakage, and the
# others share the searches, nine for the first case.
PARTS = 6


# Personality

def vectors(personality):
    """Every input vector, vector k the binary of k with input 0 first."""
    return [tuple(vector) for vector in pla.vectors(personality.inputs)]


def matches(cube, vector):
    return all(literal == "-" or int(literal) == value for literal, value in zip(cube.inputs, vector))


def function(personality, output):
    """Liberty function of an output over the latched inputs IQ<i>."""
    terms = []
    for cube in personality.cubes:
        if not personality.drives(cube, output):
            continue
        literals = [f"IQ{index}" if literal == "1" else f"!IQ{index}" for index, literal in enumerate(cube.inputs) if literal != "-"]
        terms.append(f"({'&'.join(literals) or '1'})")
    return f"CLK&({'|'.join(terms)})"


def deciding(personality, pin):
    """The vectors, with the pin at 0, in which the pin decides an output."""
    found = []
    for vector in vectors(personality):
        if vector[pin]:
            continue
        other = vector[:pin] + (1,) + vector[pin + 1:]
        if pla.evaluate(personality, vector) != pla.evaluate(personality, other):
            found.append(vector)
    return found


def switching(personality):
    """The vectors that raise at least one output, which the delay arcs choose from."""
    return [vector for vector in vectors(personality) if any(pla.evaluate(personality, vector))]


def index(vector):
    return int("".join(str(bit) for bit in vector), 2)


def expected(personality, vector, evaluating, literals=True):
    """Levels as shares of the supply of the literal, buffered product and output lines for a vector, with CLK high
    (evaluating) or low; without the literal lines where literals is false.

    A run while CLK rises judges no literal line: the latch's clock kicks a high literal down by about 10% of the
    supply on the extracted macro, which harms nothing, and a literal that moves too late shows as a discharged
    product line.

    The buffered product line is judged, not the product line: on the extracted macro a product line that stays
    true dips by about 10% of the supply by charge sharing as clk_and rises, while its buffer moves under 5%. A line
    that a late literal has discharged turns its buffer over."""
    levels = {}
    for pin, bit in enumerate(vector if literals else ()):
        levels[f"xdut.lit_t{pin}"] = bit
        levels[f"xdut.lit_c{pin}"] = 1 - bit
    for product, cube in enumerate(personality.cubes):
        levels[f"xdut.prod_buf{product}"] = int(matches(cube, vector)) if evaluating else 1
    outputs = pla.evaluate(personality, vector)
    for output in range(personality.outputs):
        levels[f"out{output}"] = outputs[output] if evaluating else 0
    return levels


# Windows

def evaluate_window(load_pf):
    """Time in s from the end of a rising CLK ramp until the outputs have settled."""
    return (EVALUATE_NS + EVALUATE_NS_PER_PF * load_pf) * 1e-9


def precharge_window(load_pf):
    """Time in s from the end of a falling CLK ramp until the outputs have settled."""
    return (PRECHARGE_NS + PRECHARGE_NS_PER_PF * load_pf) * 1e-9


def search_steps(low, high):
    """Bisection steps that narrow the bracket from low to high down to RESOLUTION_S."""
    return max(1, math.ceil(math.log2((high - low) / RESOLUTION_S)))


def state_when(clock, vector):
    """A Liberty `when` for CLK and the input pins."""
    return "&".join(name if value else f"!{name}" for name, value in zip(["CLK"] + [f"IN{pin}" for pin in range(len(vector))],
                                                                       (clock,) + tuple(vector)))


def judge(targets, vdd, name):
    """Control lines that multiply const.<name> by 1 for each target line that works, else by 0.

    targets: (node, level, start, deadline, stop), each time a number or a control-language expression. A line
    works when it enters the band around its level between start and its deadline, and stays in it until stop."""
    band = number(BAND_SHARE * vdd)
    lines = []
    for node, level, start, deadline, stop in targets:
        # Each line of the control language costs about a millisecond, so each target takes two.
        lines += [f"let entry = vecmin(time + 1 - (abs(v({node}) - ({level})) le {band}) * (time ge ({start})) * (time le ({stop})))",
                  f"let const.{name} = const.{name} * (entry le ({deadline})) * "
                  f"(vecmax((abs(v({node}) - ({level})) gt {band}) * (time ge entry) * (time le ({stop}))) lt 0.5)"]
    return lines


def moved(base, slope):
    """A time that moves with the search variable, as a control-language expression."""
    return f"({number(base)} + {number(slope)} * const.x)" if slope else number(base)


class Deck:
    """Netlist and control lines of one ngspice session, the names it prints, the plan to read them and its largest steps."""

    def __init__(self, netlist, corner, personality=PERSONALITY, title=None):
        self.netlist_path = Path(netlist)
        self.corner = corner
        self.vdd = corner.vdd
        self.personality = personality
        self.cell = pla_netlist.macro_name(personality)
        ports = spice.subcircuit_ports(netlist, self.cell)
        wanted = pla_netlist.ports(personality)
        if sorted(ports) != sorted(wanted):
            raise CharacterisationError(f"{netlist}: {self.cell} has ports {' '.join(ports)}, not {' '.join(wanted)}")
        nodes = {"CLK": "clk", "VPWR": "pwr", "VGND": "0"}
        nodes.update({f"IN{pin}": f"in{pin}" for pin in range(personality.inputs)})
        nodes.update({f"OUT{output}": f"out{output}" for output in range(personality.outputs)})
        self.netlist = spice.header(title or f"{self.cell} at {corner.name}", corner)
        self.netlist += [f'.include "{self.netlist_path.resolve()}"', f"Vpwr pwr 0 {self.vdd:g}", "Vclk clk 0 pwl(0 0 1 0)"]
        self.netlist += [f"Vin{pin} in{pin} 0 pwl(0 0 1 0)" for pin in range(personality.inputs)]
        self.netlist.append(f"Xdut {' '.join(nodes[port] for port in ports)} {self.cell}")
        self.netlist += [f"Cout{output} out{output} 0 1f" for output in range(personality.outputs)]
        self.control = [".control", "set num_threads=1", "set numdgt=10", "setplot const", "let x = 0", "compose unit values 0 1"]
        for pin in range(personality.inputs):
            self.control += [f"compose level_in{pin} values {listed([vector[pin] * self.vdd for vector in vectors(personality)])}",
                             f"let held_in{pin} = 0"]
        self.opening = len(self.control)
        self.names = {}
        self.plan = {"delay": [], "picks": [], "capacitance": [], "leakage": [], "searches": [], "pulses": []}
        self.steps = 0

    def lines(self):
        return self.netlist + [""] + self.control + [".endc", ".end"]

    def absorb(self, other):
        """Append the runs of another deck of the same netlist and corner after this one's."""
        self.control += other.control[other.opening:]
        self.names.update(other.names)
        for kind, entries in other.plan.items():
            self.plan[kind] += entries
        self.steps += other.steps

    # Common steps

    def loads(self, load_pf):
        return [f"alter cout{output} = {number(load_pf * 1e-12)}" for output in range(self.personality.outputs)]

    def hold_inputs(self, vector):
        return [f"alter @vin{pin}[pwl] = [ 0 {number(bit * self.vdd)} ]" for pin, bit in enumerate(vector)]

    def picked_inputs(self, pick):
        """Inputs held at the vector whose index is the control-language value pick."""
        lines = []
        for pin in range(self.personality.inputs):
            lines += [f"let const.held_in{pin} = const.unit * const.level_in{pin}[{pick}]", f"alter @vin{pin}[pwl] = const.held_in{pin}"]
        return lines

    def clock(self, wave):
        return f"alter @vclk[pwl] = [ {listed(wave.values())} ]"

    def transient(self, end, largest, runs=1):
        """The line of a transient that runs the given count of times, whose largest steps the deck counts."""
        self.steps += runs * math.ceil(end / largest)
        return f"tran {number(largest)} {number(end)} 0 {number(largest)}"

    def measure(self, name, text, point):
        self.control.append(f"meas tran {name} {text}")
        self.names[name] = point

    def constants(self, names):
        """Create control variables in the constant plot, so that later assignments reach them there."""
        return ["setplot const"] + [f"let {name} = 0" for name in names]

    # Delay tables

    def delay_times(self, row, column):
        """CLK's 50% rising and falling times, the end of the run and the CLK ramp, in s, for one grid point."""
        length = ramp(SLEWS_NS[row])
        rise = LEAD_NS * 1e-9 + length / 2
        fall = rise + length + evaluate_window(LOADS_PF[column])
        end = fall + length / 2 + precharge_window(LOADS_PF[column])
        return rise, fall, end, length

    def delay_measures(self, tag, point, outputs, edges, row, column):
        """Delay, slew and end level of the outputs for the edges asked ('rise', 'fall') of one run."""
        half = job.DELAY_THRESHOLD * self.vdd
        low, high = job.SLEW_LOW * self.vdd, job.SLEW_HIGH * self.vdd
        rise, fall, end, length = self.delay_times(row, column)
        for output in outputs:
            node = f"out{output}"
            if "rise" in edges:
                self.measure(f"{tag}_out{output}_rise_delay", f"trig v(clk) val={number(half)} rise=1 targ v({node}) val={number(half)} rise=1",
                             f"{point}, OUT{output} rising delay")
                self.measure(f"{tag}_out{output}_rise_slew", f"trig v({node}) val={number(low)} rise=1 targ v({node}) val={number(high)} rise=1",
                             f"{point}, OUT{output} rising slew")
                self.measure(f"{tag}_out{output}_rise_level", f"find v({node}) at={number(fall - length / 2 - 1e-12)}",
                             f"{point}, OUT{output} level before CLK falls")
            if "fall" in edges:
                start = fall - length / 2
                self.measure(f"{tag}_out{output}_fall_delay", f"trig v(clk) val={number(half)} fall=1 targ v({node}) val={number(half)} "
                             f"td={number(start)} fall=1", f"{point}, OUT{output} falling delay")
                self.measure(f"{tag}_out{output}_fall_slew", f"trig v({node}) val={number(high)} td={number(start)} fall=1 "
                             f"targ v({node}) val={number(low)} td={number(start)} fall=1", f"{point}, OUT{output} falling slew")
                self.measure(f"{tag}_out{output}_fall_level", f"find v({node}) at={number(end - 1e-12)}", f"{point}, OUT{output} level at the end")

    def delay(self, vector, row, column):
        """CLK rises and falls with the inputs held at a vector, every output measured, at one slew and load."""
        rise, fall, end, length = self.delay_times(row, column)
        slew, load = SLEWS_NS[row], LOADS_PF[column]
        number_of = index(vector)
        tag = f"delay{number_of}_{row}{column}"
        point = f"CLK arcs at vector {number_of}, slew {slew:g} ns, load {load:g} pF"
        bits = pla.evaluate(self.personality, vector)
        switching_outputs = [output for output, bit in enumerate(bits) if bit]
        kept = [f"{tag}_out{output}_{edge}_delay" for output in switching_outputs for edge in ("rise", "fall")] if (row, column) == CENTRE else []
        self.control += ["", f"* {point}"] + self.constants([f"kept_{name}" for name in kept]) + self.loads(load) + self.hold_inputs(vector)
        self.control.append(self.clock(Wave(0.0).edge(rise, length, self.vdd).edge(fall, length, 0.0)))
        self.control.append(self.transient(end, DELAY_STEP_S))
        self.delay_measures(tag, point, switching_outputs, ("rise", "fall"), row, column)
        for output, bit in enumerate(bits):
            if not bit:
                self.measure(f"{tag}_out{output}_highest", f"max v(out{output}) from=0 to={number(end)}", f"{point}, OUT{output} highest")
        if (row, column) == CENTRE:
            self.measure(f"{tag}_charge_rise", f"integ i(vclk) from=0 to={number(fall - length / 2)}", f"{point}, CLK charge as it rises")
            self.measure(f"{tag}_charge_fall", f"integ i(vclk) from={number(fall - length / 2)} to={number(end)}", f"{point}, CLK charge as it falls")
            self.control += [f"let const.kept_{name} = {name}" for name in kept]
        self.control.append("destroy all")
        self.plan["delay"].append({"tag": tag, "vector": number_of, "row": row, "column": column})

    def picks(self):
        """The slowest vector of each output and edge at the centre, as ngspice picks it: ties keep the first."""
        candidates = {output: [index(vector) for vector in switching(self.personality) if pla.evaluate(self.personality, vector)[output]]
                      for output in range(self.personality.outputs)}
        row, column = CENTRE
        self.control += ["", "* Slowest vector of each output and edge at the centre", "setplot const"]
        for output, found in candidates.items():
            for edge in ("rise", "fall"):
                name = f"pick_out{output}_{edge}"
                best = f"best_out{output}_{edge}"
                self.control += [f"let {name} = {found[0]}", f"let {best} = kept_delay{found[0]}_{row}{column}_out{output}_{edge}_delay"]
                for vector in found[1:]:
                    value = f"kept_delay{vector}_{row}{column}_out{output}_{edge}_delay"
                    self.control += [f"if {value} gt {best}", f"  let {best} = {value}", f"  let {name} = {vector}", "end"]
                self.control.append(f"print {name}")
                self.names[name] = f"slowest vector of OUT{output} {edge} at the centre"
                self.plan["picks"].append({"name": name, "output": output, "edge": edge, "candidates": found})

    def picked_delay(self, output, row, column):
        """One output's arcs at the slowest vectors of the centre: a run at the rising pick, and one more at the falling
        pick where it differs."""
        rise, fall, end, length = self.delay_times(row, column)
        slew, load = SLEWS_NS[row], LOADS_PF[column]
        tag = f"picked{row}{column}"
        point = f"CLK to OUT{output} at the centre's slowest vectors, slew {slew:g} ns, load {load:g} pF"
        wave = Wave(0.0).edge(rise, length, self.vdd).edge(fall, length, 0.0)
        kept = [f"{tag}_rising_out{output}_fall_{what}" for what in ("delay", "slew", "level")]
        self.control += ["", f"* {point}"] + self.constants([f"kept_{name}" for name in kept]) + self.loads(load)
        self.control += self.picked_inputs(f"const.pick_out{output}_rise") + [self.clock(wave), self.transient(end, DELAY_STEP_S)]
        self.delay_measures(f"{tag}_rising", f"{point}, rising pick", [output], ("rise", "fall"), row, column)
        self.control += [f"let const.kept_{name} = {name}" for name in kept] + ["destroy all"]

        # Run the falling pick only where it differs, and else print the rising pick's figures under its names.
        self.control += [f"if const.pick_out{output}_fall ne const.pick_out{output}_rise"]
        self.control += self.picked_inputs(f"const.pick_out{output}_fall") + [self.clock(wave), self.transient(end, DELAY_STEP_S)]
        self.delay_measures(f"{tag}_falling", f"{point}, falling pick", [output], ("fall",), row, column)
        self.control += ["destroy all", "else"]
        for what in ("delay", "slew", "level"):
            self.control += [f"let {tag}_falling_out{output}_fall_{what} = const.kept_{tag}_rising_out{output}_fall_{what}",
                             f"print {tag}_falling_out{output}_fall_{what}"]
        self.control.append("end")
        self.plan["delay"].append({"tag": tag, "output": output, "row": row, "column": column})

    # Pin capacitance

    def capacitance(self, pin):
        """One input rises and falls with CLK low, then again with CLK high, the other inputs low."""
        length = ramp(CAPACITANCE_SLEW_NS)
        window = length + CAPACITANCE_WINDOW_NS * 1e-9
        quick = ramp(INPUT_SLEW_NS)
        starts = [LEAD_NS * 1e-9 + step * window for step in range(2)]
        clock_start = starts[-1] + window
        starts += [clock_start + quick + window + step * window for step in range(2)]
        data = Wave(0.0)
        for start, level in zip(starts, (self.vdd, 0.0, self.vdd, 0.0)):
            data.edge(start + length / 2, length, level)
        clock = Wave(0.0).edge(clock_start + quick / 2, quick, self.vdd)
        end = starts[-1] + window
        point = f"capacitance of IN{pin}"
        self.control += ["", f"* {point}", "setplot const"] + self.loads(SEARCH_LOAD_PF) + self.hold_inputs((0,) * self.personality.inputs)
        self.control += [f"alter @vin{pin}[pwl] = [ {listed(data.values())} ]", self.clock(clock), self.transient(end, DELAY_STEP_S)]
        for start, (clock, edge) in zip(starts, (("low", "rise"), ("low", "fall"), ("high", "rise"), ("high", "fall"))):
            self.measure(f"capacitance{pin}_{clock}_{edge}", f"integ i(vin{pin}) from={number(start)} to={number(start + window)}",
                         f"{point}, CLK {clock}, input {edge}")
        self.control.append("destroy all")
        self.plan["capacitance"].append(pin)

    # Leakage

    def leakage(self):
        """Each of LEAKAGE_STATES: a DC point with CLK low, where the state is unique, and with CLK high a run that
        latches the vector with CLK low, raises CLK, holds it for three phases and is read at its end and one phase
        before.

        Gear integration damps the ringing that the trapezoidal rule leaves in a settled current, so these runs come
        last in the session and switch to it."""
        quick = ramp(INPUT_SLEW_NS)
        phase = LEAKAGE_PHASE_NS * 1e-9
        count = self.personality.inputs
        probes = [("supply", "i(vpwr)"), ("clock", "i(vclk)")] + [(f"in{pin}", f"i(vin{pin})") for pin in range(count)]
        self.control += ["", "* Leakage in each state", "option method=gear"] + self.loads(SEARCH_LOAD_PF)
        for number_of, (level, vector) in enumerate(LEAKAGE_STATES):
            point = f"leakage in state {state_when(level, vector)}"
            nodes = [(node.replace("xdut.", ""), f"v({node})") for node in expected(self.personality, vector, level)]
            self.control += ["setplot const"] + self.hold_inputs(vector)
            if level:
                rise = LEAD_NS * 1e-9 + quick / 2
                end = rise + quick / 2 + 3 * phase
                self.control += [self.clock(Wave(0.0).edge(rise, quick, self.vdd)), self.transient(end, LEAKAGE_STEP_S)]
                for what, probe in probes + nodes:
                    self.measure(f"leakage{number_of}_{what}", f"find {probe} at={number(end - 1e-11)}", f"{point}, {what}")
                self.measure(f"leakage{number_of}_earlier", f"find i(vpwr) at={number(end - phase)}", f"{point}, supply {LEAKAGE_PHASE_NS} ns earlier")
            else:
                self.control += ["alter @vclk[pwl] = [ 0 0 ]", "op"]
                for what, probe in probes + nodes:
                    self.control += [f"let leakage{number_of}_{what} = {probe}", f"print leakage{number_of}_{what}"]
                    self.names[f"leakage{number_of}_{what}"] = f"{point}, {what}"
            self.control.append("destroy all")
        self.plan["leakage"] = [{"clock": level, "vector": vector} for level, vector in LEAKAGE_STATES]

    # Constraint searches

    def constraint(self, pin, way, row, column, bracket=None):
        """Setup and hold of one input edge at one pair of slews, worst over the vectors in which the pin decides an output.

        s is the time from the input's 50% to CLK's 50% rising. The setup works for s at its figure and above, the
        hold for s at minus its figure and below, so one run judges both. A bisection on the first vector shares its
        runs between the two while their midpoints agree. Every other vector is then run at each figure, and one that
        fails there moves the figure up by doubling steps and a bisection of its own. bracket replaces the range of s,
        which by default runs from HOLD_SPAN_NS after the ramps part to SETUP_SPAN_NS before they meet."""
        vdd = self.vdd
        clock_slew, data_slew = CONSTRAINT_SLEWS_NS[row], CONSTRAINT_SLEWS_NS[column]
        clock_ramp, data_ramp = ramp(clock_slew), ramp(data_slew)
        low, high = bracket or (-(clock_ramp / 2 + data_ramp / 2 + HOLD_SPAN_NS * 1e-9), clock_ramp / 2 + data_ramp / 2 + SETUP_SPAN_NS * 1e-9)
        middle = LEAD_NS * 1e-9 + data_ramp / 2 + high
        end = max(middle + clock_ramp / 2 + SEARCH_EVALUATE_NS * 1e-9, middle - low + data_ramp / 2 + SEARCH_PRECHARGE_NS * 1e-9)
        old, new = (0, 1) if way == "rise" else (1, 0)
        candidates = [vector[:pin] + (old,) + vector[pin + 1:] for vector in deciding(self.personality, pin)]
        tag = f"constraint{pin}_{way}_{row}{column}"
        title = (f"Setup and hold of IN{pin} {'rising' if way == 'rise' else 'falling'}, CLK slew {clock_slew:g} ns, "
                 f"IN{pin} slew {data_slew:g} ns")
        count = search_steps(low, high)
        run = self.transient(end, SEARCH_STEP_S, 0)
        start, deadline = middle - clock_ramp / 2, end - QUIET_NS * 1e-9

        def targets(vector):
            return [(node, number(level * vdd), number(start), number(deadline), number(end))
                    for node, level in expected(self.personality, vector, 1, literals=False).items()]

        def evaluate(value, vector):
            """Run at s = value with the side inputs of vector, and set const.setup and const.hold."""
            captured = vector[:pin] + (new,) + vector[pin + 1:]
            return ([f"let const.x = {value}", "let const.setup = 1", "let const.hold = 1",
                     f"let const.wave = const.{tag}_base + const.x * const.{tag}_plus - const.x * const.{tag}_minus",
                     f"alter @vin{pin}[pwl] = const.wave", run, f"let const.{tag}_runs = const.{tag}_runs + 1"]
                    + judge(targets(captured), vdd, "setup") + judge(targets(vector), vdd, "hold") + ["destroy all"])

        def side(vector):
            return [f"alter @vin{other}[pwl] = [ 0 {number(bit * vdd)} ]" for other, bit in enumerate(vector) if other != pin]

        data = Wave(old * vdd).edge(middle, data_ramp, new * vdd, -1.0)
        clock = Wave(0.0).edge(middle, clock_ramp, vdd)
        state = [f"{tag}_{kind}_{what}" for kind in ("setup", "hold")
                 for what in ("lo", "hi", "bottom", "top", "ok", "steps", "screened", "extended", "failed", "worst")]
        self.control += ["", f"* {title}"] + self.constants(state + [f"{tag}_runs", "setup", "hold", "wave", "probe", "found", "span"])
        self.control += [f"compose {tag}_{part} values {listed(values)}" for part, values in zip(("base", "plus", "minus"), data.parts())]
        self.control += [f"let {tag}_{kind}_{end_name} = {number(value)}" for kind in ("setup", "hold")
                         for end_name, value in (("lo", low), ("hi", high))]
        self.control += [f"let {tag}_{kind}_worst = {index(candidates[0])}" for kind in ("setup", "hold")]
        self.control += self.loads(SEARCH_LOAD_PF) + [self.clock(clock)] + side(candidates[0])

        # Both ends on the first vector
        setup, hold = f"const.{tag}_setup", f"const.{tag}_hold"
        self.control += evaluate(number(low), candidates[0]) + [f"let {setup}_bottom = const.setup", f"let {hold}_bottom = const.hold"]
        self.control += evaluate(number(high), candidates[0]) + [f"let {setup}_top = const.setup", f"let {hold}_top = const.hold"]
        self.steps += 2 * math.ceil(end / SEARCH_STEP_S)

        # Bisections on the first vector, one run for both while their midpoints agree
        self.control += [f"let {setup}_ok = ({setup}_bottom lt 0.5) * ({setup}_top gt 0.5)",
                         f"let {hold}_ok = ({hold}_bottom gt 0.5) * ({hold}_top lt 0.5)",
                         f"while {setup}_steps lt {count}",
                         f"  if {setup}_ok gt 0.5"]
        self.control += ["    " + line for line in evaluate(f"({setup}_lo + {setup}_hi) / 2", candidates[0])]
        self.control += ["    if const.setup gt 0.5",
                         f"      let {setup}_hi = const.x",
                         "    else",
                         f"      let {setup}_lo = const.x",
                         "    end",
                         f"    if ({hold}_ok gt 0.5) * (abs(({hold}_lo + {hold}_hi) / 2 - const.x) lt 1e-16)",
                         "      if const.hold gt 0.5",
                         f"        let {hold}_lo = const.x",
                         "      else",
                         f"        let {hold}_hi = const.x",
                         "      end",
                         f"      let {hold}_steps = {hold}_steps + 1",
                         "    end",
                         "  end",
                         f"  if ({hold}_ok gt 0.5) * ({hold}_steps lt {setup}_steps + 1)"]
        self.control += ["    " + line for line in evaluate(f"({hold}_lo + {hold}_hi) / 2", candidates[0])]
        self.control += ["    if const.hold gt 0.5",
                         f"      let {hold}_lo = const.x",
                         "    else",
                         f"      let {hold}_hi = const.x",
                         "    end",
                         f"    let {hold}_steps = {hold}_steps + 1",
                         "  end",
                         f"  let {setup}_steps = {setup}_steps + 1",
                         "end"]
        self.steps += math.ceil(1.2 * count) * math.ceil(end / SEARCH_STEP_S)

        # Every other vector at each figure
        for vector in candidates[1:]:
            self.control += side(vector)
            for kind, working, failing, sign in (("setup", "hi", "lo", 1), ("hold", "lo", "hi", -1)):
                state_name = f"const.{tag}_{kind}"
                self.control += [f"if {state_name}_ok gt 0.5"]
                self.control += ["  " + line for line in evaluate(f"{state_name}_{working}", vector)]
                self.control += [f"  if const.{kind} gt 0.5",
                                 f"    let {state_name}_screened = {state_name}_screened + 1",
                                 "  else",
                                 f"    let {state_name}_extended = {state_name}_extended + 1",
                                 f"    let {state_name}_worst = {index(vector)}",
                                 f"    let {state_name}_{failing} = {state_name}_{working}",
                                 f"    let const.span = {number(RESOLUTION_S)}",
                                 "    let const.found = 0",
                                 f"    while (const.found lt 0.5) * ({state_name}_failed lt 0.5)"]
                limit = number(high) if sign > 0 else number(low)
                beyond = "ge" if sign > 0 else "le"
                self.control += [f"      let const.probe = {state_name}_{failing} + {sign} * const.span",
                                 f"      if const.probe {beyond} {limit}",
                                 f"        let const.probe = {limit}",
                                 "      end"]
                self.control += ["      " + line for line in evaluate("const.probe", vector)]
                self.control += [f"      if const.{kind} gt 0.5",
                                 f"        let {state_name}_{working} = const.probe",
                                 "        let const.found = 1",
                                 "      else",
                                 f"        let {state_name}_{failing} = const.probe",
                                 f"        if const.probe eq {limit}",
                                 f"          let {state_name}_failed = 1",
                                 "        end",
                                 "      end",
                                 "      let const.span = 2 * const.span",
                                 "    end",
                                 f"    while ({state_name}_failed lt 0.5) * (abs({state_name}_hi - {state_name}_lo) gt {number(RESOLUTION_S * (1 + 1e-6))})"]
                self.control += ["      " + line for line in evaluate(f"({state_name}_lo + {state_name}_hi) / 2", vector)]
                self.control += [f"      if const.{kind} gt 0.5",
                                 f"        let {state_name}_{working} = const.x",
                                 "      else",
                                 f"        let {state_name}_{failing} = const.x",
                                 "      end",
                                 "    end",
                                 f"    let {state_name}_screened = {state_name}_screened + 1 - {state_name}_failed",
                                 "  end",
                                 "end"]
            self.steps += 2 * math.ceil(end / SEARCH_STEP_S)
        self.control.append("setplot const")
        for kind in ("setup", "hold"):
            printed = [f"{tag}_{kind}_{what}" for what in ("lo", "hi", "bottom", "top", "steps", "screened", "extended", "failed", "worst")]
            self.control.append(f"print {' '.join(printed)}")
            for name in printed:
                self.names[name] = f"{title}, {kind}, {name.rsplit('_' + kind + '_', 1)[1].replace('_', ' ')}"
        self.control.append(f"print {tag}_runs")
        self.names[f"{tag}_runs"] = f"{title}, runs"
        self.plan["searches"].append({"tag": tag, "pin": pin, "way": way, "row": row, "column": column, "bracket": (low, high),
                                      "count": count, "title": title, "candidates": [index(vector) for vector in candidates]})

    # Pulse width searches

    def pulse(self, row):
        """Least CLK high and low widths at one CLK slew at which every vector, one a cycle, still comes out right.

        One run of every vector at generous widths checks the upper ends of both brackets and names the slowest cycle
        of each kind. A bisection on that cycle alone gives a width, which runs of every vector then confirm at it and
        one resolution below. Where they disagree, a bisection of runs of every vector finds the width."""
        personality = self.personality
        slew = PULSE_SLEWS_NS[row]
        length = ramp(slew)
        high_top = length + SEARCH_EVALUATE_NS * 1e-9
        low_top = length + SEARCH_PRECHARGE_NS * 1e-9
        bottom = length / 2
        tag = f"width{row}"
        title = f"CLK pulse widths, CLK slew {slew:g} ns"
        every = vectors(personality)
        runs = {kind: Sequence(self, kind, length, high_top, low_top, every) for kind in ("high", "low")}
        generous = runs["high"].at(high_top)
        state = [f"{tag}_{kind}_{what}" for kind in ("high", "low")
                 for what in ("top", "chosen", "metric", "pre_lo", "pre_hi", "pre_steps", "figure", "lo", "hi", "lo_works",
                              "hi_works", "runs", "bottom")]
        self.control += ["", f"* {title}"] + self.constants(state + ["verdict", "runend", "metric", "found", "span", "probe"])
        self.control += self.loads(SEARCH_LOAD_PF)
        for sequence in runs.values():
            self.control += sequence.parts()

        # Generous run: the verdict of each kind and the slowest cycle of each
        self.control += runs["high"].run(number(high_top), "verdict")
        self.control += [f"let const.{tag}_high_top = const.verdict", "let const.verdict = 1"]
        self.control += judge(generous.low_targets(), self.vdd, "verdict") + [f"let const.{tag}_low_top = const.verdict"]
        self.control += generous.slowest(f"const.{tag}_high", f"const.{tag}_low") + ["destroy all"]
        self.steps += math.ceil(generous.end / SEARCH_STEP_S)

        for kind, top in (("high", high_top), ("low", low_top)):
            name = f"const.{tag}_{kind}"
            sequence = runs[kind]
            count = search_steps(bottom, top)
            alone = Cycle(self, kind, length, high_top, every, f"{tag}_{kind}")

            # Bisection on the slowest cycle alone
            self.control += alone.parts()
            self.control += [f"let {name}_pre_lo = {number(bottom)}", f"let {name}_pre_hi = {number(top)}", f"let {name}_bottom = -1",
                             f"while {name}_pre_steps lt {count}"]
            self.control += ["  " + line for line in alone.run(f"({name}_pre_lo + {name}_pre_hi) / 2", f"{name}_chosen")]
            self.control += ["  if const.verdict gt 0.5",
                             f"    let {name}_pre_hi = const.x",
                             "  else",
                             f"    let {name}_pre_lo = const.x",
                             "  end",
                             f"  let {name}_pre_steps = {name}_pre_steps + 1",
                             "end",
                             f"let {name}_figure = {name}_pre_hi"]
            self.steps += count * math.ceil(alone.longest(top) / SEARCH_STEP_S)

            # Every vector at the width and one resolution below
            self.control += sequence.run(f"{name}_figure", "verdict") + ["let const.found = const.verdict", "destroy all"]
            self.control += sequence.run(f"{name}_figure - {number(RESOLUTION_S)}", "verdict") + ["destroy all", f"let {name}_runs = 2"]
            self.steps += 2 * math.ceil(sequence.longest(top) / SEARCH_STEP_S)
            self.control += ["if (const.found gt 0.5) * (const.verdict lt 0.5)",
                             f"  let {name}_hi = {name}_figure",
                             f"  let {name}_hi_works = 1",
                             f"  let {name}_lo = {name}_figure - {number(RESOLUTION_S)}",
                             f"  let {name}_lo_works = 0",
                             "end"]

            # Walk up from a width that fails, or down from one that works, by doubling steps, then bisect
            for failing, direction, limit, limit_name in ((True, 1, top, "top"), (False, -1, bottom, "bottom")):
                working, moving = ("hi", "lo") if failing else ("lo", "hi")
                condition = "const.found lt 0.5" if failing else "(const.found gt 0.5) * (const.verdict gt 0.5)"
                start = f"{name}_figure" if failing else f"{name}_figure - {number(RESOLUTION_S)}"
                self.control += [f"if {condition}",
                                 f"  let {name}_{moving} = {start}",
                                 f"  let {name}_{moving}_works = {0 if failing else 1}",
                                 f"  let const.span = {number(RESOLUTION_S)}",
                                 f"  let {name}_{working}_works = -1",
                                 f"  while ({name}_{working}_works lt -0.5) * ({name}_runs lt {count + 4})",
                                 f"    let const.probe = {name}_{moving} + {direction} * const.span",
                                 f"    if const.probe {'ge' if failing else 'le'} {number(limit)}",
                                 f"      let const.probe = {number(limit)}",
                                 "    end"]
                self.control += ["    " + line for line in sequence.run("const.probe", "verdict")]
                self.control += ["    destroy all",
                                 f"    let {name}_runs = {name}_runs + 1",
                                 f"    if const.verdict {'gt' if failing else 'lt'} 0.5",
                                 f"      let {name}_{working} = const.probe",
                                 f"      let {name}_{working}_works = const.verdict",
                                 "    else",
                                 f"      let {name}_{moving} = const.probe",
                                 f"      if const.probe eq {number(limit)}",
                                 f"        let {name}_{working} = const.probe",
                                 f"        let {name}_{working}_works = const.verdict",
                                 f"        let {name}_{limit_name} = const.verdict",
                                 "      end",
                                 "    end",
                                 "    let const.span = 2 * const.span",
                                 "  end",
                                 "end"]
            self.control += [f"while ({name}_lo_works lt 0.5) * ({name}_hi_works gt 0.5) * "
                             f"(({name}_hi - {name}_lo) gt {number(RESOLUTION_S * (1 + 1e-6))}) * ({name}_runs lt {2 * count + 8})"]
            self.control += ["  " + line for line in sequence.run(f"({name}_lo + {name}_hi) / 2", "verdict")]
            self.control += ["  destroy all",
                             f"  let {name}_runs = {name}_runs + 1",
                             "  if const.verdict gt 0.5",
                             f"    let {name}_hi = const.x",
                             "  else",
                             f"    let {name}_lo = const.x",
                             "  end",
                             "end"]
            self.steps += 3 * math.ceil(sequence.longest(top) / SEARCH_STEP_S)
            self.plan["pulses"].append({"tag": tag, "kind": kind, "row": row, "bracket": (bottom, top), "count": count,
                                        "title": f"{title}, {kind} width"})
        self.control.append("setplot const")
        for position in range(0, len(state), 7):
            self.control.append(f"print {' '.join(state[position:position + 7])}")
        for name in state:
            self.names[name] = f"{title}, {name[len(tag) + 1:].replace('_', ' ')}"


class Sequence:
    """A run of every vector, vector k in cycle k, in which one CLK phase lasts x and the other a generous width.

    For the high width, CLK is high for x and low for low_top; for the low width, high for high_top and low for x.
    Each input moves to the next vector HOLD_AFTER_NS after CLK rises through 50%. Times are (base, slope) in s,
    so that a time is base + slope x."""

    def __init__(self, deck, kind, length, high_top, low_top, every):
        self.deck, self.kind, self.length, self.every = deck, kind, length, every
        self.vdd = deck.vdd
        self.prefix = f"sequence_{kind}_{round(length * 1e15)}"
        first = LEAD_NS * 1e-9 + length / 2
        cycles = len(every)
        if kind == "high":
            self.rises = [(first + cycle * low_top, cycle) for cycle in range(cycles)]
            self.falls = [(first + cycle * low_top, cycle + 1) for cycle in range(cycles)]
            self.finish = (self.falls[-1][0] + length / 2 + SEARCH_PRECHARGE_NS * 1e-9, self.falls[-1][1])
        else:
            self.rises = [(first + cycle * high_top, cycle) for cycle in range(cycles)]
            self.falls = [(first + (cycle + 1) * high_top, cycle) for cycle in range(cycles)]
            self.finish = (self.falls[-1][0] - length / 2 + QUIET_NS * 1e-9, self.falls[-1][1])
        self.end = self.finish[0]

    def at(self, value):
        """The same run with x fixed at value, whose times are numbers."""
        fixed = Sequence.__new__(Sequence)
        fixed.__dict__.update(self.__dict__)
        fixed.rises = [(base + slope * value, 0) for base, slope in self.rises]
        fixed.falls = [(base + slope * value, 0) for base, slope in self.falls]
        fixed.finish = (self.finish[0] + self.finish[1] * value, 0)
        fixed.end = fixed.finish[0]
        return fixed

    def longest(self, value):
        return self.finish[0] + self.finish[1] * value

    def shapes(self):
        """The clock as trapezoids for widths of a ramp and more, and as triangles below."""
        vdd, length = self.vdd, self.length
        trapezoid, triangle = Wave(0.0), Wave(0.0)
        if self.kind == "high":
            for (rise, rise_slope), (fall, fall_slope) in zip(self.rises, self.falls):
                trapezoid.point(rise - length / 2, rise_slope, 0.0, 0.0).point(rise + length / 2, rise_slope, vdd, 0.0)
                trapezoid.point(fall - length / 2, fall_slope, vdd, 0.0).point(fall + length / 2, fall_slope, 0.0, 0.0)
                triangle.point(rise - length / 2, rise_slope, 0.0, 0.0)
                triangle.point(rise, rise_slope + 0.5, vdd / 2, vdd / (2 * length))
                triangle.point(fall + length / 2, fall_slope, 0.0, 0.0)
        else:
            rise, rise_slope = self.rises[0]
            for wave in (trapezoid, triangle):
                wave.point(rise - length / 2, rise_slope, 0.0, 0.0).point(rise + length / 2, rise_slope, vdd, 0.0)
            for cycle in range(len(self.rises) - 1):
                fall, fall_slope = self.falls[cycle]
                following, following_slope = self.rises[cycle + 1]
                trapezoid.point(fall - length / 2, fall_slope, vdd, 0.0).point(fall + length / 2, fall_slope, 0.0, 0.0)
                trapezoid.point(following - length / 2, following_slope, 0.0, 0.0).point(following + length / 2, following_slope, vdd, 0.0)
                triangle.point(fall - length / 2, fall_slope, vdd, 0.0)
                triangle.point(fall, fall_slope + 0.5, vdd / 2, -vdd / (2 * length))
                triangle.point(following + length / 2, following_slope, vdd, 0.0)
        return [(length, triangle), (None, trapezoid)]

    def inputs(self):
        """Each input's wave: vector k until HOLD_AFTER_NS after cycle k rises, then vector k + 1."""
        quick = ramp(INPUT_SLEW_NS)
        waves = []
        for pin in range(self.deck.personality.inputs):
            wave = Wave(self.every[0][pin] * self.vdd)
            for cycle in range(len(self.every) - 1):
                now, following = self.every[cycle][pin], self.every[cycle + 1][pin]
                if now != following:
                    at, slope = self.rises[cycle]
                    wave.point(at + HOLD_AFTER_NS * 1e-9 - quick / 2, slope, now * self.vdd, 0.0)
                    wave.point(at + HOLD_AFTER_NS * 1e-9 + quick / 2, slope, following * self.vdd, 0.0)
            waves.append(wave)
        return waves

    def parts(self):
        """The base, plus and minus parts of the moving clock shapes and inputs, in the constant plot."""
        lines = ["setplot const"]
        for position, (_, wave) in enumerate(self.shapes()):
            for part, values in zip(("base", "plus", "minus"), wave.parts()):
                lines.append(f"compose {self.prefix}_clock{position}_{part} values {listed(values)}")
        for pin, wave in enumerate(self.inputs()):
            for part, values in zip(("base", "plus", "minus"), wave.parts()):
                lines.append(f"compose {self.prefix}_in{pin}_{part} values {listed(values)}")
        lines.append(f"let {self.prefix}_wave = 0")
        return lines

    def run(self, value, verdict):
        """Run every vector at x = value, and set const.<verdict> by the kind's rule."""
        prefix = self.prefix
        lines = [f"let const.x = {value}", f"let const.{verdict} = 1", f"let const.runend = {moved(*self.finish)}"]
        shapes = self.shapes()
        for position, (limit, _) in enumerate(shapes):
            body = [f"let const.{prefix}_wave = const.{prefix}_clock{position}_base + const.x * const.{prefix}_clock{position}_plus"
                    f" - const.x * const.{prefix}_clock{position}_minus", f"alter @vclk[pwl] = const.{prefix}_wave"]
            if limit is None:
                lines += ["  " * position + line for line in body]
            else:
                lines += ["  " * position + f"if const.x le {number(limit)}"] + ["  " * (position + 1) + line for line in body]
                lines.append("  " * position + "else")
        lines += ["  " * position + "end" for position in reversed(range(len(shapes) - 1))]
        for pin in range(self.deck.personality.inputs):
            lines += [f"let const.{prefix}_wave = const.{prefix}_in{pin}_base + const.x * const.{prefix}_in{pin}_plus"
                      f" - const.x * const.{prefix}_in{pin}_minus", f"alter @vin{pin}[pwl] = const.{prefix}_wave"]
        lines.append(f"tran {number(SEARCH_STEP_S)} $&runend 0 {number(SEARCH_STEP_S)}")
        targets = self.high_targets() if self.kind == "high" else self.low_targets()
        return lines + judge(targets, self.vdd, verdict)

    def times(self, cycle):
        """The start of cycle's rising ramp, its 50% fall and the start of the next cycle's rise, as expressions."""
        length = self.length
        start = moved(self.rises[cycle][0] - length / 2, self.rises[cycle][1])
        fall = moved(*self.falls[cycle])
        following = (moved(self.rises[cycle + 1][0] - length / 2, self.rises[cycle + 1][1]) if cycle + 1 < len(self.rises)
                     else moved(*self.finish))
        return start, fall, following

    def high_targets(self):
        """Each cycle's outputs: a 1 is in its band by CLK's 50% fall, a 0 stays low all the cycle, and every output is
        low again before the next cycle starts to rise."""
        found = []
        quiet = number(QUIET_NS * 1e-9)
        for cycle, vector in enumerate(self.every):
            start, fall, following = self.times(cycle)
            for output, bit in enumerate(pla.evaluate(self.deck.personality, vector)):
                node = f"out{output}"
                if bit:
                    found.append((node, number(self.vdd), start, fall, fall))
                    found.append((node, "0", fall, f"{following} - {quiet}", following))
                else:
                    found.append((node, "0", start, f"{start} + {number(SEARCH_STEP_S)}", following))
        return found

    def low_targets(self):
        """Each cycle's buffered products and outputs while CLK is high: in their bands before the high phase ends,
        and kept until it ends."""
        found = []
        length = self.length
        for cycle, vector in enumerate(self.every):
            start = moved(self.rises[cycle][0] - length / 2, self.rises[cycle][1])
            stop = moved(self.falls[cycle][0] - length / 2, self.falls[cycle][1])
            for node, level in expected(self.deck.personality, vector, 1, literals=False).items():
                found.append((node, number(level * self.vdd), start, f"{stop} - {number(QUIET_NS * 1e-9)}", stop))
        return found

    def slowest(self, high_name, low_name):
        """Control lines that name the slowest cycle of each kind, for a run whose times are numbers.

        For the high width, a cycle's time runs from CLK's 50% rise until the last output that rises enters its band.
        For the low width, it runs from the fall before until the literals, products and OR lines are all in their
        precharge bands."""
        vdd, personality, length = self.vdd, self.deck.personality, self.length
        band = number(BAND_SHARE * vdd)
        lines = []
        for kind, name in (("high", high_name), ("low", low_name)):
            lines += [f"let {name}_chosen = {0 if kind == 'high' else 1}", f"let {name}_metric = -1"]
            for cycle, vector in enumerate(self.every):
                if kind == "high":
                    nodes = {f"out{output}": vdd for output, bit in enumerate(pla.evaluate(personality, vector)) if bit}
                    start, stop, reference = self.rises[cycle][0] - length / 2, self.falls[cycle][0], self.rises[cycle][0]
                elif cycle:
                    nodes = {node: level * vdd for node, level in expected(personality, vector, 0).items() if not node.startswith("out")}
                    nodes.update({f"xdut.sum{output}": vdd for output in range(personality.outputs)})
                    start, stop, reference = self.falls[cycle - 1][0] - length / 2, self.rises[cycle][0] + length / 2, self.falls[cycle - 1][0]
                else:
                    nodes = {}
                if not nodes:
                    continue
                lines.append("let const.metric = -1")
                for node, level in nodes.items():
                    lines += [f"let inside = abs(v({node}) - {number(level)}) le {band}",
                              f"let entry = vecmin(time + 1 - inside * (time ge {number(start)}) * (time le {number(stop)})) - {number(reference)}",
                              "let const.metric = (const.metric + entry + abs(const.metric - entry)) / 2"]
                lines += [f"if const.metric gt {name}_metric", f"  let {name}_metric = const.metric", f"  let {name}_chosen = {cycle}", "end"]
        return lines


class Cycle:
    """The slowest cycle of a kind alone, as the runs of every vector hold it.

    For the high width it starts from a DC point at its vector, CLK high for x, then low. For the low width it starts
    at the vector before, one generous high phase in which the inputs move to its vector, CLK low for x, then its
    own high phase. The vector is the control-language value that run() is given, so that one loop serves any cycle."""

    def __init__(self, deck, kind, length, high_top, every, prefix):
        self.deck, self.kind, self.length, self.high_top, self.every = deck, kind, length, high_top, every
        self.vdd = deck.vdd
        self.prefix = f"{prefix}_alone"
        self.rise = LEAD_NS * 1e-9 + length / 2
        quick = ramp(INPUT_SLEW_NS)
        change = self.rise + HOLD_AFTER_NS * 1e-9
        vdd = self.vdd
        if kind == "high":
            self.trapezoid = (Wave(0.0).point(self.rise - length / 2, 0, 0.0, 0).point(self.rise + length / 2, 0, vdd, 0)
                              .point(self.rise - length / 2, 1, vdd, 0).point(self.rise + length / 2, 1, 0.0, 0))
            self.triangle = (Wave(0.0).point(self.rise - length / 2, 0, 0.0, 0).point(self.rise, 0.5, vdd / 2, vdd / (2 * length))
                             .point(self.rise + length / 2, 1, 0.0, 0))
            self.input_times = Wave(0.0).point(change - quick / 2, 0, 0.0, 0).point(change + quick / 2, 0, 0.0, 0)
            self.masks = {"now": [0, 1, 0, 1, 0, 0], "next": [0, 0, 0, 0, 0, 1]}
            self.finish = (self.rise + length / 2 + SEARCH_PRECHARGE_NS * 1e-9, 1)
        else:
            fall = self.rise + high_top
            later = fall + HOLD_AFTER_NS * 1e-9
            self.trapezoid = (Wave(0.0).point(self.rise - length / 2, 0, 0.0, 0).point(self.rise + length / 2, 0, vdd, 0)
                              .point(fall - length / 2, 0, vdd, 0).point(fall + length / 2, 0, 0.0, 0)
                              .point(fall - length / 2, 1, 0.0, 0).point(fall + length / 2, 1, vdd, 0))
            self.triangle = (Wave(0.0).point(self.rise - length / 2, 0, 0.0, 0).point(self.rise + length / 2, 0, vdd, 0)
                             .point(fall - length / 2, 0, vdd, 0).point(fall, 0.5, vdd / 2, -vdd / (2 * length))
                             .point(fall + length / 2, 1, vdd, 0))
            self.input_times = (Wave(0.0).point(change - quick / 2, 0, 0.0, 0).point(change + quick / 2, 0, 0.0, 0)
                                .point(later - quick / 2, 1, 0.0, 0).point(later + quick / 2, 1, 0.0, 0))
            self.masks = {"before": [0, 1, 0, 1, 0, 0, 0, 0, 0, 0], "now": [0, 0, 0, 0, 0, 1, 0, 1, 0, 0],
                          "next": [0, 0, 0, 0, 0, 0, 0, 0, 0, 1]}
            self.second = (fall, 1)
            self.finish = (fall + high_top - length / 2 + QUIET_NS * 1e-9, 1)

    def longest(self, value):
        return self.finish[0] + self.finish[1] * value

    def parts(self):
        """The clock shapes, the input times and masks, and each input's and line's level in every vector, in the constant plot."""
        vdd, personality = self.vdd, self.deck.personality
        lines = ["setplot const", f"let {self.prefix}_wave = 0"]
        for shape, wave in (("triangle", self.triangle), ("trapezoid", self.trapezoid)):
            for part, values in zip(("base", "plus", "minus"), wave.parts()):
                lines.append(f"compose {self.prefix}_{shape}_{part} values {listed(values)}")
        base, plus, _ = self.input_times.parts()
        lines += [f"compose {self.prefix}_times values {listed(base)}", f"compose {self.prefix}_moves values {listed(plus)}"]
        lines += [f"compose {self.prefix}_{mask} values {listed(values)}" for mask, values in self.masks.items()]
        for pin in range(personality.inputs):
            levels = [vector[pin] * vdd for vector in self.every]
            lines += [f"compose {self.prefix}_before{pin} values {listed(levels[:1] + levels[:-1])}",
                      f"compose {self.prefix}_now{pin} values {listed(levels)}",
                      f"compose {self.prefix}_next{pin} values {listed(levels[1:] + levels[-1:])}"]
        for node in expected(personality, self.every[0], 1, literals=False):
            levels = [expected(personality, vector, 1, literals=False)[node] * vdd for vector in self.every]
            lines.append(f"compose {self.prefix}_{node.replace('xdut.', '')} values {listed(levels)}")
        return lines

    def run(self, value, chosen):
        """Run the cycle whose index is chosen at x = value, and set const.verdict."""
        prefix, vdd, length = self.prefix, self.vdd, self.length
        lines = [f"let const.x = {value}", "let const.verdict = 1", f"let const.runend = {moved(*self.finish)}",
                 f"if const.x le {number(length)}"]
        for position, shape in enumerate(("triangle", "trapezoid")):
            if position:
                lines.append("else")
            lines.append(f"  let const.{prefix}_wave = const.{prefix}_{shape}_base + const.x * const.{prefix}_{shape}_plus"
                         f" - const.x * const.{prefix}_{shape}_minus")
        lines += ["end", f"alter @vclk[pwl] = const.{prefix}_wave"]
        for pin in range(self.deck.personality.inputs):
            levels = " + ".join(f"const.{prefix}_{mask}{pin}[{chosen}] * const.{prefix}_{mask}" for mask in self.masks)
            lines += [f"let const.{prefix}_wave = const.{prefix}_times + const.x * const.{prefix}_moves + {levels}",
                      f"alter @vin{pin}[pwl] = const.{prefix}_wave"]
        lines.append(f"tran {number(SEARCH_STEP_S)} $&runend 0 {number(SEARCH_STEP_S)}")
        quiet = number(QUIET_NS * 1e-9)
        end = "const.runend"
        if self.kind == "high":
            start = number(self.rise - length / 2)
            fall = moved(self.rise, 1)
            targets = []
            for output in range(self.deck.personality.outputs):
                bit = f"const.{prefix}_out{output}[{chosen}]"
                targets += [(f"out{output}", bit, start, f"{bit} / {number(vdd)} * {fall} + (1 - {bit} / {number(vdd)}) * "
                             f"({start} + {number(SEARCH_STEP_S)})", f"{bit} / {number(vdd)} * {fall} + (1 - {bit} / {number(vdd)}) * {end}"),
                            (f"out{output}", "0", fall, f"{end} - {quiet}", end)]
        else:
            start = moved(self.second[0] - length / 2, 1)
            stop = f"({end} - {quiet})"
            targets = [(node, f"const.{prefix}_{node.replace('xdut.', '')}[{chosen}]", start, f"{stop} - {quiet}", stop)
                       for node in expected(self.deck.personality, self.every[0], 1, literals=False)]
        return lines + judge(targets, vdd, "verdict") + ["destroy all"]


# Sessions

def tables(session):
    """Every delay table point, the slowest vectors at the centre, and the pin capacitance runs."""
    for row, column in (CENTRE,) + CORNERS:
        for vector in switching(session.personality):
            session.delay(vector, row, column)
    session.picks()
    for row in range(len(SLEWS_NS)):
        for column in range(len(LOADS_PF)):
            if (row, column) != CENTRE and (row, column) not in CORNERS:
                for output in range(session.personality.outputs):
                    session.picked_delay(output, row, column)
    for pin in range(session.personality.inputs):
        session.capacitance(pin)


def units(personality):
    """The searches of a corner, each a function that writes the constraints of one input and one edge, or one CLK
    slew's widths, into a deck."""
    found = []
    for pin in range(personality.inputs):
        for way in ("rise", "fall"):
            def constraints(session, pin=pin, way=way):
                for row in range(len(CONSTRAINT_SLEWS_NS)):
                    for column in range(len(CONSTRAINT_SLEWS_NS)):
                        session.constraint(pin, way, row, column)
            found.append(constraints)
    for row in range(len(PULSE_SLEWS_NS)):
        found.append(lambda session, row=row: session.pulse(row))
    return found


def deck(netlist, corner, personality=PERSONALITY):
    """Every run of one corner in one session, the plan that the merged parts are read by."""
    session = Deck(netlist, corner, personality)
    tables(session)
    for unit in units(personality):
        unit(session)
    session.leakage()
    return session


def parts(netlist, corner, personality=PERSONALITY):
    """The PARTS ngspice sessions of one corner, each loading the models once.

    The first holds the tables and the leakage. The searches are spread over all of them by their largest steps, so
    that the sessions take about the same time."""
    netlist = Path(netlist)
    cell = pla_netlist.macro_name(personality)
    if not netlist.is_file():
        raise CharacterisationError(f"{cell} at {corner.name}: no netlist {netlist}")
    sessions = [Deck(netlist, corner, personality, f"{cell} at {corner.name}, part {number_of + 1} of {PARTS}")
                for number_of in range(PARTS)]
    tables(sessions[0])

    # Write each unit on a deck of its own to count its steps, then append it to its part.
    written = []
    for unit in units(personality):
        alone = Deck(netlist, corner, personality)
        unit(alone)
        written.append(alone)
    for alone, number_of in zip(written, job.spread([alone.steps for alone in written], [sessions[0].steps] + [0] * (PARTS - 1))):
        sessions[number_of].absorb(alone)

    # Refuse a session with no run, which ngspice would stop on with no clearer word
    idle = [number_of + 1 for number_of, session in enumerate(sessions) if not session.steps]
    if idle:
        raise CharacterisationError(f"{cell} at {corner.name}: parts {idle} of {PARTS} hold no run; "
                                    f"the {len(written)} searches can't fill {PARTS - 1} sessions")

    # Add the leakage last, since it switches its session to gear integration.
    sessions[0].leakage()
    return [job.Part(number_of, PARTS, session.lines(), session.names, session.steps) for number_of, session in enumerate(sessions)]


# Reading

def slowest(delays):
    """Index of the largest of the delays; ties keep the first, as ngspice's pick does."""
    return job.slowest(delays)


def worst(candidates):
    """The greatest of the candidates: the longest setup, hold or pulse width."""
    if not candidates:
        raise ValueError("no candidates")
    return max(candidates)


def settled(level, target, vdd, place, share=SETTLED_SHARE):
    if abs(level - target) > share * vdd:
        raise CharacterisationError(f"{place}: at {level:.3f} V, not settled at {target:g} V")


def constraint_figures(values, search, where):
    """The setup and hold of a finished constraint search (s), after checking its ends, steps, screens and bracket."""
    tag, place = search["tag"], f"{where}, {search['title']}"
    low, high = search["bracket"]
    figures = {}
    for label, working in (("setup", (0, 1)), ("hold", (1, 0))):
        name = f"{tag}_{label}"
        bottom, top = values[f"{name}_bottom"], values[f"{name}_top"]
        ends = (int(bottom > 0.5), int(top > 0.5))
        vector = search["candidates"][0]
        if ends == (1, 1):
            raise CharacterisationError(f"{place}: the {label} works at both ends, {low * 1e12:.1f} and {high * 1e12:.1f} ps, "
                                        f"at vector {vector}, so the search never changes state")
        if ends == (0, 0):
            raise CharacterisationError(f"{place}: the {label} is disturbed at both ends, {low * 1e12:.1f} and {high * 1e12:.1f} ps, "
                                        f"at vector {vector}, so the search never changes state")
        if ends != working:
            raise CharacterisationError(f"{place}: the {label} works at {(low if bottom > 0.5 else high) * 1e12:.1f} ps and is "
                                        f"disturbed at {(high if bottom > 0.5 else low) * 1e12:.1f} ps, the wrong way round")
        if values[f"{name}_steps"] != search["count"]:
            raise CharacterisationError(f"{place}: the {label} took {values[f'{name}_steps']:g} steps, not {search['count']}")
        if values[f"{name}_failed"] > 0.5:
            raise CharacterisationError(f"{place}: the {label} is disturbed at vector {values[f'{name}_worst']:g} at both ends")
        others = len(search["candidates"]) - 1
        if values[f"{name}_screened"] != others:
            raise CharacterisationError(f"{place}: the {label} was confirmed at {values[f'{name}_screened']:g} of the {others} other vectors")
        found_low, found_high = values[f"{name}_lo"], values[f"{name}_hi"]
        if not low <= found_low < found_high <= high or found_high - found_low > RESOLUTION_S * (1 + 1e-6):
            raise CharacterisationError(f"{place}: the {label} ended at {found_low:g} to {found_high:g} s, "
                                        f"not within {RESOLUTION_S:g} s inside its bracket")
        if int(values[f"{name}_worst"]) not in search["candidates"]:
            raise CharacterisationError(f"{place}: the {label}'s worst vector {values[f'{name}_worst']:g} is not one of its candidates")
        figures[label] = {"figure": found_high if label == "setup" else -found_low, "vector": int(values[f"{name}_worst"]),
                          "extended": int(values[f"{name}_extended"])}
    return figures


def pulse_figure(values, search, where):
    """The width of a finished pulse search, after checking its ends and bracket."""
    name, place = f"{search['tag']}_{search['kind']}", f"{where}, {search['title']}"
    bottom, top = search["bracket"]
    if values[f"{name}_top"] < 0.5:
        raise CharacterisationError(f"{place}: the vectors do not come out right at the generous width {top * 1e12:.1f} ps")
    if values[f"{name}_bottom"] > 0.5:
        raise CharacterisationError(f"{place}: the vectors come out right at both ends, {bottom * 1e12:.1f} and {top * 1e12:.1f} ps, "
                                    "so the search never changes state")
    if values[f"{name}_lo_works"] > 0.5 or values[f"{name}_hi_works"] < 0.5:
        raise CharacterisationError(f"{place}: the search ended without a failing and a working width")
    found_low, found_high = values[f"{name}_lo"], values[f"{name}_hi"]
    if not bottom <= found_low < found_high <= top or found_high - found_low > RESOLUTION_S * (1 + 1e-6):
        raise CharacterisationError(f"{place}: the search ended at {found_low:g} to {found_high:g} s, "
                                    f"not within {RESOLUTION_S:g} s inside its bracket")
    return {"figure": found_high, "cycle": int(values[f"{name}_chosen"]), "runs": int(values[f"{name}_runs"]),
            "alone": found_high == values[f"{name}_figure"]}


def read(values, session, where):
    """The result of one corner from the printed values of its session (SI units)."""
    vdd, corner, plan, personality = session.vdd, session.corner, session.plan, session.personality
    cell = session.cell
    count = personality.inputs
    inputs = [f"IN{pin}" for pin in range(count)]
    result = {"cell": cell, "corner": corner.name, "vdd": vdd, "temp": corner.temp, "netlist": str(session.netlist_path),
              "inputs": inputs + ["CLK"], "outputs": {f"OUT{output}": function(personality, output) for output in range(personality.outputs)},
              "supplies": ["VPWR", "VGND"], "latches": [{"names": [f"IQ{pin}", f"IQ{pin}_N"], "data_in": f"IN{pin}", "enable": "!CLK"}
                                                         for pin in range(count)],
              "slews_ns": list(SLEWS_NS), "loads_pf": list(LOADS_PF), "specify_point": list(CENTRE), "leakage": [], "pins": {},
              "arcs": [], "worst": []}

    # Leakage, with the power of each input and of CLK held high
    for number_of, state in enumerate(plan["leakage"]):
        level, vector = state["clock"], state["vector"]
        place = f"{where}, leakage in state {state_when(level, vector)}"
        for node, share in expected(personality, vector, level).items():
            settled(values[f"leakage{number_of}_{node.replace('xdut.', '')}"], share * vdd, vdd, f"{place}, {node.replace('xdut.', '')}")
        if level:
            now, earlier = values[f"leakage{number_of}_supply"], values[f"leakage{number_of}_earlier"]
            if abs(now - earlier) > LEAKAGE_SETTLED_SHARE * abs(now):
                raise CharacterisationError(f"{place}: the supply current moved from {-earlier * 1e12:.2f} to {-now * 1e12:.2f} pA "
                                            f"over the last {LEAKAGE_PHASE_NS} ns, so it has not settled")
        current = values[f"leakage{number_of}_supply"] + level * values[f"leakage{number_of}_clock"]
        current += sum(bit * values[f"leakage{number_of}_in{pin}"] for pin, bit in enumerate(vector))
        result["leakage"].append({"clock": level, "vector": list(vector), "when": state_when(level, vector), "power_w": -vdd * current + 0.0})

    # Delays at the centre and the corners, every switching vector
    static = {}
    for run in plan["delay"]:
        if "vector" not in run:
            continue
        tag, vector = run["tag"], run["vector"]
        place = f"{where}, CLK arcs at vector {vector}, slew {SLEWS_NS[run['row']]:g} ns, load {LOADS_PF[run['column']]:g} pF"
        bits = pla.evaluate(personality, vectors(personality)[vector])
        for output, bit in enumerate(bits):
            name = f"{tag}_out{output}"
            if not bit:
                if values[f"{name}_highest"] > BAND_SHARE * vdd:
                    raise CharacterisationError(f"{place}: OUT{output} rises to {values[f'{name}_highest']:.3f} V, where it must stay low")
                continue
            settled(values[f"{name}_rise_level"], vdd, vdd, f"{place}, OUT{output} before CLK falls")
            settled(values[f"{name}_fall_level"], 0.0, vdd, f"{place}, OUT{output} at the end")
            for edge in ("rise", "fall"):
                if values[f"{name}_{edge}_slew"] <= 0:
                    raise CharacterisationError(f"{place}: OUT{output} slew {values[f'{name}_{edge}_slew']:g} s is not positive")
            static[(vector, run["row"], run["column"], output)] = {edge: (values[f"{name}_{edge}_delay"], values[f"{name}_{edge}_slew"])
                                                                  for edge in ("rise", "fall")}

    # The slowest vectors at the centre, which ngspice picked for the other points, and at the corners
    picks = {}
    for pick in plan["picks"]:
        output, edge, candidates = pick["output"], pick["edge"], pick["candidates"]
        centre = [static[(vector, *CENTRE, output)][edge][0] for vector in candidates]
        chosen = candidates[slowest(centre)]
        if values[pick["name"]] != chosen:
            raise CharacterisationError(f"{where}: ngspice picked vector {values[pick['name']]:g} as the slowest of OUT{output} {edge} "
                                        f"at the centre, but the delays give vector {chosen}")
        picks[(output, edge)] = chosen
        record = {"pin": f"OUT{output}", "edge": edge, "centre": chosen,
                  "centre_delays_s": dict(zip(candidates, centre)), "corners": {}, "disagree": []}
        for row, column in CORNERS:
            delays = [static[(vector, row, column, output)][edge][0] for vector in candidates]
            slowest_there = candidates[slowest(delays)]
            record["corners"][f"{row}{column}"] = slowest_there
            if slowest_there != chosen:
                record["disagree"].append({"point": [row, column], "slowest": slowest_there,
                                           "by_s": max(delays) - delays[candidates.index(chosen)]})
        result["worst"].append(record)

    # Tables of each output: the centre and corners take their own slowest vector, the others the centre's
    for output in range(personality.outputs):
        tables_of = {name: [[0.0] * len(LOADS_PF) for _ in SLEWS_NS]
                     for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
        for row in range(len(SLEWS_NS)):
            for column in range(len(LOADS_PF)):
                for edge in ("rise", "fall"):
                    if (row, column) == CENTRE or (row, column) in CORNERS:
                        candidates = next(pick["candidates"] for pick in plan["picks"] if pick["output"] == output and pick["edge"] == edge)
                        figures = [static[(vector, row, column, output)][edge] for vector in candidates]
                        delay, slew = figures[slowest([figure[0] for figure in figures])]
                    else:
                        name = f"picked{row}{column}_{'rising' if edge == 'rise' else 'falling'}_out{output}"
                        place = f"{where}, OUT{output} {edge} at slew {SLEWS_NS[row]:g} ns, load {LOADS_PF[column]:g} pF"
                        if edge == "rise":
                            settled(values[f"{name}_rise_level"], vdd, vdd, f"{place}, before CLK falls")
                        settled(values[f"{name}_fall_level"], 0.0, vdd, f"{place}, at the end")
                        delay, slew = values[f"{name}_{edge}_delay"], values[f"{name}_{edge}_slew"]
                        if slew <= 0:
                            raise CharacterisationError(f"{place}: slew {slew:g} s is not positive")
                    tables_of[f"cell_{edge}"][row][column] = delay
                    tables_of[f"{edge}_transition"][row][column] = slew
        result["arcs"].append({"related_pin": "CLK", "pin": f"OUT{output}", "timing_sense": "positive_unate",
                               "timing_type": "combinational", "vectors": {edge: picks[(output, edge)] for edge in ("rise", "fall")},
                               **tables_of})

    # Pin capacitance as charge over swing: CLK from the centre's runs, each input with CLK low and high
    charges = {"rise": [], "fall": []}
    for run in plan["delay"]:
        if "vector" in run and (run["row"], run["column"]) == CENTRE:
            charges["rise"].append(-values[f"{run['tag']}_charge_rise"] / vdd)
            charges["fall"].append(values[f"{run['tag']}_charge_fall"] / vdd)
    pins = {"CLK": {"rise_capacitance_f": max(charges["rise"]), "fall_capacitance_f": max(charges["fall"])}}
    for pin in plan["capacitance"]:
        charge = {(clock, edge): values[f"capacitance{pin}_{clock}_{edge}"] for clock in ("low", "high") for edge in ("rise", "fall")}
        pins[f"IN{pin}"] = {"rise_capacitance_f": max(-charge[("low", "rise")], -charge[("high", "rise")]) / vdd,
                            "fall_capacitance_f": max(charge[("low", "fall")], charge[("high", "fall")]) / vdd,
                            "clock_low_f": (-charge[("low", "rise")] + charge[("low", "fall")]) / (2 * vdd),
                            "clock_high_f": (-charge[("high", "rise")] + charge[("high", "fall")]) / (2 * vdd)}
    for name, figures in pins.items():
        for key in ("rise_capacitance_f", "fall_capacitance_f"):
            if not figures[key] > 0:
                raise CharacterisationError(f"{where}: {name} {key.split('_')[0]} capacitance {figures[key]:g} F is not positive")
        figures["capacitance_f"] = (figures["rise_capacitance_f"] + figures["fall_capacitance_f"]) / 2
    result["pins"] = pins

    # Setup and hold of each input, worst over the vectors in which it decides an output
    size = len(CONSTRAINT_SLEWS_NS)
    found = {}
    for search in plan["searches"]:
        figures = constraint_figures(values, search, where)
        for label, figure in figures.items():
            found[(search["pin"], label, search["way"], search["row"], search["column"])] = figure
    result["constraints"] = []
    for pin in range(count):
        for label in ("setup", "hold"):
            entry = {"pin": f"IN{pin}", "related_pin": "CLK", "timing_type": f"{label}_rising", "slews_ns": list(CONSTRAINT_SLEWS_NS),
                     "vectors": {}}
            for way in ("rise", "fall"):
                entry[f"{way}_constraint"] = [[found[(pin, label, way, row, column)]["figure"] for column in range(size)] for row in range(size)]
                entry["vectors"][way] = [[found[(pin, label, way, row, column)]["vector"] for column in range(size)] for row in range(size)]
            result["constraints"].append(entry)

    # Pulse widths of CLK
    widths = {}
    for search in plan["pulses"]:
        widths[(search["kind"], search["row"])] = pulse_figure(values, search, where)
    result["pulse_widths"] = {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width", "slews_ns": list(PULSE_SLEWS_NS),
                              "rise_constraint": [widths[("high", row)]["figure"] for row in range(len(PULSE_SLEWS_NS))],
                              "fall_constraint": [widths[("low", row)]["figure"] for row in range(len(PULSE_SLEWS_NS))],
                              "searches": {f"{kind}_{row}": figure for (kind, row), figure in widths.items()}}
    return result


def inputs_key(planned, netlist):
    """A digest of everything a result depends on: the decks of its parts, the netlist and the code."""
    return job.parts_key(planned, netlist, (__file__, spice.__file__))


def simulate(corner, part, folder, ngspice="ngspice"):
    """Run one part in its own folder under the corner's folder and return its parsed values."""
    return job.simulate_part(CELL, corner, part, folder, ngspice)


def merge(netlist, corner, planned, values, key):
    """The result of one corner (SI units) from the values of every part, by part number, as one session gives it.

    A part without values, or with other values than it names, stops the merge."""
    where = f"{CELL} at {corner.name}"
    merged = job.merged_parts(where, planned, values)
    session = deck(netlist, corner)
    if set(merged) != set(session.names):
        raise CharacterisationError(f"{where}: the parts print {len(merged)} values, not the {len(session.names)} of the corner")
    result = read(merged, session, where)
    result["inputs_key"] = key
    return result


def run(corner, folder, netlist=EXTRACTED, ngspice="ngspice", jobs=1):
    """Characterise the macro at one corner, its parts on up to jobs sessions at once, and return its result (SI units).

    A result in the folder whose inputs are the same is returned without a new run. seconds is the time of the
    parts together, and each part's time is printed as it ends."""
    planned = parts(netlist, corner)
    key = inputs_key(planned, netlist)
    earlier = job.stored(folder, key)
    if earlier is not None:
        return earlier

    def work(part):
        begun = time.monotonic()
        found = simulate(corner, part, folder, ngspice)
        seconds = time.monotonic() - begun
        print(f"  {CELL} at {corner.name}, part {part.number + 1} of {part.count}: {part.steps} steps, {seconds:.0f} s", flush=True)
        return part.number, found, seconds

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        done = list(pool.map(work, sorted(planned, key=lambda part: -part.steps)))
    result = merge(netlist, corner, planned, {number_of: found for number_of, found, _ in done}, key)
    result["seconds"] = round(sum(seconds for _, _, seconds in done), 1)
    job.store(folder, result)
    return result


# Liberty

def library_name(corner):
    """The macro's Liberty library name at a corner, as uplatile_pla_wake_4x6x3__tt_025C_1v80."""
    return f"{CELL}__{corner.library.removeprefix('uplatile__')}"


def library(result, corner, area, generator=liberty.GENERATOR):
    """The macro's whole Liberty file at one corner."""
    size = (len(result["slews_ns"]), len(result["loads_pf"]))
    lines = liberty.header(corner, max(result["slews_ns"]), [size])
    lines[0] = f"/* Generated by {generator} from {views.shown(Path(result['netlist']).resolve())}; do not edit. */"
    lines[1] = f"library (\"{library_name(corner)}\") {{"
    constraint = ", ".join(str(number_of) for number_of in range(1, len(CONSTRAINT_SLEWS_NS) + 1))
    pulse = ", ".join(str(number_of) for number_of in range(1, len(PULSE_SLEWS_NS) + 1))
    lines += ["    lu_table_template (\"constraint_template\") {",
              "        variable_1 : \"related_pin_transition\";",
              "        variable_2 : \"constrained_pin_transition\";",
              f"        index_1(\"{constraint}\");",
              f"        index_2(\"{constraint}\");",
              "    }",
              "    lu_table_template (\"pulse_width_template\") {",
              "        variable_1 : \"related_pin_transition\";",
              f"        index_1(\"{pulse}\");",
              "    }"]
    lines += cell_lines(result, area)
    lines.append("}")
    return "\n".join(lines) + "\n"


def cell_lines(result, area):
    """The macro's cell group: latches, leakage, pins with their capacitance, constraints, widths and arcs."""
    slews, loads = result["slews_ns"], result["loads_pf"]
    leakages = result["leakage"]
    average = sum(state["power_w"] for state in leakages) / len(leakages)
    lines = [f"    cell (\"{result['cell']}\") {{",
             f"        area : {liberty.number(area)};",
             f"        cell_leakage_power : {liberty.number(average / liberty.POWER_NW)};"]
    for state in leakages:
        lines += ["        leakage_power () {",
                  f"            value : {liberty.number(state['power_w'] / liberty.POWER_NW)};",
                  f"            when : \"{state['when']}\";",
                  "        }"]
    for latch in result["latches"]:
        lines += [f"        latch (\"{latch['names'][0]}\",\"{latch['names'][1]}\") {{",
                  f"            data_in : \"{latch['data_in']}\";",
                  f"            enable : \"{latch['enable']}\";",
                  "        }"]
    lines += ["        pg_pin (\"VGND\") {",
              "            pg_type : \"primary_ground\";",
              "            voltage_name : \"VGND\";",
              "        }",
              "        pg_pin (\"VPWR\") {",
              "            pg_type : \"primary_power\";",
              "            voltage_name : \"VPWR\";",
              "        }"]

    # Inputs with their constraints, and CLK with its pulse widths
    for pin in result["inputs"]:
        figures = result["pins"][pin]
        lines += [f"        pin (\"{pin}\") {{",
                  "            direction : \"input\";",
                  f"            clock : \"{'true' if pin == 'CLK' else 'false'}\";",
                  f"            capacitance : {liberty.number(figures['capacitance_f'] / liberty.CAPACITANCE_PF)};",
                  f"            rise_capacitance : {liberty.number(figures['rise_capacitance_f'] / liberty.CAPACITANCE_PF)};",
                  f"            fall_capacitance : {liberty.number(figures['fall_capacitance_f'] / liberty.CAPACITANCE_PF)};",
                  f"            max_transition : {liberty.number(max(slews))};",
                  "            related_power_pin : \"VPWR\";",
                  "            related_ground_pin : \"VGND\";"]
        for constraint in (entry for entry in result["constraints"] if entry["pin"] == pin):
            index = constraint["slews_ns"]
            lines += ["            timing () {",
                      f"                related_pin : \"{constraint['related_pin']}\";",
                      f"                timing_type : \"{constraint['timing_type']}\";"]
            for kind in ("rise_constraint", "fall_constraint"):
                lines += liberty.table(kind, "constraint_template", index, index, constraint[kind], liberty.TIME_NS, 16)
            lines.append("            }")
        if pin == result["pulse_widths"]["pin"]:
            width = result["pulse_widths"]
            lines += ["            timing () {",
                      f"                related_pin : \"{width['related_pin']}\";",
                      f"                timing_type : \"{width['timing_type']}\";"]
            for kind in ("rise_constraint", "fall_constraint"):
                lines += row_table(kind, "pulse_width_template", width["slews_ns"], width[kind], liberty.TIME_NS, 16)
            lines.append("            }")
        lines.append("        }")

    # Outputs with their arcs
    for pin, function_text in result["outputs"].items():
        arcs = [arc for arc in result["arcs"] if arc["pin"] == pin]
        transitions = [value for arc in arcs for kind in ("rise_transition", "fall_transition") for row in arc[kind] for value in row]
        lines += [f"        pin (\"{pin}\") {{",
                  "            direction : \"output\";",
                  f"            function : \"{function_text}\";",
                  "            related_power_pin : \"VPWR\";",
                  "            related_ground_pin : \"VGND\";",
                  f"            max_capacitance : {liberty.number(max(loads))};",
                  f"            max_transition : {liberty.number(max(transitions) / liberty.TIME_NS)};"]
        for arc in arcs:
            lines += ["            timing () {",
                      f"                related_pin : \"{arc['related_pin']}\";",
                      f"                timing_sense : \"{arc['timing_sense']}\";",
                      f"                timing_type : \"{arc['timing_type']}\";"]
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += liberty.table(kind, liberty.template("delay", (len(slews), len(loads))), slews, loads, arc[kind], liberty.TIME_NS, 16)
            lines.append("            }")
        lines.append("        }")
    lines.append("    }")
    return lines


# Verilog

def between(index, value):
    """The lower index position and the share towards the next for a value, held at the index's ends."""
    if len(index) == 1:
        return 0, 0.0
    position = max(0, min(len(index) - 2, sum(1 for point in index[1:-1] if point <= value)))
    share = (value - index[position]) / (index[position + 1] - index[position])
    return position, min(max(share, 0.0), 1.0)


def interpolated(values, index, value):
    """A table of one index at a value, by linear interpolation within the table's range."""
    position, share = between(index, value)
    return values[position] if len(index) == 1 else values[position] * (1 - share) + values[position + 1] * share


def interpolated_table(table, index, value):
    """A table of two equal indices at the same value on both, by bilinear interpolation within the table's range."""
    return interpolated([interpolated(row, index, value) for row in table], index, value)


def specify(result):
    """Specify lines in ns: CLK to each output at the centre of the grid, each input's setup and hold at the centre's
    slew on both indices, the worse of a rising and a falling input, and CLK's widths at the centre's slew."""
    row, column = result["specify_point"]
    slew = result["slews_ns"][row]
    lines = []
    for arc in result["arcs"]:
        rise = arc["cell_rise"][row][column] / liberty.TIME_NS
        fall = arc["cell_fall"][row][column] / liberty.TIME_NS
        lines.append(f"(CLK => {arc['pin']}) = ({rise:.3f}, {fall:.3f});")
    for entry in result["constraints"]:
        figure = worst([interpolated_table(entry[f"{way}_constraint"], entry["slews_ns"], slew) for way in ("rise", "fall")]) / liberty.TIME_NS
        if entry["timing_type"] == "setup_rising":
            lines.append(f"$setup({entry['pin']}, posedge CLK, {figure:.3f});")
        else:
            lines.append(f"$hold(posedge CLK, {entry['pin']}, {figure:.3f});")
    width = result["pulse_widths"]
    for kind, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
        figure = interpolated(width[kind], width["slews_ns"], slew) / liberty.TIME_NS
        lines.append(f"$width({edge} CLK, {figure:.3f});")
    return lines


def verilog(result, personality=PERSONALITY, generator=liberty.GENERATOR):
    """A model with a latch per input, transparent while CLK is low, and outputs CLK & f over the latched values,
    with a specify block from the result's corner."""
    netlist = Path(result["netlist"])
    ports = pla_netlist.ports(personality)
    row, column = result["specify_point"]
    source = (f"{views.shown(netlist.resolve())} and {library_name(corners.corner(result['corner']))}.lib at CLK slew "
              f"{result['slews_ns'][row]:g} ns and load {result['loads_pf'][column]:g} pF (rise, fall in ns)")
    kinds = {port: "input" if port.startswith("IN") or port == "CLK" else "output" if port.startswith("OUT") else "inout" for port in ports}
    lines = views.header("//", source, generator)
    lines += ["`timescale 1ns / 1ps", "", f"module {result['cell']} ({', '.join(ports)});"]
    lines += [f"  {kinds[port]} {port};" for port in ports]
    lines.append(f"  reg {', '.join(latch['names'][0] for latch in result['latches'])};")
    lines += ["", "  // Input latches, transparent while CLK is low"]
    for latch in result["latches"]:
        lines += [f"  always @({latch['data_in']} or CLK)", "    if (!CLK)", f"      {latch['names'][0]} = {latch['data_in']};"]
    lines += ["", "  // Outputs, 0 while CLK is low"]
    lines += [f"  assign {pin} = {logic.verilog(text)};" for pin, text in result["outputs"].items()]
    lines += ["", "  specify"] + [f"    {line}" for line in specify(result)] + ["  endspecify", "endmodule", ""]
    return "\n".join(lines)


# Command

def lef_area(folder):
    """Area in um2 from the SIZE of the macro's LEF in a views folder."""
    path = Path(folder) / "lef" / f"{CELL}.lef"
    if not path.is_file():
        raise CharacterisationError(f"{CELL}: no LEF {path} for its area; give --area")
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise CharacterisationError(f"{CELL}: {path} has no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def summary(result):
    """Lines of the main figures of a result, as the command prints them."""
    row, column = CENTRE
    lines = [f"  CLK to {arc['pin']} at slew {SLEWS_NS[row]:g} ns, load {LOADS_PF[column] * 1e3:g} fF: rise "
             f"{arc['cell_rise'][row][column] * 1e12:.1f} ps, fall {arc['cell_fall'][row][column] * 1e12:.1f} ps "
             f"(vectors {arc['vectors']['rise']}, {arc['vectors']['fall']})" for arc in result["arcs"]]
    for record in result["worst"]:
        for disagreement in record["disagree"]:
            lines.append(f"  {record['pin']} {record['edge']}: the slowest vector at point {disagreement['point']} is "
                         f"{disagreement['slowest']}, not the centre's {record['centre']}, by {disagreement['by_s'] * 1e12:.2f} ps")
    for entry in result["constraints"]:
        for way in ("rise", "fall"):
            figures = " ".join(f"{value * 1e12:.1f}" for row_values in entry[f"{way}_constraint"] for value in row_values)
            lines.append(f"  {entry['timing_type']} of {entry['pin']} {way}: {figures} ps")
    width = result["pulse_widths"]
    lines.append(f"  CLK high width: {' '.join(f'{value * 1e12:.1f}' for value in width['rise_constraint'])} ps, low width: "
                 f"{' '.join(f'{value * 1e12:.1f}' for value in width['fall_constraint'])} ps at CLK slews "
                 f"{', '.join(f'{slew:g}' for slew in width['slews_ns'])} ns")
    lines.append("  capacitance: " + ", ".join(f"{pin} {figures['capacitance_f'] * 1e15:.2f} fF" for pin, figures in result["pins"].items()))
    lines.append("  leakage: " + ", ".join(f"{state['when']} {state['power_w'] * 1e12:.1f} pW" for state in result["leakage"]))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=f"Characterise {CELL} at each corner and write its Liberty and Verilog.")
    parser.add_argument("--netlist", default=str(EXTRACTED), help="netlist of the macro (default: the extracted one)")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner)")
    parser.add_argument("--to", default="build/char", help="folder of the runs (default build/char)")
    parser.add_argument("--views", default="build/views", help="views folder that holds the LEF and takes lib/ and verilog/")
    parser.add_argument("--area", type=float, help="area in um2 (default: from the macro's LEF in the views folder)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="ngspice sessions at once (default: the core count)")
    args = parser.parse_args(argv)
    names = args.corner or [corner.name for corner in corners.load()]
    views_folder = ROOT / args.views
    area = args.area if args.area is not None else lef_area(views_folder)
    results = {}
    for name in names:
        corner = corners.corner(name)
        print(f"characterising {CELL} at {name} from {args.netlist}")
        begun = time.monotonic()
        results[name] = run(corner, ROOT / args.to / name / CELL, args.netlist, jobs=args.jobs)
        print("\n".join(summary(results[name])))
        print(f"  {results[name]['seconds']:.0f} s in ngspice over {PARTS} sessions, {time.monotonic() - begun:.0f} s of wall time")
        path = views_folder / "lib" / f"{library_name(corner)}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(library(results[name], corner, area, GENERATOR))
        print(f"wrote {views.shown(path)}")
    path = views_folder / "verilog" / f"{CELL}.v"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(verilog(results[names[0]], generator=GENERATOR))
    print(f"wrote {views.shown(path)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CharacterisationError as error:
        sys.exit(f"characterisation stopped: {error}")

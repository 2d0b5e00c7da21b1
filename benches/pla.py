"""PLA macro vectors and race"""

import bisect
import dataclasses
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from uplatile import pla
from uplatile.characterise import spice
from uplatile.pla import netlist

# Clock phases of every cycle in ns, a starting point until the proof issue sets them from the period bench
CLOCK_LOW_NS = 2.5
CLOCK_HIGH_NS = 2.5

# Edges of CLK and the inputs, 0 to 100%, and the time from CLK's rising edge to the inputs' edge.
# Both edges are equally long, so HOLD_PS holds from start to start and from 50% to 50%.
EDGE_PS = 50
HOLD_PS = 100

# Levels as shares of VDD
RACE_SHARE = 0.1
LOGIC_SHARE = 0.5

# Read each output this long before CLK starts to fall
READ_BEFORE_PS = 10

# Transient steps in ps. Halving the largest step moves the race figures by under 1 ps.
STEP_PS = 1
MAX_STEP_PS = 5

WAVES = "waves.txt"
FIGURES = ("vectors", "race")


class BenchError(RuntimeError):
    """A simulation or measurement that failed."""


# Clock timing

def period():
    return (CLOCK_LOW_NS + CLOCK_HIGH_NS) * 1e-9


def rise_start(cycle):
    """The time at which CLK starts to rise in a cycle, in s."""
    return cycle * period() + CLOCK_LOW_NS * 1e-9


def fall_start(cycle):
    """The time at which CLK starts to fall at the end of a cycle's high phase, in s."""
    return (cycle + 1) * period()


def end_time(cycles):
    """The end of the transient: the last cycle, then one more low phase, so the last falling margin is read."""
    return cycles * period() + CLOCK_LOW_NS * 1e-9


# Deck

def ports(path, name):
    """The port names of a subcircuit in a netlist file."""
    try:
        return spice.subcircuit_ports(path, name)
    except spice.CharacterisationError as error:
        raise BenchError(str(error)) from None


def port_nets(personality, cell_ports):
    """The deck's net on each port of the macro, in the macro's port order."""
    nets = {"CLK": "clk", "VPWR": "vpwr", "VGND": "0"}
    nets.update({f"IN{index}": f"in{index}" for index in range(personality.inputs)})
    nets.update({f"OUT{index}": f"out{index}" for index in range(personality.outputs)})
    unknown = [port for port in cell_ports if port not in nets]
    missing = [port for port in nets if port not in cell_ports]
    if unknown or missing:
        raise BenchError(f"ports of {netlist.macro_name(personality)} are {' '.join(cell_ports)}: "
                         f"unknown {unknown or 'none'}, missing {missing or 'none'}")
    return [nets[port] for port in cell_ports]


def probes(personality):
    """The waveforms that the measurements read, as ngspice names them."""
    names = ["v(clk)", "v(xdut.clk_or)"]
    names += [f"v(xdut.prod_buf{product})" for product in range(personality.products)]
    names += [f"v(out{output})" for output in range(personality.outputs)]
    return names


def clock_source(cycles, vdd):
    points = [(0.0, 0.0)]
    edge = EDGE_PS * 1e-12
    for cycle in range(cycles):
        points += [(rise_start(cycle), 0.0), (rise_start(cycle) + edge, vdd),
                   (fall_start(cycle), vdd), (fall_start(cycle) + edge, 0.0)]
    return points


def input_source(personality, index, vdd):
    """Input `index` holds vector k through cycle k's low phase and moves to vector k+1 at HOLD_PS after CLK rises."""
    vectors = list(pla.vectors(personality.inputs))
    edge, hold = EDGE_PS * 1e-12, HOLD_PS * 1e-12
    points = [(0.0, vdd * vectors[0][index])]
    for cycle in range(len(vectors) - 1):
        change = rise_start(cycle) + hold
        points += [(change, vdd * vectors[cycle][index]), (change + edge, vdd * vectors[cycle + 1][index])]
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def deck(personality, header, netlist_path, vdd):
    """The deck lines: the macro with its output loads, 2^n clock cycles and the waveforms it writes."""
    name = netlist.macro_name(personality)
    nets = port_nets(personality, ports(netlist_path, name))
    cycles = 2 ** personality.inputs
    lines = [f"* {name}: vectors and race", f".include {header}", f".include {netlist_path}", ""]

    # Supply and clock
    lines += ["* Supply and clock", f"Vvpwr vpwr 0 {vdd:g}", f"Vclk clk 0 {pwl(clock_source(cycles, vdd))}", ""]

    # Inputs
    lines.append("* Inputs, vector k in cycle k")
    lines += [f"Vin{index} in{index} 0 {pwl(input_source(personality, index, vdd))}" for index in range(personality.inputs)]
    lines.append("")

    # Macro and loads
    lines += ["* Macro and its output loads", f"Xdut {' '.join(nets)} {name}"]
    lines += [f"Cload{output} out{output} 0 {netlist.OUTPUT_LOAD_FF:g}f" for output in range(personality.outputs)]
    lines.append("")

    # Transient
    names = " ".join(probes(personality))
    lines += [".control", "set num_threads=1", f"save {names}",
              f"tran {STEP_PS}p {end_time(cycles):.6g} 0 {MAX_STEP_PS}p",
              "set wr_singlescale", "set wr_vecnames", f"wrdata {WAVES} {names}", ".endc", ".end"]
    return lines


def simulate(lines, folder):
    """Write the deck in folder, run ngspice in batch, and return the waveforms it wrote."""
    folder = Path(folder)
    (folder / WAVES).unlink(missing_ok=True)
    try:
        spice.run(lines, folder, "pla bench")
    except spice.CharacterisationError as error:
        raise BenchError(str(error)) from None
    if not (folder / WAVES).is_file():
        raise BenchError(f"ngspice wrote no {folder / WAVES}; see {folder / 'run.out'}")
    return read_waves((folder / WAVES).read_text(), folder / WAVES)


# Waveforms

def read_waves(text, source):
    """{name: [values]} from wrdata with one time column and vector names; any line that does not parse fails."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{source} is empty")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise BenchError(f"{source}: the first line is '{lines[0].strip()}', not the vector names")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise BenchError(f"{source} line {number}: {len(words)} values for {len(names)} vectors")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{source} line {number}: '{line.strip()}' is not numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{source} line {number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    times = columns["time"]
    if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{source}: times do not increase")
    return columns


def wave(waves, name, where):
    """(times, values) of one waveform, or a failure naming it."""
    if name.lower() not in waves:
        raise BenchError(f"{where}: no waveform {name}")
    return waves["time"], waves[name.lower()]


def value_at(times, values, time, where):
    """The waveform's value at a time, by linear interpolation between samples."""
    if not times[0] <= time <= times[-1]:
        raise BenchError(f"{where}: {time * 1e9:.4f} ns lies outside the waveform, {times[0] * 1e9:.4f} to {times[-1] * 1e9:.4f} ns")
    index = max(bisect.bisect_left(times, time), 1)
    start, stop = times[index - 1], times[index]
    return values[index - 1] + (time - start) / (stop - start) * (values[index] - values[index - 1])


def crossing(times, values, level, direction, after, before, where):
    """The first time in [after, before] at which the waveform passes level in direction, by linear interpolation.

    A rising crossing is a step from below the level to at or above it, a falling one the reverse.
    A crossing that does not happen in the window fails with `where`."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction {direction!r}, not 'rise' or 'fall'")

    # Start at the first sample at or past `after`
    for index in range(max(bisect.bisect_left(times, after), 1), len(times)):
        if times[index - 1] > before:
            break
        first, second = values[index - 1], values[index]
        passes = first < level <= second if direction == "rise" else first > level >= second
        if not passes:
            continue
        time = times[index - 1] + (level - first) * (times[index] - times[index - 1]) / (second - first)
        if after <= time <= before:
            return time
    raise BenchError(f"{where} does not {direction} through {level:.6g} V between {after * 1e9:.4f} and {before * 1e9:.4f} ns")


# Expected behaviour

def matches(cube, vector):
    return all(literal == "-" or int(literal) == value for literal, value in zip(cube.inputs, vector))


def discharging(personality, vector):
    """The products whose cube does not match the vector, whose lines fall in evaluation."""
    return [product for product, cube in enumerate(personality.cubes) if not matches(cube, vector)]


# Vectors

def read_outputs(waves, personality, vdd, corner):
    """[[volts of each output]] at the end of each cycle's evaluation phase, cycle k first."""
    read = []
    for cycle in range(2 ** personality.inputs):
        time = fall_start(cycle) - READ_BEFORE_PS * 1e-12
        row = []
        for output in range(personality.outputs):
            where = f"cycle {cycle}, corner {corner}: OUT{output}"
            row.append(value_at(*wave(waves, f"v(out{output})", where), time, where))
        read.append(row)
    return read


def mismatches(read, expected, vdd):
    """[(cycle, output, volts, expected bit)] of each output whose read value, against 50% of VDD, differs."""
    if len(read) != len(expected):
        raise BenchError(f"{len(read)} cycles read for {len(expected)} vectors")
    misses = []
    for cycle, (volts, bits) in enumerate(zip(read, expected)):
        if len(volts) != len(bits):
            raise BenchError(f"cycle {cycle}: {len(volts)} outputs read for {len(bits)} expected")
        for output, (value, bit) in enumerate(zip(volts, bits)):
            if int(value > LOGIC_SHARE * vdd) != bit:
                misses.append((cycle, output, value, bit))
    return misses


# Race

@dataclasses.dataclass
class Cycle:
    """Crossing times of one cycle, in s, each product and output by its index."""

    number: int
    clock_rise: float
    or_rise: float
    or_fall: float
    buffer_falls: dict
    buffer_rises: dict
    output_rises: dict
    clock_fall: float = math.nan
    buffer_precharged: dict = dataclasses.field(default_factory=dict)


def cycle_crossings(waves, personality, vdd, corner):
    """[Cycle] of every cycle, from the waveforms and the expected products and outputs."""
    race_level, logic_level = RACE_SHARE * vdd, LOGIC_SHARE * vdd
    cycles = []
    for number, vector in enumerate(pla.vectors(personality.inputs)):
        high, low = (rise_start(number), fall_start(number)), (fall_start(number), fall_start(number) + CLOCK_LOW_NS * 1e-9)

        def find(net, name, level, direction, window):
            where = f"cycle {number}, corner {corner}: {net}"
            return crossing(*wave(waves, name, where), level, direction, *window, where)

        # Clocks
        clock_rise = find("CLK", "v(clk)", logic_level, "rise", high)
        clock_fall = find("CLK", "v(clk)", logic_level, "fall", low)
        or_rise = find("clk_or", "v(xdut.clk_or)", race_level, "rise", high)
        or_fall = find("clk_or", "v(xdut.clk_or)", race_level, "fall", low)

        # Discharging products
        falls, rises, precharged = {}, {}, {}
        for product in discharging(personality, vector):
            name = f"v(xdut.prod_buf{product})"
            falls[product] = find(f"prod_buf{product}", name, race_level, "fall", high)
            rises[product] = find(f"prod_buf{product}", name, race_level, "rise", low)
            precharged[product] = find(f"prod_buf{product}", name, logic_level, "rise", low)

        # Outputs that should be 1
        outputs = {}
        for output, bit in enumerate(pla.evaluate(personality, vector)):
            if bit:
                outputs[output] = find(f"OUT{output}", f"v(out{output})", logic_level, "rise", high)
        cycles.append(Cycle(number, clock_rise, or_rise, or_fall, falls, rises, outputs, clock_fall, precharged))
    return cycles


def race(cycles):
    """({figure: value}, {figure: where}) of the worst margins and the longest evaluation over the cycles."""
    rising = [(cycle.or_rise - time, f"cycle {cycle.number}, prod_buf{product}")
              for cycle in cycles for product, time in cycle.buffer_falls.items()]
    falling = [(time - cycle.or_fall, f"cycle {cycle.number}, prod_buf{product}")
               for cycle in cycles for product, time in cycle.buffer_rises.items()]
    evaluation = [(time - cycle.clock_rise, f"cycle {cycle.number}, OUT{output}")
                  for cycle in cycles for output, time in cycle.output_rises.items()]
    precharge = [(time - cycle.clock_fall, f"cycle {cycle.number}, prod_buf{product}")
                 for cycle in cycles for product, time in cycle.buffer_precharged.items()]
    for name, found in (("rising margin", rising), ("falling margin", falling), ("evaluation time", evaluation),
                        ("precharge time", precharge)):
        if not found:
            raise BenchError(f"no cycle gives a {name}")

    # Pick the worst of each
    rise_margin, rise_where = min(rising, key=lambda item: item[0])
    fall_margin, fall_where = min(falling, key=lambda item: item[0])
    evaluate, evaluate_where = max(evaluation, key=lambda item: item[0])
    precharge_time, precharge_where = max(precharge, key=lambda item: item[0])
    for name, value, where in (("evaluation", evaluate, evaluate_where), ("precharge", precharge_time, precharge_where)):
        if value <= 0:
            raise BenchError(f"{where}: {name} time {value * 1e12:.4g} ps is not positive")
    figures = {"rise_margin_ps": rise_margin * 1e12, "rise_margin_pct": 100 * rise_margin / evaluate,
               "fall_margin_ps": fall_margin * 1e12, "evaluate_ps": evaluate * 1e12,
               "precharge_ps": precharge_time * 1e12}
    places = {"rise_margin_ps": rise_where, "fall_margin_ps": fall_where, "evaluate_ps": evaluate_where,
              "precharge_ps": precharge_where}
    return figures, places


# Command

def environment(name):
    if not os.environ.get(name):
        raise BenchError(f"{name} is not set; signoff sets it for a command bench")
    return os.environ[name]


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in FIGURES:
        raise BenchError("usage: python3 benches/pla.py vectors|race CASE.pla")
    figure, case = arguments
    personality = pla.read(ROOT / case)
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    corner = environment("SIGNOFF_CORNER")

    # Simulate
    print(f"simulating {netlist.macro_name(personality)} over {2 ** personality.inputs} cycles at {corner}")
    lines = deck(personality, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), vdd)
    waves = simulate(lines, folder)

    # Vectors
    if figure == "vectors":
        expected = [pla.evaluate(personality, vector) for vector in pla.vectors(personality.inputs)]
        read = read_outputs(waves, personality, vdd, corner)
        misses = mismatches(read, expected, vdd)
        for cycle, output, value, bit in misses:
            print(f"cycle {cycle}: OUT{output} reads {value:.3f} V, expected {bit}")
        print(f"mismatches = {len(misses)}")
        print(f"vectors_run = {len(read)}")
        return 0

    # Race
    figures, places = race(cycle_crossings(waves, personality, vdd, corner))
    print(f"least rising margin at {places['rise_margin_ps']}")
    print(f"least falling margin at {places['fall_margin_ps']}")
    print(f"longest evaluation at {places['evaluate_ps']}")
    print(f"longest precharge at {places['precharge_ps']}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, ValueError) as error:
        print(f"pla bench failed: {error}", file=sys.stderr)
        sys.exit(1)

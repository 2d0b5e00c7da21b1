"""Input driver latch characterisation"""

import argparse
import math
import sys
import time
from pathlib import Path

from uplatile import views
from uplatile.characterise import corners, job, liberty, spice
from uplatile.characterise.spice import CharacterisationError
from uplatile.tiles import GRIDS

ROOT = Path(__file__).resolve().parents[2]
CELL = "uplatile_pla__input_driver"
PORTS = ("D", "CLK", "LIT_T", "LIT_C", "VPWR", "VGND")
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
GENERATOR = "python -m uplatile.characterise.sequential"

# The latch as Liberty names it, after the kit's dlxtn and dlxbn
LATCH = {"names": ("IQ", "IQ_N"), "data_in": "D", "enable": "!CLK"}
OUTPUTS = {"LIT_T": "IQ", "LIT_C": "IQ_N"}

# Delay and energy grid of the tile: input slew in ns (20% to 80%) by load in pF
SLEWS_NS = GRIDS[CELL]["slews_ns"]
LOADS_PF = GRIDS[CELL]["loads_pf"]
MIDDLE = (len(SLEWS_NS) // 2, len(LOADS_PF) // 2)

# Constraint grid: the first, middle and last slews, at the middle load
CONSTRAINT_SLEWS_NS = (SLEWS_NS[0], SLEWS_NS[MIDDLE[0]], SLEWS_NS[-1])
CONSTRAINT_MIDDLE = 1
CONSTRAINT_LOAD_PF = LOADS_PF[MIDDLE[1]]

# An output works when it enters this share of the supply around its right rail and stays there.
BAND_SHARE = 0.1

# Times in ns. Settling follows the load; the margins bracket each search with room to spare at ss.
LEAD_NS = 0.2
PREPARE_NS = 0.3
SETTLE_NS = 0.6
SETTLE_NS_PER_PF = 60
CLEAR_NS = 0.4
THROUGH_NS = 0.6
LEAKAGE_PHASE_NS = 3

# Searches end within this width; each takes a fixed count of steps for it.
RESOLUTION_S = 0.5e-12

# Time step: a share of the fastest ramp in a run, within these bounds in s
STEP_SHARE = 0.05
STEP_RANGE = (0.5e-12, 2.5e-12)
LEAKAGE_STEP_S = 100e-12

# CLK high pulses tried on the open latch, as shares of the CLK ramp
HIGH_PULSE_SHARES = (0.25, 0.5, 1.0, 2.0)

# ngspice sessions of a corner. The count is fixed, so that the sessions and the stored result do not follow the machine.
PARTS = 4

# A setup and hold pair counts this many times the steps of one search, about the share of runs it took at tt and ss,
# since most of the hold's runs are the setup's.
PAIR_RUNS = 1.2



def ramp(slew_ns):
    """Time in s of a straight ramp from 0 to 100% for a slew from 20% to 80%."""
    return slew_ns * 1e-9 / (job.SLEW_HIGH - job.SLEW_LOW)


def settle(load_pf):
    """Time in s that the outputs take to settle after an input ramp ends."""
    return (SETTLE_NS + SETTLE_NS_PER_PF * load_pf) * 1e-9


def step(*ramps):
    """Time step in s, also the largest, for a run whose fastest ramp is the least of ramps."""
    return min(max(STEP_SHARE * min(ramps), STEP_RANGE[0]), STEP_RANGE[1])


def search_steps(low, high):
    """Bisection steps that narrow the bracket from low to high down to RESOLUTION_S."""
    return max(1, math.ceil(math.log2((high - low) / RESOLUTION_S)))


def number(value):
    return f"{value:.9g}" if value else "0"


def listed(values):
    """Numbers for a vector in the control language, non-negative only, since ngspice reads '0 -1' as a subtraction."""
    if any(value < 0 for value in values):
        raise ValueError("negative value in a literal vector")
    return " ".join(number(value) for value in values)


def literal(values):
    return f"[ {listed(values)} ]"


def state_when(state):
    """A Liberty `when` for (D, CLK, stored), with the stored value read on LIT_T as the kit reads it on Q."""
    return "&".join(name if value else f"!{name}" for name, value in zip(("D", "CLK", "LIT_T"), state))


class Wave:
    """A piecewise linear source of straight ramps, each placed by its 50% time.

    A point may move with the search variable x: its time and level are base + slope * x."""

    def __init__(self, level):
        self.points = [(0.0, 0.0, level, 0.0)]

    def edge(self, middle, length, level, moves=0.0):
        start = middle - length / 2
        if start <= self.points[-1][0]:
            raise ValueError(f"edge at {start:g} s does not follow the point at {self.points[-1][0]:g} s")
        self.points.append((start, moves, self.points[-1][2], 0.0))
        self.points.append((start + length, moves, level, 0.0))
        return self

    def point(self, at, moves, level, level_moves):
        self.points.append((at, moves, level, level_moves))
        return self

    def values(self):
        """The wave at x = 0 as alternating times and levels."""
        return [value for at, _, level, _ in self.points for value in (at, level)]

    def parts(self):
        """(base, plus, minus) lists, all non-negative, so that the wave is base + x plus - x minus."""
        base, plus, minus = [], [], []
        for at, moves, level, level_moves in self.points:
            for value, slope in ((at, moves), (level, level_moves)):
                base.append(value)
                plus.append(slope if slope > 0 else 0.0)
                minus.append(-slope if slope < 0 else 0.0)
        return base, plus, minus


def judge(targets, start, vdd, name="verdict"):
    """Control lines that set const.<name> to 1 where each output enters the band of its target after start and stays.

    targets gives each output node its level in V. An output that leaves the band after entering it is a glitch."""
    band = BAND_SHARE * vdd
    lines, terms = [], []
    for node, target in targets.items():
        inside, entry, left = f"inside_{node}", f"entry_{node}", f"left_{node}"
        lines += [f"let {inside} = (abs(v({node}) - {number(target)})) le {number(band)}",
                  f"let {entry} = vecmin(time + 1 - {inside} * (time ge {number(start)}))",
                  f"let {left} = vecmax((1 - {inside}) * (time ge {entry}))"]
        terms += [f"({entry} lt 1)", f"({left} lt 0.5)"]
    lines.append(f"let const.{name} = {' * '.join(terms)}")
    return lines


class Deck:
    """Netlist and control lines of one ngspice session, the names it prints, the plan to read them and its largest steps."""

    def __init__(self, netlist, corner, title=None):
        self.netlist_path = Path(netlist)
        self.corner = corner
        self.vdd = corner.vdd
        ports = spice.subcircuit_ports(netlist, CELL)
        if sorted(ports) != sorted(PORTS):
            raise CharacterisationError(f"{netlist}: {CELL} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
        nodes = {"D": "d", "CLK": "clk", "LIT_T": "lit_t", "LIT_C": "lit_c", "VPWR": "pwr", "VGND": "0"}
        self.netlist = spice.header(title or f"{CELL} at {corner.name}", corner)
        self.netlist += [f'.include "{self.netlist_path.resolve()}"',
                         f"Vpwr pwr 0 {self.vdd:g}",
                         "Vd d 0 pwl(0 0 1 0)",
                         "Vclk clk 0 pwl(0 0 1 0)",
                         f"Xdriver {' '.join(nodes[port] for port in ports)} {CELL}",
                         "Ct lit_t 0 1f",
                         "Cc lit_c 0 1f"]
        self.control = [".control", "set num_threads=1", "set numdgt=10"]
        self.names = {}
        self.plan = {"delay": [], "clock": [], "input": [], "high": [], "searches": [], "leakage": []}
        self.steps = 0

    def lines(self):
        return self.netlist + [""] + self.control + [".endc", ".end"]

    # Common steps

    def begin(self, title, load_pf, data, clock):
        """Comment, load and the fixed sources of one run."""
        self.control += ["", f"* {title}",
                         f"alter ct = {number(load_pf * 1e-12)}",
                         f"alter cc = {number(load_pf * 1e-12)}"]
        if data is not None:
            self.control.append(f"alter @vd[pwl] = {literal(data.values())}")
        if clock is not None:
            self.control.append(f"alter @vclk[pwl] = {literal(clock.values())}")

    def transient(self, end, largest, runs=1):
        """The line of a transient that runs the given count of times, whose largest steps the deck counts."""
        self.steps += runs * math.ceil(end / largest)
        return f"tran {number(largest)} {number(end)} 0 {number(largest)}"

    def measure(self, name, text, point):
        self.control.append(f"meas tran {name} {text}")
        self.names[name] = point

    def edge_measures(self, tag, point, pin, way, start, stop):
        """Delay, slew and end level of both outputs, and the charges, for one input edge.

        way is the direction of LIT_T; LIT_C goes the other way."""
        half = job.DELAY_THRESHOLD * self.vdd
        low, high = job.SLEW_LOW * self.vdd, job.SLEW_HIGH * self.vdd
        node = {"D": "d", "CLK": "clk"}[pin]
        input_way = way if pin == "D" else "fall"
        for output, node_out in (("LIT_T", "lit_t"), ("LIT_C", "lit_c")):
            output_way = way if output == "LIT_T" else {"rise": "fall", "fall": "rise"}[way]
            slew_from, slew_to = (low, high) if output_way == "rise" else (high, low)
            short = output[-1].lower()
            self.measure(f"{tag}_delay_{short}", f"trig v({node}) val={number(half)} td={number(start)} {input_way}=1 "
                         f"targ v({node_out}) val={number(half)} td={number(start)} {output_way}=1", f"{point}, {output} delay")
            self.measure(f"{tag}_slew_{short}", f"trig v({node_out}) val={number(slew_from)} td={number(start)} {output_way}=1 "
                         f"targ v({node_out}) val={number(slew_to)} td={number(start)} {output_way}=1", f"{point}, {output} slew")
            self.measure(f"{tag}_level_{short}", f"find v({node_out}) at={number(stop - 1e-11)}", f"{point}, {output} level")
        self.charges(tag, point, start, stop)

    def charges(self, tag, point, start, stop):
        """Supply, D and CLK charge over a window."""
        self.measure(f"{tag}_supply", f"integ i(vpwr) from={number(start)} to={number(stop)}", f"{point}, supply charge")
        self.measure(f"{tag}_data", f"integ i(vd) from={number(start)} to={number(stop)}", f"{point}, D charge")
        self.measure(f"{tag}_clock", f"integ i(vclk) from={number(start)} to={number(stop)}", f"{point}, CLK charge")

    # Runs

    def delay(self, row, column):
        """D rises and falls with CLK low, at one slew and load."""
        slew, load = SLEWS_NS[row], LOADS_PF[column]
        length = ramp(slew)
        window = length + settle(load)
        first = LEAD_NS * 1e-9 + length / 2
        second = first + window
        data = Wave(0.0).edge(first, length, self.vdd).edge(second, length, 0.0)
        self.begin(f"D arcs at slew {slew:g} ns and load {load:g} pF", load, data, Wave(0.0))
        self.control.append(self.transient(second - length / 2 + window, step(length)))
        tag = f"data_{row}_{column}"
        point = f"D arc, slew {slew:g} ns, load {load:g} pF"
        self.edge_measures(f"{tag}_r", f"{point}, D rising", "D", "rise", first - length / 2, second - length / 2)
        self.edge_measures(f"{tag}_f", f"{point}, D falling", "D", "fall", second - length / 2, second - length / 2 + window)
        self.control.append("destroy all")
        self.plan["delay"].append({"tag": tag, "row": row, "column": column, "window": window})

    def clock(self, row, column):
        """CLK falls onto a new D, first D high and then D low, at one CLK slew and load."""
        slew, load = SLEWS_NS[row], LOADS_PF[column]
        length, quick = ramp(slew), ramp(SLEWS_NS[0])
        window = length + settle(load)
        prepare = PREPARE_NS * 1e-9
        clock, data = Wave(0.0), Wave(0.0)
        falls = []
        at = LEAD_NS * 1e-9
        for level in (1, 0):
            # Close the latch on the old D, move D, then open the latch.
            clock.edge(at + length / 2, length, self.vdd)
            at += length + prepare
            data.edge(at + quick / 2, quick, level * self.vdd)
            at += quick + prepare
            clock.edge(at + length / 2, length, 0.0)
            falls.append(at)
            at += window
        self.begin(f"CLK arcs at slew {slew:g} ns and load {load:g} pF", load, data, clock)
        self.control.append(self.transient(at, step(length, quick)))
        tag = f"clock_{row}_{column}"
        point = f"CLK arc, slew {slew:g} ns, load {load:g} pF"
        self.edge_measures(f"{tag}_r", f"{point}, LIT_T rising", "CLK", "rise", falls[0], falls[0] + window)
        self.edge_measures(f"{tag}_f", f"{point}, LIT_T falling", "CLK", "fall", falls[1], falls[1] + window)
        self.control.append("destroy all")
        self.plan["clock"].append({"tag": tag, "row": row, "column": column, "window": window})

    def inputs(self, row):
        """CLK rises, D rises and falls, and CLK falls, none of them moving the outputs, at one slew."""
        slew = SLEWS_NS[row]
        length = ramp(slew)
        window = length + PREPARE_NS * 1e-9
        clock, data = Wave(0.0), Wave(0.0)
        edges = (("clock_r", clock, self.vdd), ("data_r", data, self.vdd), ("data_f", data, 0.0), ("clock_f", clock, 0.0))
        starts = [LEAD_NS * 1e-9 + index * window for index in range(len(edges))]
        for (_, wave, level), start in zip(edges, starts):
            wave.edge(start + length / 2, length, level)
        self.begin(f"Input energy at slew {slew:g} ns", CONSTRAINT_LOAD_PF, data, clock)
        self.control.append(self.transient(starts[-1] + window, step(length)))
        tag = f"input_{row}"
        for (edge, _, _), start in zip(edges, starts):
            point = f"input energy, slew {slew:g} ns, {edge.replace('_r', ' rising').replace('_f', ' falling')}"
            self.charges(f"{tag}_{edge}", point, start, start + window)
            self.measure(f"{tag}_{edge}_level", f"find v(lit_t) at={number(start + window - 1e-11)}", f"{point}, LIT_T level")
        self.control.append("destroy all")
        self.plan["input"].append({"tag": tag, "row": row, "window": window})

    def high_pulse(self, row, level):
        """A short CLK high pulse on the open latch, D steady, at one CLK slew and D level, at each tried width."""
        slew = CONSTRAINT_SLEWS_NS[row]
        length = ramp(slew)
        load = CONSTRAINT_LOAD_PF
        rise = LEAD_NS * 1e-9 + length / 2
        for index, share in enumerate(HIGH_PULSE_SHARES):
            # Widths are from 50% to 50%; a pulse shorter than the ramp is a triangle.
            width = share * length
            clock = Wave(0.0).point(rise - length / 2, 0.0, 0.0, 0.0)
            if width < length:
                clock.point(rise + width / 2, 0.0, self.vdd * (length + width) / (2 * length), 0.0)
            else:
                clock.point(rise + length / 2, 0.0, self.vdd, 0.0)
                clock.point(rise + width - length / 2, 0.0, self.vdd, 0.0)
            clock.point(rise + width + length / 2, 0.0, 0.0, 0.0)
            end = rise + width + length / 2 + settle(load)
            point = f"CLK high pulse of {width * 1e9:.4g} ns, slew {slew:g} ns, D {level}"
            self.begin(point, load, Wave(level * self.vdd), clock)
            self.control.append(self.transient(end, step(length)))
            tag = f"high_{row}_{level}_{index}"
            for output, node, target in (("LIT_T", "lit_t", level), ("LIT_C", "lit_c", 1 - level)):
                self.measure(f"{tag}_{output[-1].lower()}", f"{'min' if target else 'max'} v({node}) from=0 to={number(end)}",
                             f"{point}, {output} furthest from its rail")
            self.control.append("destroy all")
            self.plan["high"].append({"tag": tag, "row": row, "level": level, "width": width})

    def search(self, search):
        """Bisection of one edge in ngspice's control language: each step runs a transient and judges it.

        The moving source takes the first of its shapes whose limit x does not pass; the last shape has no limit."""
        tag = search["tag"]
        count = search_steps(*search["bracket"])
        run = self.transient(search["end"], step(*search["ramps"]), count + 2)
        self.begin(search["title"], search["load_pf"], search.get("data"), search.get("clock"))
        self.control.append("setplot const")
        self.prepare(search)
        self.control += ["let x = 0", "let verdict = 0"]

        # Both ends, then the steps only where the ends differ as they must
        self.control += self.evaluate(search, run, f"const.{tag}_lo", 0) + [f"let const.{tag}_lo_works = const.verdict"]
        self.control += self.evaluate(search, run, f"const.{tag}_hi", 0) + [f"let const.{tag}_hi_works = const.verdict"]
        self.control += [f"if (const.{tag}_lo_works lt 0.5) * (const.{tag}_hi_works gt 0.5)",
                         f"  while const.{tag}_steps lt {count}"]
        self.control += self.evaluate(search, run, f"(const.{tag}_lo + const.{tag}_hi) / 2", 4)
        self.control += ["    if const.verdict gt 0.5",
                         f"      let const.{tag}_hi = const.x",
                         "    else",
                         f"      let const.{tag}_lo = const.x",
                         "    end",
                         f"    let const.{tag}_steps = const.{tag}_steps + 1",
                         "  end",
                         "end",
                         "setplot const"]
        self.finish(search, count)

    def pair(self, setup, hold):
        """Setup and hold of one D edge and pair of slews, two bisections that share their transients while they mirror.

        The hold bench at x is the setup bench at -x, the same deck numbers, so one run at the setup's x also
        judges the hold at -x. The brackets start mirrored and stay so while exactly one of the two works at
        each step; once neither does, the hold runs its own transients. Each search's figure is the one that it
        finds alone."""
        mirrored = (setup["kind"] == "setup" and hold["kind"] == "hold"
                    and hold["bracket"] == (-setup["bracket"][1], -setup["bracket"][0])
                    and all(setup[key] == hold[key] for key in ("moves", "load_pf", "end", "ramps", "judged_from"))
                    and setup["clock"].values() == hold["clock"].values() and len(setup["shapes"]) == len(hold["shapes"]) == 1)
        if mirrored:
            base, plus, minus = setup["shapes"][0][1].parts()
            mirrored = hold["shapes"][0][1].parts() == (base, minus, plus)
        if not mirrored:
            raise ValueError(f"{hold['title']} does not mirror {setup['title']}")
        count = search_steps(*setup["bracket"])
        pair = f"pair_{setup['way']}_{setup['row']}_{setup['column']}"
        run = self.transient(setup["end"], step(*setup["ramps"]), math.ceil(PAIR_RUNS * (count + 2)))
        first, second = setup["tag"], hold["tag"]
        self.begin(f"{setup['title']} with its hold", setup["load_pf"], None, setup["clock"])
        self.control.append("setplot const")
        self.prepare(setup)
        self.prepare(hold)
        self.control += ["let x = 0", "let verdict = 0"]
        self.control += [f"let {pair}_{name} = {value}" for name, value in
                         (("captured", 0), ("kept", 0), ("mirrored", 1), ("setup", 0), ("hold", 0), ("steps", 0))]

        # Both ends of the setup, which are the ends of the hold the other way round
        both = {f"{pair}_kept": hold}
        self.control += self.evaluate(setup, run, f"const.{first}_lo", 0, both)
        self.control += [f"let const.{first}_lo_works = const.verdict", f"let const.{second}_hi_works = const.{pair}_kept"]
        self.control += self.evaluate(setup, run, f"const.{first}_hi", 0, both)
        self.control += [f"let const.{first}_hi_works = const.verdict", f"let const.{second}_lo_works = const.{pair}_kept"]

        # Steps of each search whose ends differ as they must, the hold's from the setup's runs while they mirror
        self.control += [f"let const.{pair}_setup = (const.{first}_lo_works lt 0.5) * (const.{first}_hi_works gt 0.5)",
                         f"let const.{pair}_hold = (const.{second}_lo_works lt 0.5) * (const.{second}_hi_works gt 0.5)",
                         f"while const.{pair}_steps lt {count}",
                         f"  if const.{pair}_setup gt 0.5"]
        self.control += self.evaluate(setup, run, f"(const.{first}_lo + const.{first}_hi) / 2", 4, both)
        self.control += [f"    let const.{pair}_captured = const.verdict",
                         "    if const.verdict gt 0.5",
                         f"      let const.{first}_hi = const.x",
                         "    else",
                         f"      let const.{first}_lo = const.x",
                         "    end",
                         f"    let const.{first}_steps = const.{first}_steps + 1",
                         "  end",
                         f"  if const.{pair}_hold gt 0.5",
                         f"    if (const.{pair}_setup * const.{pair}_mirrored) gt 0.5",
                         f"      let const.x = (const.{second}_lo + const.{second}_hi) / 2",
                         f"      let const.verdict = const.{pair}_kept",
                         "    else"]
        self.control += self.evaluate(hold, run, f"(const.{second}_lo + const.{second}_hi) / 2", 6)
        self.control += ["    end",
                         "    if const.verdict gt 0.5",
                         f"      let const.{second}_hi = const.x",
                         "    else",
                         f"      let const.{second}_lo = const.x",
                         "    end",
                         f"    let const.{second}_steps = const.{second}_steps + 1",
                         "  end",
                         f"  let const.{pair}_mirrored = const.{pair}_mirrored * ((const.{pair}_captured + const.{pair}_kept) eq 1)",
                         f"  let const.{pair}_steps = const.{pair}_steps + 1",
                         "end",
                         "setplot const"]
        self.finish(setup, count)
        self.finish(hold, count)

    def prepare(self, search):
        """The parts of each shape of a search's moving wave, the printed check of their lengths and the bracket, in const."""
        tag = search["tag"]
        for index, (_, wave) in enumerate(search["shapes"]):
            for part, values in zip(("base", "plus", "minus"), wave.parts()):
                self.control.append(f"compose {tag}_{part}{index} values {listed(values)}")
            self.control.append(f"let {tag}_wave{index} = {tag}_base{index}")

            # Print the three lengths' sum, which a misread number would change.
            self.control += [f"let {tag}_shape{index} = length({tag}_base{index}) + length({tag}_plus{index}) + length({tag}_minus{index})",
                             f"print {tag}_shape{index}"]
            self.names[f"{tag}_shape{index}"] = f"{search['title']}, shape {index} lengths"
        low, high = search["bracket"]
        self.control += [f"let {tag}_lo = {number(low)}",
                         f"let {tag}_hi = {number(high)}",
                         f"let {tag}_lo_works = 0",
                         f"let {tag}_hi_works = 0",
                         f"let {tag}_steps = 0"]

    def evaluate(self, search, run, value, indent, also=None):
        """Lines that move the search's source to x = value, run the transient and set const.verdict.

        also gives more verdicts to set from the same run, each by its name and the search whose targets it judges."""
        tag = search["tag"]
        source = "vd" if search["moves"] == "D" else "vclk"
        lines = [f"let const.x = {value}"]
        shapes = search["shapes"]
        for index, (limit, _) in enumerate(shapes):
            wave = f"const.{tag}_wave{index}"
            body = [f"let {wave} = const.{tag}_base{index} + const.x * const.{tag}_plus{index} - const.x * const.{tag}_minus{index}",
                    f"alter @{source}[pwl] = {wave}"]
            if limit is None:
                lines += ["  " * index + line for line in body]
            else:
                lines += ["  " * index + f"if const.x le {number(limit)}"] + ["  " * (index + 1) + line for line in body]
                lines.append("  " * index + "else")
        lines += ["  " * index + "end" for index in reversed(range(len(shapes) - 1))]
        lines.append(run)
        lines += judge(search["targets"], search["judged_from"], self.vdd)
        for name, other in (also or {}).items():
            lines += judge(other["targets"], other["judged_from"], self.vdd, name)
        lines.append("destroy all")
        return [" " * indent + line for line in lines]

    def finish(self, search, count):
        """The print of a search's end and the plan to read it."""
        tag = search["tag"]
        self.control.append(f"print {tag}_lo {tag}_hi {tag}_lo_works {tag}_hi_works {tag}_steps")
        for what in ("lo", "hi", "lo_works", "hi_works", "steps"):
            self.names[f"{tag}_{what}"] = f"{search['title']}, {what.replace('_', ' ')}"
        self.plan["searches"].append({key: search[key] for key in ("tag", "kind", "way", "row", "column", "bracket", "title")}
                                     | {"count": count, "shapes": [3 * len(wave.values()) for _, wave in search["shapes"]]})

    def leakage(self):
        """One run through the six states of D, CLK and the stored value, with the currents at the end of each.

        Gear integration damps the ringing that the trapezoidal rule leaves in a settled current, so this run
        comes last in the session and switches to it."""
        length = ramp(SLEWS_NS[0])
        phase, prepare = LEAKAGE_PHASE_NS * 1e-9, PREPARE_NS * 1e-9
        data, clock = Wave(0.0), Wave(0.0)
        stops = []
        at = LEAD_NS * 1e-9

        # Each step: the input that moves and its new level, and the state (D, CLK, stored) that is measured after it
        for pin, level, state in ((None, 0, (0, 0, 0)), ("D", 1, (1, 0, 1)), ("CLK", 1, (1, 1, 1)), ("D", 0, (0, 1, 1)),
                                  ("CLK", 0, None), ("CLK", 1, (0, 1, 0)), ("D", 1, (1, 1, 0))):
            if pin:
                (data if pin == "D" else clock).edge(at + length / 2, length, level * self.vdd)
                at += length
            at += phase if state else prepare
            if state:
                stops.append((state, at))
        self.begin("Leakage in each state of D, CLK and the stored value", CONSTRAINT_LOAD_PF, data, clock)
        self.control += ["option method=gear", self.transient(at, LEAKAGE_STEP_S)]
        for index, (state, stop) in enumerate(stops):
            point = f"leakage in state {state_when(state)}"
            for what, probe in (("supply", "i(vpwr)"), ("data", "i(vd)"), ("clock", "i(vclk)"), ("level", "v(lit_t)")):
                self.measure(f"leak_{index}_{what}", f"find {probe} at={number(stop - 1e-11)}", f"{point}, {what}")
        self.control.append("destroy all")
        self.plan["leakage"] = [state for state, _ in stops]


# Searches

def constraint_search(corner, kind, row, column, way):
    """Setup: D changes x before CLK rises, both at 50%, and the latch works when it holds the new D.
    Hold: D changes x after CLK rises, and the latch works when it keeps the old D."""
    vdd = corner.vdd
    clock_slew, data_slew = CONSTRAINT_SLEWS_NS[row], CONSTRAINT_SLEWS_NS[column]
    clock_ramp, data_ramp = ramp(clock_slew), ramp(data_slew)
    old, new = (0, 1) if way == "rise" else (1, 0)
    outside = clock_ramp / 2 + data_ramp / 2 + CLEAR_NS * 1e-9
    inside = clock_ramp / 2 + data_ramp / 2 + THROUGH_NS * 1e-9
    lead = LEAD_NS * 1e-9
    load = CONSTRAINT_LOAD_PF
    if kind == "setup":
        # The earliest D is at the working end of the bracket.
        low, high, moves, kept = -outside, inside, -1.0, new
        clock_middle = lead + high + data_ramp / 2
        last = clock_middle - low + data_ramp / 2
    else:
        # The earliest D is at the disturbed end of the bracket.
        low, high, moves, kept = -inside, outside, 1.0, old
        clock_middle = lead - low + data_ramp / 2
        last = clock_middle + high + data_ramp / 2
    data = Wave(old * vdd).edge(clock_middle, data_ramp, new * vdd, moves)
    clock = Wave(0.0).edge(clock_middle, clock_ramp, vdd)
    end = max(clock_middle + clock_ramp / 2, last) + settle(load)
    title = (f"{kind.capitalize()} of D {'rising' if way == 'rise' else 'falling'}, CLK slew {clock_slew:g} ns, "
             f"D slew {data_slew:g} ns")
    return {"tag": f"{kind}_{way}_{row}_{column}", "kind": kind, "way": way, "row": row, "column": column, "title": title,
            "bracket": (low, high), "moves": "D", "shapes": [(None, data)], "clock": clock, "load_pf": load, "end": end,
            "ramps": (clock_ramp, data_ramp), "judged_from": lead,
            "targets": {"lit_t": kept * vdd, "lit_c": (1 - kept) * vdd}}


def pulse_search(corner, row, level):
    """CLK goes low for x, from 50% to 50%, onto a D that the latch does not hold; it works when it then holds D."""
    vdd = corner.vdd
    slew = CONSTRAINT_SLEWS_NS[row]
    length, quick = ramp(slew), ramp(SLEWS_NS[0])
    lead = LEAD_NS * 1e-9
    load = CONSTRAINT_LOAD_PF
    low, high = 0.0, length + THROUGH_NS * 1e-9

    # Hold the old D, then move D while CLK is high.
    rise = lead + length / 2
    change = rise + length / 2 + CLEAR_NS * 1e-9 + quick / 2
    data = Wave((1 - level) * vdd).edge(change, quick, level * vdd)
    fall = change + quick / 2 + PREPARE_NS * 1e-9 + length / 2

    # A pulse shorter than the ramp is a triangle whose low point rises as it narrows.
    triangle = Wave(0.0).edge(rise, length, vdd)
    triangle.point(fall - length / 2, 0.0, vdd, 0.0)
    triangle.point(fall, 0.5, vdd / 2, -vdd / (2 * length))
    triangle.point(fall + length / 2, 1.0, vdd, 0.0)
    trapezoid = Wave(0.0).edge(rise, length, vdd)
    trapezoid.point(fall - length / 2, 0.0, vdd, 0.0)
    trapezoid.point(fall + length / 2, 0.0, 0.0, 0.0)
    trapezoid.point(fall - length / 2, 1.0, 0.0, 0.0)
    trapezoid.point(fall + length / 2, 1.0, vdd, 0.0)
    end = fall + length / 2 + high + settle(load)
    title = f"Low pulse width of CLK writing D {level}, CLK slew {slew:g} ns"
    return {"tag": f"pulse_{level}_{row}", "kind": "pulse", "way": "rise" if level else "fall", "row": row, "column": level,
            "title": title, "bracket": (low, high), "moves": "CLK", "shapes": [(length, triangle), (None, trapezoid)],
            "data": data, "load_pf": load, "end": end, "ramps": (length, quick), "judged_from": change - quick / 2,
            "targets": {"lit_t": level * vdd, "lit_c": (1 - level) * vdd}}


def tables(session):
    """The delay and energy tables and the CLK high pulses."""
    for row in range(len(SLEWS_NS)):
        for column in range(len(LOADS_PF)):
            session.delay(row, column)
            session.clock(row, column)
        session.inputs(row)
    for row in range(len(CONSTRAINT_SLEWS_NS)):
        for level in (0, 1):
            session.high_pulse(row, level)


def searches(corner):
    """The searches of a corner in order, each as the list written together: a setup and hold pair or one low pulse width."""
    units = []
    for row in range(len(CONSTRAINT_SLEWS_NS)):
        for column in range(len(CONSTRAINT_SLEWS_NS)):
            for way in ("rise", "fall"):
                units.append([constraint_search(corner, kind, row, column, way) for kind in ("setup", "hold")])
        for level in (1, 0):
            units.append([pulse_search(corner, row, level)])
    return units


def write(session, unit):
    """Write one unit of searches into a session."""
    if len(unit) == 2:
        session.pair(*unit)
    else:
        session.search(*unit)


def deck(netlist, corner):
    """Every run of one corner in one session, the plan that the merged parts are read by."""
    session = Deck(netlist, corner)
    tables(session)
    for unit in searches(corner):
        write(session, unit)
    session.leakage()
    return session


def parts(netlist, corner):
    """The PARTS ngspice sessions of one corner, each loading the models once.

    The first holds the tables, the high pulses and the leakage. The searches are spread over all of them by
    their largest steps, so that the sessions take about the same time."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharacterisationError(f"{CELL} at {corner.name}: no netlist {netlist}")
    sessions = [Deck(netlist, corner, f"{CELL} at {corner.name}, part {number + 1} of {PARTS}") for number in range(PARTS)]

    # Count each search's steps on a deck of its own, then write it into its part.
    tables(sessions[0])
    units = searches(corner)
    costs = []
    for unit in units:
        alone = Deck(netlist, corner)
        write(alone, unit)
        costs.append(alone.steps)
    for unit, number in zip(units, job.spread(costs, [sessions[0].steps] + [0] * (PARTS - 1))):
        write(sessions[number], unit)

    # Add the leakage last, since it switches its session to gear integration.
    sessions[0].leakage()
    return [job.Part(number, PARTS, session.lines(), session.names, session.steps) for number, session in enumerate(sessions)]


# Reading

def worst(candidates):
    """The greatest of the candidates: the longest setup, hold or pulse width."""
    if not candidates:
        raise ValueError("no candidates")
    return max(candidates)


def searched(values, search, where):
    """The working end of a finished search, after checking that its ends and its steps are as they must be."""
    tag, place = search["tag"], f"{where}, {search['title']}"
    for index, expected in enumerate(search["shapes"]):
        if values[f"{tag}_shape{index}"] != expected:
            raise CharacterisationError(f"{place}: shape {index} has {values[f'{tag}_shape{index}']:g} numbers, not {expected}")
    low_works, high_works = values[f"{tag}_lo_works"], values[f"{tag}_hi_works"]
    low, high = search["bracket"]
    if low_works > 0.5 and high_works > 0.5:
        raise CharacterisationError(f"{place}: the latch works at both ends, {low * 1e12:.1f} and {high * 1e12:.1f} ps, so the search never changes state")
    if low_works < 0.5 and high_works < 0.5:
        raise CharacterisationError(f"{place}: the latch is disturbed at both ends, {low * 1e12:.1f} and {high * 1e12:.1f} ps, so the search never changes state")
    if low_works > 0.5:
        raise CharacterisationError(f"{place}: the latch works at {low * 1e12:.1f} ps and is disturbed at {high * 1e12:.1f} ps, the wrong way round")
    if values[f"{tag}_steps"] != search["count"]:
        raise CharacterisationError(f"{place}: {values[f'{tag}_steps']:g} steps, not {search['count']}")
    found_low, found_high = values[f"{tag}_lo"], values[f"{tag}_hi"]
    if not low <= found_low < found_high <= high or found_high - found_low > RESOLUTION_S * (1 + 1e-6):
        raise CharacterisationError(f"{place}: the search ended at {found_low:g} to {found_high:g} s, not within {RESOLUTION_S:g} s inside its bracket")
    return found_high


def settled(level, target, vdd, place):
    if abs(level - target) > job.SETTLED_SHARE * vdd:
        raise CharacterisationError(f"{place}: output at {level:.3f} V, not settled at {target:g} V at the end of its window")


def read(values, session, where):
    """The result of one corner from the printed values of its session (SI units)."""
    vdd, corner, plan = session.vdd, session.corner, session.plan
    result = {"cell": CELL, "corner": corner.name, "vdd": vdd, "temp": corner.temp, "netlist": str(session.netlist_path),
              "inputs": ["D", "CLK"], "outputs": dict(OUTPUTS), "supplies": ["VPWR", "VGND"],
              "latch": {**LATCH, "names": list(LATCH["names"])},
              "slews_ns": list(SLEWS_NS), "loads_pf": list(LOADS_PF), "leakage": [], "pins": {}, "arcs": []}

    # Leakage, with the power of each input held high, since the pass gate leaks from D
    leakage = {}
    for index, state in enumerate(plan["leakage"]):
        tag, place = f"leak_{index}", f"{where}, leakage in state {state_when(state)}"
        settled(values[f"{tag}_level"], state[2] * vdd, vdd, place)
        power = -vdd * (values[f"{tag}_supply"] + state[0] * values[f"{tag}_data"] + state[1] * values[f"{tag}_clock"])
        leakage[state] = power + 0.0
        result["leakage"].append({"state": dict(zip(("D", "CLK", "LIT_T"), state)), "when": state_when(state), "power_w": power + 0.0})

    def energy(tag, window, final, rising_load_pf):
        """Energy from the supply, less leakage in the state it ends in and the C V^2 of a load it charges."""
        return -vdd * values[f"{tag}_supply"] - leakage[final] * window - rising_load_pf * 1e-12 * vdd * vdd

    # Delay, slew and energy tables of the four arcs
    shape = [[0.0] * len(LOADS_PF) for _ in SLEWS_NS]
    tables = {(pin, output): {kind: [row[:] for row in shape] for kind in
                              ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
              for pin in ("D", "CLK") for output in OUTPUTS}
    charges = {"D": {"rise": [], "fall": []}, "CLK": {"rise": [], "fall": []}}
    for pin, runs in (("D", plan["delay"]), ("CLK", plan["clock"])):
        for run in runs:
            row, column, window = run["row"], run["column"], run["window"]
            load = LOADS_PF[column]
            for edge, way in (("r", "rise"), ("f", "fall")):
                tag = f"{run['tag']}_{edge}"
                place = f"{where}, {pin} arc, slew {SLEWS_NS[row]:g} ns, load {load:g} pF, LIT_T {way}"
                level = 1 if way == "rise" else 0

                # Give each output half of the edge's energy, since both switch on it and a power tool adds the two.
                shared = energy(tag, window, (level, 0, level), load) / 2
                for output, short, output_level in (("LIT_T", "t", level), ("LIT_C", "c", 1 - level)):
                    settled(values[f"{tag}_level_{short}"], output_level * vdd, vdd, f"{place}, {output}")
                    slew = values[f"{tag}_slew_{short}"]
                    if slew <= 0:
                        raise CharacterisationError(f"{place}, {output}: slew {slew:g} s is not positive")
                    output_way = "rise" if output_level else "fall"
                    table = tables[(pin, output)]
                    table[f"cell_{output_way}"][row][column] = values[f"{tag}_delay_{short}"]
                    table[f"{output_way}_transition"][row][column] = slew
                    table[f"{output_way}_power"][row][column] = shared
                if (row, column) == MIDDLE:
                    # Charge over swing: a source gives charge as its input rises and takes it back as it falls.
                    if pin == "D":
                        charges["D"][way].append((-1 if way == "rise" else 1) * values[f"{tag}_data"] / vdd)
                    else:
                        charges["CLK"]["fall"].append(values[f"{tag}_clock"] / vdd)
    for (pin, output), table in tables.items():
        sense = {"D": "positive_unate" if output == "LIT_T" else "negative_unate", "CLK": "non_unate"}[pin]
        result["arcs"].append({"related_pin": pin, "pin": output, "timing_sense": sense,
                               "timing_type": "combinational" if pin == "D" else "falling_edge",
                               "side_states": ["!CLK"] if pin == "D" else [], **table})

    # Energy of input edges that move no output, and the capacitance of the held latch's inputs
    result["input_energy"] = {pin: {"rise_power": [0.0] * len(SLEWS_NS), "fall_power": [0.0] * len(SLEWS_NS)} for pin in ("D", "CLK")}
    for run in plan["input"]:
        row, window = run["row"], run["window"]
        for edge, pin, way, final in (("clock_r", "CLK", "rise", (0, 1, 0)), ("data_r", "D", "rise", (1, 1, 0)),
                                      ("data_f", "D", "fall", (0, 1, 0)), ("clock_f", "CLK", "fall", (0, 0, 0))):
            tag = f"{run['tag']}_{edge}"
            settled(values[f"{tag}_level"], 0.0, vdd, f"{where}, input energy, slew {SLEWS_NS[row]:g} ns, {pin} {way}, LIT_T")
            result["input_energy"][pin][f"{way}_power"][row] = energy(tag, window, final, 0.0)
            if row == MIDDLE[0]:
                charge = values[f"{tag}_{'data' if pin == 'D' else 'clock'}"]
                charges[pin][way].append((-1 if way == "rise" else 1) * charge / vdd)
    for pin in ("D", "CLK"):
        rise, fall = max(charges[pin]["rise"]), max(charges[pin]["fall"])
        result["pins"][pin] = {"rise_capacitance_f": rise, "fall_capacitance_f": fall, "capacitance_f": (rise + fall) / 2}

    # Short CLK high pulses on the open latch
    furthest = 0.0
    for run in plan["high"]:
        for output, short, level in (("LIT_T", "t", run["level"]), ("LIT_C", "c", 1 - run["level"])):
            excursion = abs(values[f"{run['tag']}_{short}"] - level * vdd)
            furthest = max(furthest, excursion / vdd)
            if excursion > BAND_SHARE * vdd:
                raise CharacterisationError(f"{where}, CLK high pulse of {run['width'] * 1e9:.4g} ns, D {run['level']}: {output} moves "
                                            f"{excursion:.3f} V from its rail, so the latch needs a high pulse width")
    result["high_pulse"] = {"widths_s": sorted({run["width"] for run in plan["high"]}), "furthest_share": furthest}

    # Setup, hold and the low pulse width
    found = {}
    for search in plan["searches"]:
        found[(search["kind"], search["way"], search["row"], search["column"])] = searched(values, search, where)
    size = len(CONSTRAINT_SLEWS_NS)
    result["constraints"] = []
    for kind in ("setup", "hold"):
        tables = {f"{way}_constraint": [[found[(kind, way, row, column)] for column in range(size)] for row in range(size)]
                  for way in ("rise", "fall")}
        result["constraints"].append({"pin": "D", "related_pin": "CLK", "timing_type": f"{kind}_rising",
                                      "slews_ns": list(CONSTRAINT_SLEWS_NS), **tables})
    by_level = {level: [found[("pulse", "rise" if level else "fall", row, level)] for row in range(size)] for level in (1, 0)}
    result["pulse_widths"] = [{"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width", "constraint": "fall_constraint",
                               "slews_ns": list(CONSTRAINT_SLEWS_NS), "by_level": {str(level): widths for level, widths in by_level.items()},
                               "values": [worst([by_level[1][row], by_level[0][row]]) for row in range(size)]}]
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

    # Read the values by the plan of the whole corner in one session, which the parts must print in full.
    session = deck(netlist, corner)
    if set(merged) != set(session.names):
        raise CharacterisationError(f"{where}: the parts print {len(merged)} values, not the {len(session.names)} of the corner")
    result = read(merged, session, where)
    result["inputs_key"] = key
    return result


def run(corner, folder, netlist=EXTRACTED, ngspice="ngspice"):
    """Characterise the input driver at one corner, its parts one after another, and return its result (SI units).

    A result in the folder whose inputs are the same is returned without a new run. seconds is the time of
    the parts together."""
    planned = parts(netlist, corner)
    key = inputs_key(planned, netlist)
    earlier = job.stored(folder, key)
    if earlier is not None:
        return earlier
    values, seconds = {}, 0.0
    for part in planned:
        begun = time.monotonic()
        values[part.number] = simulate(corner, part, folder, ngspice)
        seconds += time.monotonic() - begun
    result = merge(netlist, corner, planned, values, key)
    result["seconds"] = round(seconds, 1)
    job.store(folder, result)
    return result


# Liberty

def templates(result):
    """Library-level templates that the cell's constraint, pulse width and input energy tables name.

    The delay and energy tables name liberty.template's, which liberty.header writes for the grid's size."""
    constraint = ", ".join(str(index) for index in range(1, len(result["constraints"][0]["slews_ns"]) + 1))
    energy = ", ".join(str(index) for index in range(1, len(result["slews_ns"]) + 1))
    return ["    lu_table_template (\"constraint_template\") {",
            "        variable_1 : \"related_pin_transition\";",
            "        variable_2 : \"constrained_pin_transition\";",
            f"        index_1(\"{constraint}\");",
            f"        index_2(\"{constraint}\");",
            "    }",
            "    lu_table_template (\"pulse_width_template\") {",
            "        variable_1 : \"related_pin_transition\";",
            f"        index_1(\"{constraint}\");",
            "    }",
            "    power_lut_template (\"input_energy_template\") {",
            "        variable_1 : \"input_transition_time\";",
            f"        index_1(\"{energy}\");",
            "    }"]


def row_table(kind, template, index, data, scale, indent):
    """A table of one index."""
    pad = " " * indent
    return [f"{pad}{kind} (\"{template}\") {{",
            f"{pad}    index_1(\"{', '.join(liberty.number(value) for value in index)}\");",
            f"{pad}    values(\"{', '.join(liberty.number(value / scale) for value in data)}\");",
            f"{pad}}}"]


def cell_lines(result, area):
    """The cell group of the input driver from its result, with the latch, constraints and pulse width."""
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
    names = result["latch"]["names"]
    lines += [f"        latch (\"{names[0]}\",\"{names[1]}\") {{",
              f"            data_in : \"{result['latch']['data_in']}\";",
              f"            enable : \"{result['latch']['enable']}\";",
              "        }",
              "        pg_pin (\"VGND\") {",
              "            pg_type : \"primary_ground\";",
              "            voltage_name : \"VGND\";",
              "        }",
              "        pg_pin (\"VPWR\") {",
              "            pg_type : \"primary_power\";",
              "            voltage_name : \"VPWR\";",
              "        }"]

    # Inputs with their energy, the constraints on D and the pulse width of CLK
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
                  "            related_ground_pin : \"VGND\";",
                  "            internal_power () {"]
        for kind in ("rise_power", "fall_power"):
            lines += row_table(kind, "input_energy_template", slews, result["input_energy"][pin][kind], liberty.ENERGY_PJ, 16)
        lines.append("            }")
        for constraint in (entry for entry in result["constraints"] if entry["pin"] == pin):
            index = constraint["slews_ns"]
            lines += ["            timing () {",
                      f"                related_pin : \"{constraint['related_pin']}\";",
                      f"                timing_type : \"{constraint['timing_type']}\";"]
            for kind in ("rise_constraint", "fall_constraint"):
                lines += liberty.table(kind, "constraint_template", index, index, constraint[kind], liberty.TIME_NS, 16)
            lines.append("            }")
        for width in (entry for entry in result["pulse_widths"] if entry["pin"] == pin):
            lines += ["            timing () {",
                      f"                related_pin : \"{width['related_pin']}\";",
                      f"                timing_type : \"{width['timing_type']}\";"]
            lines += row_table(width["constraint"], "pulse_width_template", width["slews_ns"], width["values"], liberty.TIME_NS, 16)
            lines.append("            }")
        lines.append("        }")

    # Outputs with their arcs
    for pin, function in result["outputs"].items():
        arcs = [arc for arc in result["arcs"] if arc["pin"] == pin]
        transitions = [value for arc in arcs for kind in ("rise_transition", "fall_transition") for row in arc[kind] for value in row]
        lines += [f"        pin (\"{pin}\") {{",
                  "            direction : \"output\";",
                  f"            function : \"{function}\";",
                  "            related_power_pin : \"VPWR\";",
                  "            related_ground_pin : \"VGND\";",
                  f"            max_capacitance : {liberty.number(max(loads))};",
                  f"            max_transition : {liberty.number(max(transitions) / liberty.TIME_NS)};"]
        for arc in arcs:
            lines += ["            internal_power () {",
                      f"                related_pin : \"{arc['related_pin']}\";"]
            for kind in ("rise_power", "fall_power"):
                lines += liberty.table(kind, liberty.template("energy", liberty.size(result)), slews, loads, arc[kind], liberty.ENERGY_PJ, 16)
            lines += ["            }",
                      "            timing () {",
                      f"                related_pin : \"{arc['related_pin']}\";",
                      f"                timing_sense : \"{arc['timing_sense']}\";",
                      f"                timing_type : \"{arc['timing_type']}\";"]
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += liberty.table(kind, liberty.template("delay", liberty.size(result)), slews, loads, arc[kind], liberty.TIME_NS, 16)
            lines.append("            }")
        lines.append("        }")
    lines.append("    }")
    return lines


# Verilog

def specify(result):
    """Specify lines from the tables at the middle of each grid, in ns."""
    row, column = MIDDLE
    lines = []
    for arc in result["arcs"]:
        rise = arc["cell_rise"][row][column] / liberty.TIME_NS
        fall = arc["cell_fall"][row][column] / liberty.TIME_NS
        if arc["timing_type"] == "combinational":
            lines.append(f"({arc['related_pin']} => {arc['pin']}) = ({rise:.3f}, {fall:.3f});")
        else:
            polarity = "+" if arc["pin"] == "LIT_T" else "-"
            lines.append(f"(negedge {arc['related_pin']} => ({arc['pin']} {polarity}: D)) = ({rise:.3f}, {fall:.3f});")
    middle = CONSTRAINT_MIDDLE
    figures = {entry["timing_type"]: worst([entry["rise_constraint"][middle][middle], entry["fall_constraint"][middle][middle]])
               / liberty.TIME_NS for entry in result["constraints"]}
    width = result["pulse_widths"][0]["values"][middle] / liberty.TIME_NS
    lines += [f"$setup(D, posedge CLK, {figures['setup_rising']:.3f});",
              f"$hold(posedge CLK, D, {figures['hold_rising']:.3f});",
              f"$width(negedge CLK, {width:.3f});"]
    return lines


def verilog(result):
    """A latch model with the ports of the netlist and a specify block from the result's corner."""
    netlist = Path(result["netlist"])
    ports = spice.subcircuit_ports(netlist, CELL)
    row, column = MIDDLE
    source = (f"{views.shown(netlist.resolve())} and {corners.corner(result['corner']).library}.lib at input slew "
              f"{result['slews_ns'][row]:g} ns and load {result['loads_pf'][column]:g} pF (rise, fall in ns)")
    kinds = {"D": "input", "CLK": "input", "LIT_T": "output", "LIT_C": "output", "VPWR": "inout", "VGND": "inout"}
    lines = views.header("//", source, liberty.GENERATOR)
    lines += ["`timescale 1ns / 1ps", "", f"module {CELL} ({', '.join(ports)});"]
    lines += [f"  {kinds[port]} {port};" for port in ports]
    lines += ["  reg stored;",
              "",
              "  // Transparent while CLK is low",
              "  always @(D or CLK)",
              "    if (!CLK)",
              "      stored = D;",
              "  assign LIT_T = stored;",
              "  assign LIT_C = ~stored;",
              "",
              "  specify"]
    lines += [f"    {line}" for line in specify(result)]
    lines += ["  endspecify", "endmodule", ""]
    return "\n".join(lines)


# Command

def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=f"Characterise {CELL} at each corner and write its Liberty cell and Verilog.")
    parser.add_argument("--netlist", default=str(EXTRACTED), help="netlist of the cell (default: the extracted one)")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner)")
    parser.add_argument("--to", default="build/char", help="folder of the runs and the written views (default build/char)")
    args = parser.parse_args(argv)
    names = args.corner or [corner.name for corner in corners.load()]
    folder = ROOT / args.to
    for name in names:
        corner = corners.corner(name)
        print(f"characterising {CELL} at {name} from {args.netlist}")
        result = run(corner, folder / name / CELL, args.netlist)
        middle = CONSTRAINT_MIDDLE
        for entry in result["constraints"]:
            print(f"  {entry['timing_type']}: rise {entry['rise_constraint'][middle][middle] * 1e12:.1f} ps, "
                  f"fall {entry['fall_constraint'][middle][middle] * 1e12:.1f} ps at the middle slews")
        print(f"  low pulse width: {result['pulse_widths'][0]['values'][middle] * 1e12:.1f} ps at the middle slew")
        print(f"  {result['seconds']:.0f} s in ngspice over {PARTS} sessions")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CharacterisationError as error:
        sys.exit(f"characterisation stopped: {error}")

"""PLA vectors and race bench tests"""

import concurrent.futures
import importlib.util
import math
import os
import re
import subprocess
from pathlib import Path

import numpy
import pytest

from uplatile import pla
from uplatile.characterise import corners, spice
from uplatile.pla import netlist
from uplatile.pla import __main__ as pla_command

ROOT = Path(__file__).resolve().parent.parent
CASE = "tests/cases/wake_4x6x3.pla"

# AND crosspoint that the fault drops: product 0 (1--0) loses its test of input 0
DROPPED = "Xand_p0_lit_c0 "

PS = 1e-12
VDD = 1.8


def bench_module():
    spec = importlib.util.spec_from_file_location("pla_bench", ROOT / "benches" / "pla.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = bench_module()


# Synthetic waveforms

def sampled(points, times):
    """A piecewise-linear waveform given by (time, value) points, at each time, held at its ends."""
    return list(numpy.interp(times, [time for time, _ in points], [value for _, value in points]))


@pytest.fixture
def one_input(tmp_path):
    """A personality of one input, one product and one output, OUT0 = IN0."""
    path = tmp_path / "one_input.pla"
    path.write_text(".i 1\n.o 1\n.p 1\n1 1\n.e\n")
    return pla.read(path)


def synthetic_waves(low_net=None):
    """Waveforms of the one-input macro over its two cycles, with crossings worked by hand.

    Cycle 0 (IN0 = 0): product 0 discharges, prod_buf0 falls 1.8 V to 0 over 100 ps from 100 ps after CLK starts to
    rise, so it passes 10% at 190 ps, and rises over 100 ps from 100 ps after CLK starts to fall, passing 10% at 110 ps.
    Every cycle: clk_or rises over 50 ps from 300 ps, passing 10% at 305 ps, and falls over 50 ps from 20 ps after CLK
    starts to fall, passing 10% at 65 ps.
    Cycle 1 (IN0 = 1): OUT0 rises over 50 ps from 400 ps, passing 50% at 425 ps, while CLK passes 50% at 25 ps.
    low_net, if given, is held at 0 V, or at VDD for prod_buf0, so that its crossing never happens."""
    times = numpy.arange(0, bench.end_time(2) + PS / 2, PS)
    rises, falls = (bench.rise_start(0), bench.rise_start(1)), (bench.fall_start(0), bench.fall_start(1))
    clk_or = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        clk_or += [(rise + 300 * PS, 0.0), (rise + 350 * PS, VDD), (fall + 20 * PS, VDD), (fall + 70 * PS, 0.0)]
    buffer = [(0.0, VDD), (rises[0] + 100 * PS, VDD), (rises[0] + 200 * PS, 0.0),
              (falls[0] + 100 * PS, 0.0), (falls[0] + 200 * PS, VDD)]
    output = [(0.0, 0.0), (rises[1] + 400 * PS, 0.0), (rises[1] + 450 * PS, VDD),
              (falls[1] + 50 * PS, VDD), (falls[1] + 100 * PS, 0.0)]
    points = {"v(clk)": bench.clock_source(2, VDD), "v(xdut.clk_or)": clk_or, "v(xdut.prod_buf0)": buffer, "v(out0)": output}
    if low_net:
        points[low_net] = [(0.0, VDD if "prod_buf" in low_net else 0.0)]
    waves = {"time": list(times)}
    waves.update({name: sampled(net_points, times) for name, net_points in points.items()})
    return waves


def cycle(number, clock_rise, or_rise, or_fall, falls, rises, outputs, clock_fall=None, precharged=None):
    """A Cycle from times in ps. CLK falls 40 ps before clk_or and each prod_buf passes 50% 20 ps after 10% unless given."""
    clock_fall = or_fall - 40 if clock_fall is None else clock_fall
    precharged = {key: value + 20 for key, value in rises.items()} if precharged is None else precharged
    return bench.Cycle(number, clock_rise * PS, or_rise * PS, or_fall * PS,
                       {key: value * PS for key, value in falls.items()},
                       {key: value * PS for key, value in rises.items()},
                       {key: value * PS for key, value in outputs.items()},
                       clock_fall * PS, {key: value * PS for key, value in precharged.items()})


# Crossings

def test_crossing_at_a_sample_and_between_samples():
    print("finding crossings at a sample and between samples")
    times = [0.0, 10 * PS, 20 * PS, 30 * PS]
    values = [0.0, 0.4, 1.2, 1.2]
    assert bench.crossing(times, values, 0.4, "rise", 0, 1, "ramp") == pytest.approx(10 * PS, abs=1e-18)
    # 0.8 V lies halfway from 0.4 V at 10 ps to 1.2 V at 20 ps.
    assert bench.crossing(times, values, 0.8, "rise", 0, 1, "ramp") == pytest.approx(15 * PS, abs=1e-18)
    assert bench.crossing(times, values, 1.2, "rise", 0, 1, "ramp") == pytest.approx(20 * PS, abs=1e-18)


def test_level_past_the_reach_fails():
    print("asking for a level just past the waveform's reach")
    times = [0.0, 10 * PS, 20 * PS]
    values = [0.1, 1.2, 0.1]
    with pytest.raises(bench.BenchError, match="ramp does not rise through 1.2001 V"):
        bench.crossing(times, values, 1.2001, "rise", 0, 1, "ramp")
    with pytest.raises(bench.BenchError, match="ramp does not fall through 0.0999 V"):
        bench.crossing(times, values, 0.0999, "fall", 0, 1, "ramp")


def test_rising_and_falling_differ():
    print("reading one pulse rising and falling")
    times = [0.0, 100 * PS, 200 * PS]
    values = [0.0, 1.0, 0.0]
    rising = bench.crossing(times, values, 0.25, "rise", 0, 1, "pulse")
    falling = bench.crossing(times, values, 0.25, "fall", 0, 1, "pulse")
    assert rising == pytest.approx(25 * PS, abs=1e-18)
    assert falling == pytest.approx(175 * PS, abs=1e-18)
    with pytest.raises(ValueError, match="direction"):
        bench.crossing(times, values, 0.25, "up", 0, 1, "pulse")


def test_crossing_window():
    print("taking the first crossing inside the window only")
    times = [0.0, 100 * PS, 200 * PS, 300 * PS, 400 * PS]
    values = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert bench.crossing(times, values, 0.5, "rise", 60 * PS, 1, "pulses") == pytest.approx(250 * PS, abs=1e-18)
    with pytest.raises(bench.BenchError, match="pulses does not rise"):
        bench.crossing(times, values, 0.5, "rise", 60 * PS, 240 * PS, "pulses")


# Margins

def test_margins_by_hand():
    """CLK passes 50% at 2525 ps and clk_or 10% at 2900 ps. prod_buf0 falls at 2800 ps and prod_buf3 at 2750 ps,
    so the rising margin is 100 ps. clk_or falls at 5060 ps, prod_buf0 rises at 5120 ps and prod_buf3 at 5090 ps,
    so the falling margin is 30 ps. OUT1 rises at 3025 ps, so t_e is 500 ps and the rising margin is 20% of it."""
    print("working one cycle's margins by hand")
    figures, places = bench.race([cycle(4, 2525, 2900, 5060, {0: 2800, 3: 2750}, {0: 5120, 3: 5090}, {1: 3025})])
    assert figures["rise_margin_ps"] == pytest.approx(100)
    assert figures["fall_margin_ps"] == pytest.approx(30)
    assert figures["evaluate_ps"] == pytest.approx(500)
    assert figures["rise_margin_pct"] == pytest.approx(20)
    # CLK falls at 5020 ps and prod_buf0 passes 50% at 5140 ps, the later of the two.
    assert figures["precharge_ps"] == pytest.approx(120)
    assert places["precharge_ps"] == "cycle 4, prod_buf0"
    assert places["rise_margin_ps"] == "cycle 4, prod_buf0"
    assert places["fall_margin_ps"] == "cycle 4, prod_buf3"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_unequal_cycles(order):
    print(f"picking the worst of two cycles in the order {order}")
    cycles = [cycle(0, 25, 400, 5050, {2: 370}, {2: 5110}, {0: 625}),
              cycle(1, 5025, 5400, 10050, {1: 5350}, {1: 10070}, {0: 5525})]
    figures, places = bench.race([cycles[index] for index in order])
    assert figures["rise_margin_ps"] == pytest.approx(30)
    assert places["rise_margin_ps"] == "cycle 0, prod_buf2"
    assert figures["fall_margin_ps"] == pytest.approx(20)
    assert places["fall_margin_ps"] == "cycle 1, prod_buf1"
    assert figures["evaluate_ps"] == pytest.approx(600)
    assert places["evaluate_ps"] == "cycle 0, OUT0"
    assert figures["rise_margin_pct"] == pytest.approx(5)
    assert figures["precharge_ps"] == pytest.approx(120)
    assert places["precharge_ps"] == "cycle 0, prod_buf2"


def test_race_without_a_discharge_fails():
    print("refusing a race with no discharging product")
    with pytest.raises(bench.BenchError, match="no cycle gives a rising margin"):
        bench.race([cycle(0, 25, 400, 5050, {}, {}, {0: 625})])


def test_synthetic_macro_by_hand(one_input):
    print("measuring the one-input macro's synthetic waveforms")
    waves = synthetic_waves()
    figures, _ = bench.race(bench.cycle_crossings(waves, one_input, VDD, "synthetic"))
    print(f"  {figures}")
    assert figures["rise_margin_ps"] == pytest.approx(305 - 190, abs=1e-6)
    assert figures["fall_margin_ps"] == pytest.approx(110 - 65, abs=1e-6)
    assert figures["evaluate_ps"] == pytest.approx(425 - 25, abs=1e-6)
    assert figures["rise_margin_pct"] == pytest.approx(100 * 115 / 400, abs=1e-6)

    # Outputs at the end of each evaluation phase
    read = bench.read_outputs(waves, one_input, VDD, "synthetic")
    assert read == [[pytest.approx(0.0)], [pytest.approx(VDD)]]
    assert bench.mismatches(read, [(0,), (1,)], VDD) == []


@pytest.mark.parametrize("net, message", [
    ("v(xdut.prod_buf0)", "cycle 0, corner synthetic: prod_buf0 does not fall"),
    ("v(xdut.clk_or)", "cycle 0, corner synthetic: clk_or does not rise"),
    ("v(out0)", "cycle 1, corner synthetic: OUT0 does not rise"),
])
def test_missing_crossing_fails(one_input, net, message):
    print(f"holding {net} so that its crossing never happens")
    with pytest.raises(bench.BenchError, match=re.escape(message)):
        bench.cycle_crossings(synthetic_waves(low_net=net), one_input, VDD, "synthetic")


def test_missing_net_fails(one_input):
    print("measuring waveforms that lack prod_buf0")
    waves = synthetic_waves()
    del waves["v(xdut.prod_buf0)"]
    with pytest.raises(bench.BenchError, match=re.escape("no waveform v(xdut.prod_buf0)")):
        bench.cycle_crossings(waves, one_input, VDD, "synthetic")


# Reading

def test_read_waves():
    print("reading wrdata with one time column")
    waves = bench.read_waves(" time   v(clk)   v(xdut.clk_or)\n 0.0 0.0 0.0\n 1.0e-12 0.9 1.0e-3\n", "sample")
    assert waves == {"time": [0.0, 1e-12], "v(clk)": [0.0, 0.9], "v(xdut.clk_or)": [0.0, 1e-3]}


@pytest.mark.parametrize("text, message", [
    ("time v(clk)\n0 0\n1e-12 abc\n", "line 3: '1e-12 abc' is not numbers"),
    ("time v(clk)\n0 0\n1e-12\n", "line 3: 1 values for 2 vectors"),
    ("0 0\n1e-12 1\n", "not the vector names"),
    ("time v(clk)\n0 0\n0 1\n", "times do not increase"),
    ("time v(clk)\n0 0\n1e-12 nan\n", "line 3: a value is not finite"),
    ("", "is empty"),
])
def test_garbled_waves_fail(text, message):
    print(f"reading garbled wrdata: {message}")
    with pytest.raises(bench.BenchError, match=re.escape(message)):
        bench.read_waves(text, "sample")


def test_mismatches_against_half_vdd():
    print("reading outputs against 50% of VDD")
    read = [[0.1, 1.7], [0.95, 0.85]]
    assert bench.mismatches(read, [(0, 1), (1, 0)], VDD) == []
    assert [(cycle, output) for cycle, output, _, _ in bench.mismatches(read, [(1, 1), (1, 1)], VDD)] == [(0, 0), (1, 1)]
    with pytest.raises(bench.BenchError, match="2 cycles read for 1 vectors"):
        bench.mismatches(read, [(0, 1)], VDD)


# Deck

def test_deck_reads_the_ports(tmp_path):
    print("building the deck from the macro's port order")
    personality = pla.read(ROOT / CASE)
    path = netlist.write(personality, netlist.Sizes(3, 2), tmp_path)
    lines = bench.deck(personality, tmp_path / "header.sp", path, VDD)
    assert "Xdut in0 in1 in2 in3 clk out0 out1 out2 vpwr 0 uplatile_pla_wake_4x6x3" in lines
    assert sum(line.startswith("Cload") for line in lines) == 3
    assert "set num_threads=1" in lines

    # Refuse a macro whose ports differ
    path.write_text(path.read_text().replace(" OUT2 VPWR VGND", " VPWR VGND"))
    with pytest.raises(bench.BenchError, match=r"missing \['OUT2'\]"):
        bench.deck(personality, tmp_path / "header.sp", path, VDD)


def test_vectors_hold_and_change():
    print("checking the input and clock edges of each cycle")
    personality = pla.read(ROOT / CASE)
    times = numpy.arange(0, bench.end_time(16), 10 * PS)
    clock = sampled(bench.clock_source(16, VDD), times)
    for index in range(personality.inputs):
        source = sampled(bench.input_source(personality, index, VDD), times)
        vectors = list(pla.vectors(personality.inputs))
        for number, vector in enumerate(vectors):
            # Check that vector k stands from before CLK rises until HOLD_PS after it
            rise = bench.rise_start(number)
            for time in (rise - 100 * PS, rise + (bench.HOLD_PS - 10) * PS):
                assert numpy.interp(time, times, source) == pytest.approx(VDD * vector[index])

            # Check that vector k+1 follows once the input edge ends
            if number + 1 < len(vectors):
                time = rise + (bench.HOLD_PS + bench.EDGE_PS + 10) * PS
                assert numpy.interp(time, times, source) == pytest.approx(VDD * vectors[number + 1][index])
    assert numpy.interp(bench.rise_start(3) + bench.EDGE_PS * PS / 2, times, clock) == pytest.approx(VDD / 2)


def test_command_refuses_bad_arguments(monkeypatch):
    print("running the command with bad arguments and no signoff environment")
    with pytest.raises(bench.BenchError, match="usage"):
        bench.main(["period", CASE])
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError, match="SIGNOFF_DIR is not set"):
        bench.main(["race", CASE])
    done = subprocess.run(["python3", "benches/pla.py", "race"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "usage" in done.stderr


# Netlist simulation

def header_file(folder, corner):
    path = folder / "header.sp"
    path.write_text("\n".join(spice.header(f"pla bench at {corner.name}", corner)) + "\n")
    return path


def run_command(figure, netlist_path, folder, corner):
    """The figures that the bench's command prints, run as signoff runs it."""
    environment = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": f"{corner.vdd:g}",
                   "SIGNOFF_CORNER": corner.name, "SIGNOFF_HEADER": str(header_file(folder, corner)),
                   "SIGNOFF_NETLIST": str(netlist_path)}
    done = subprocess.run(["python3", "benches/pla.py", figure, CASE], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return done.stdout, {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The good netlist's waveforms at tt, and the vectors command's output on the netlist with a dropped crosspoint.

    The two ngspice runs go side by side, one thread each."""
    folder = tmp_path_factory.mktemp("pla_bench")
    corner = corners.corner("tt")
    personality = pla.read(ROOT / CASE)
    print("writing the netlist as make pla does, sized by logical effort")
    assert pla_command.main(["netlist", CASE, "--to", str(folder / "good")]) == 0
    good = folder / "good" / f"{netlist.macro_name(personality)}.cdl"

    # Drop one AND crosspoint
    lines = good.read_text().splitlines()
    kept = [line for line in lines if not line.startswith(DROPPED)]
    assert len(kept) == len(lines) - 1, f"{good} has no single line {DROPPED.strip()}"
    faulty = folder / "faulty" / good.name
    faulty.parent.mkdir()
    faulty.write_text("\n".join(kept) + "\n")

    # Simulate both
    print(f"simulating {netlist.macro_name(personality)} at tt, and the copy without {DROPPED.strip()}")
    deck = bench.deck(personality, header_file(folder / "good", corner), good, corner.vdd)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        waves = pool.submit(bench.simulate, deck, folder / "good")
        dropped = pool.submit(run_command, "vectors", faulty, folder / "faulty", corner)
        return {"personality": personality, "corner": corner, "waves": waves.result(), "dropped": dropped.result(),
                "good": good}


def test_every_vector_at_tt(runs):
    personality, corner = runs["personality"], runs["corner"]
    print("comparing each output of each cycle with the evaluator")
    read = bench.read_outputs(runs["waves"], personality, corner.vdd, "tt")
    expected = [pla.evaluate(personality, vector) for vector in pla.vectors(personality.inputs)]
    for number, (volts, bits) in enumerate(zip(read, expected)):
        print(f"  cycle {number:2}: {' '.join(f'{value:.3f}' for value in volts)} V, expected {bits}")
        assert [int(value > corner.vdd / 2) for value in volts] == list(bits)
    assert len(read) == 16
    assert len(bench.mismatches(read, expected, corner.vdd)) == 0


def test_dropped_crosspoint_is_caught(runs):
    output, figures = runs["dropped"]
    print(f"vectors without {DROPPED.strip()}:\n{output}")
    assert figures["vectors_run"] == 16
    assert figures["mismatches"] > 0


def test_race_at_tt(runs):
    personality, corner = runs["personality"], runs["corner"]
    print("measuring the race at tt")
    figures, places = bench.race(bench.cycle_crossings(runs["waves"], personality, corner.vdd, "tt"))
    for name, value in figures.items():
        print(f"  {name} = {value:.4g}" + (f" at {places[name]}" if name in places else ""))
    assert all(math.isfinite(value) for value in figures.values())
    assert figures["rise_margin_ps"] > 0
    assert figures["fall_margin_ps"] > 0


def test_written_netlist_uses_the_committed_tiles(runs):
    text = runs["good"].read_text()
    used = sorted(set(re.findall(r"^\.subckt (uplatile_pla__\S+)", text, re.M)))
    print(f"the written netlist holds {len(used)} tiles: {', '.join(used)}")
    assert used
    for tile in used:
        committed = ROOT / "cells" / f"{tile}.spice"
        assert committed.is_file(), f"the netlist uses {tile}, which cells/ lacks; run python -m uplatile.pla tiles"
        assert committed.read_text().strip() in text

"""PLA macro netlist writer"""

import collections
from pathlib import Path

import pytest

from uplatile import pla
from uplatile.pla import netlist, tiles

CASES = Path(__file__).resolve().parent / "cases"
WAKE = CASES / "wake_4x6x3.pla"
NEVER_DRIVEN = CASES / "pla_netlist" / "output_never_driven.pla"
RUNS = Path(__file__).resolve().parents[1] / "build" / "pla_tests" / "netlist"

# Sizes of the netlist under test
SIZES = netlist.Sizes(3, 2, 2)

# Device models, spelled out so that a changed constant in the tiles shows
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"


# Expansion of the macro

def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in a netlist, and the names in the order written."""
    found, order, current = {}, [], None
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".subckt":
            current = words[1]
            assert current not in found, f"{current} is written twice"
            found[current] = (words[2:], [])
            order.append(current)
        elif words[0] == ".ends":
            assert words[1:] == [current]
            current = None
        else:
            assert current is not None, f"a line outside any subcircuit: {line}"
            found[current][1].append(words)
    return found, order


def instances(text, personality):
    """{instance name: (tile, {tile port: macro net})} of the macro's instances."""
    found, _ = subcircuits(text)
    _, body = found[netlist.macro_name(personality)]
    placed = {}
    for words in body:
        assert words[0].startswith("X"), f"the macro holds a line that is not an instance: {words}"
        tile = words[-1]
        ports, _ = found[tile]
        pins = words[1:-1]
        assert len(pins) == len(ports), f"{words[0]} gives {len(pins)} nets to {tile}, which has {len(ports)} ports"
        assert words[0] not in placed, f"instance {words[0]} is placed twice"
        placed[words[0]] = (tile, dict(zip(ports, pins)))
    return placed


def expand(text, personality):
    """Every device of the macro, its nets named as in the macro: dicts of instance, tile, name, model, nets, w, l.

    A net inside a tile that is not one of its ports is named instance/net."""
    found, _ = subcircuits(text)
    rows = []
    for instance, (tile, pins) in instances(text, personality).items():
        for words in found[tile][1]:
            values = dict(word.split("=") for word in words[6:])
            nets = [pins.get(net, f"{instance}/{net}") for net in words[1:5]]
            rows.append({"instance": instance, "tile": tile, "name": words[0], "model": words[5],
                         "drain": nets[0], "gate": nets[1], "source": nets[2], "body": nets[3],
                         "w": float(values["w"]), "l": float(values["l"])})
    return rows


def having(rows, **wanted):
    """Devices whose fields match every keyword."""
    return [row for row in rows if all(row[key] == value for key, value in wanted.items())]


@pytest.fixture(scope="module")
def wake():
    personality = pla.read(WAKE)
    text = netlist.text(personality, SIZES)
    print(f"wrote the netlist of {netlist.macro_name(personality)} with {SIZES}: {len(text.splitlines())} lines")
    return personality, text, expand(text, personality)


# AND plane

def expected_and(personality):
    """(product line, literal line) of every AND crosspoint, by the cube characters."""
    found = []
    for product, cube in enumerate(personality.cubes):
        for index, literal in enumerate(cube.inputs):
            if literal == "1":
                found.append((f"prod{product}", f"lit_c{index}"))
            elif literal == "0":
                found.append((f"prod{product}", f"lit_t{index}"))
    return found


def test_and_plane_has_one_crosspoint_per_literal(wake):
    personality, text, rows = wake
    expected = expected_and(personality)
    placed = [(pins["PROD"], pins["LIT"], pins["FOOT"]) for tile, pins in instances(text, personality).values()
              if tile == tiles.name("and_present")]
    print(f"{len(expected)} literals in the cubes, {len(placed)} and_present instances")
    assert collections.Counter((prod, lit) for prod, lit, _ in placed) == collections.Counter(expected)
    assert all(foot == prod.replace("prod", "foot_and") for prod, _, foot in placed)

    # Count the nfets from a product line to its foot, gated by a literal line
    devices = [(row["drain"], row["gate"]) for row in rows
               if row["model"] == NFET and row["drain"].startswith("prod") and row["gate"].startswith("lit_")
               and row["source"] == row["drain"].replace("prod", "foot_and")]
    print(f"{len(devices)} AND crosspoint nfets after expansion")
    assert collections.Counter(devices) == collections.Counter(expected)
    assert all(row["w"] >= 0.42 for row in rows if row["tile"] == tiles.name("and_present"))


def test_first_cube_by_hand(wake):
    personality, _, rows = wake
    # Cube 0 is 1--0: a 1 on input 0 places a crosspoint on lit_c0, a 0 on input 3 one on lit_t3
    print(f"cube 0 is {personality.cubes[0].inputs}")
    gates = sorted(row["gate"] for row in having(rows, drain="prod0", source="foot_and0", model=NFET))
    assert gates == ["lit_c0", "lit_t3"]


# OR plane

def expected_or(personality):
    """(OR line, prod_buf line) of every OR crosspoint: one for each 1 in the output part, none for 0, ~ or -."""
    return [(f"sum{output}", f"prod_buf{product}") for product, cube in enumerate(personality.cubes)
            for output, character in enumerate(cube.outputs) if character == "1"]


def test_or_plane_has_one_crosspoint_per_one(wake):
    personality, text, rows = wake
    expected = expected_or(personality)
    placed = [(pins["SUM"], pins["PROD_BUF"], pins["FOOT"]) for tile, pins in instances(text, personality).values()
              if tile == tiles.name("or_present")]
    print(f"{len(expected)} ones in the output parts, {len(placed)} or_present instances")
    assert collections.Counter((line, gate) for line, gate, _ in placed) == collections.Counter(expected)
    assert all(foot == line.replace("sum", "foot_or") for line, _, foot in placed)

    # Count the nfets from an OR line to its foot, gated by a prod_buf line
    devices = [(row["drain"], row["gate"]) for row in rows
               if row["model"] == NFET and row["drain"].startswith("sum") and row["gate"].startswith("prod_buf")
               and row["source"] == row["drain"].replace("sum", "foot_or")]
    print(f"{len(devices)} OR crosspoint nfets after expansion")
    assert collections.Counter(devices) == collections.Counter(expected)


def test_or_plane_ignores_dont_care_and_tilde():
    # Write a small case with ~ and - in its output parts
    RUNS.mkdir(parents=True, exist_ok=True)
    path = RUNS / "tilde_and_dash.pla"
    path.write_text(".i 2\n.o 3\n.p 2\n.type fd\n10 1~-\n01 ~11\n.e\n")
    personality = pla.read(path)
    text = netlist.text(personality, SIZES)
    placed = sorted((pins["SUM"], pins["PROD_BUF"]) for tile, pins in instances(text, personality).values()
                    if tile == tiles.name("or_present"))
    print(f"output parts 1~- and ~11 place OR crosspoints {placed}")
    assert placed == [("sum0", "prod_buf0"), ("sum1", "prod_buf1"), ("sum2", "prod_buf1")]


# Lines and their heads

def test_every_product_line_has_precharge_buffer_and_keeper(wake):
    personality, _, rows = wake
    for product in range(personality.products):
        line, inverted, buffered, foot = f"prod{product}", f"prod_n{product}", f"prod_buf{product}", f"foot_and{product}"
        print(f"product {product}: precharge, foot, two inverters and a keeper")
        assert len(having(rows, model=PFET, drain=line, gate="clk_and", source="VPWR")) == 1
        assert len(having(rows, model=NFET, drain=foot, gate="clk_and", source="VGND")) == 1
        assert len(having(rows, model=NFET, drain=inverted, gate=line, source="VGND")) == 1
        assert len(having(rows, model=PFET, drain=inverted, gate=line, source="VPWR")) == 1
        assert len(having(rows, model=NFET, drain=buffered, gate=inverted, source="VGND")) == 1
        assert len(having(rows, model=PFET, drain=buffered, gate=inverted, source="VPWR")) == 1
        keepers = having(rows, model=PFET, drain=line, gate=inverted, source="VPWR")
        assert len(keepers) == 1 and keepers[0]["w"] == 0.42 and keepers[0]["l"] > 0.6


def test_every_or_line_has_precharge_keeper_and_output(wake):
    personality, _, rows = wake
    for output in range(personality.outputs):
        line, sensed, foot, pin = f"sum{output}", f"sum_n{output}", f"foot_or{output}", f"OUT{output}"
        print(f"output {output}: precharge, foot, keeper with its inverter, output inverter of {SIZES.output_fingers} fingers")
        assert len(having(rows, model=PFET, drain=line, gate="clk_or", source="VPWR")) == 1
        assert len(having(rows, model=NFET, drain=foot, gate="clk_or", source="VGND")) == 1
        assert len(having(rows, model=NFET, drain=sensed, gate=line, source="VGND")) == 1
        assert len(having(rows, model=PFET, drain=sensed, gate=line, source="VPWR")) == 1
        keepers = having(rows, model=PFET, drain=line, gate=sensed, source="VPWR")
        assert len(keepers) == 1 and keepers[0]["w"] == 0.42 and keepers[0]["l"] > 0.6
        assert len(having(rows, model=NFET, drain=pin, gate=line, source="VGND")) == SIZES.output_fingers
        assert len(having(rows, model=PFET, drain=pin, gate=line, source="VPWR")) == SIZES.output_fingers


def test_clock_driver_drives_clk_and(wake):
    _, _, rows = wake
    drivers = [row for row in rows if row["drain"] == "clk_and"]
    print(f"clk_and is driven by {len(drivers)} devices of {sorted({row['instance'] for row in drivers})}")
    assert {row["instance"] for row in drivers} == {"Xclock"}
    assert len(having(rows, model=NFET, drain="clk_and", source="VGND")) == SIZES.clock_fingers
    assert len(having(rows, model=PFET, drain="clk_and", source="VPWR")) == SIZES.clock_fingers

    # Follow CLK through the first inverter to the last
    first = having(rows, instance="Xclock", gate="CLK")
    assert len(first) == 2 and len({row["drain"] for row in first}) == 1
    assert all(row["gate"] == first[0]["drain"] for row in drivers)


def test_every_device_has_its_body_on_its_rail(wake):
    _, _, rows = wake
    print(f"{len(rows)} devices in the macro")
    for row in rows:
        assert (row["model"], row["body"]) in ((NFET, "VGND"), (PFET, "VPWR")), row


# Ports

def test_ports_are_in_the_fixed_order(wake):
    personality, text, _ = wake
    found, _ = subcircuits(text)
    ports, _ = found[netlist.macro_name(personality)]
    print(f"ports: {' '.join(ports)}")
    assert ports == ["IN0", "IN1", "IN2", "IN3", "CLK", "OUT0", "OUT1", "OUT2", "VPWR", "VGND"]
    assert ports == netlist.ports(personality)


def test_each_input_pin_reaches_its_latch(wake):
    personality, text, _ = wake
    for index in range(personality.inputs):
        drivers = [pins for tile, pins in instances(text, personality).values() if pins.get("D") == f"IN{index}"]
        print(f"IN{index} drives {len(drivers)} input driver")
        assert drivers == [{"D": f"IN{index}", "CLK": "CLK", "LIT_T": f"lit_t{index}", "LIT_C": f"lit_c{index}",
                            "VPWR": "VPWR", "VGND": "VGND"}]


# Delay chain

@pytest.mark.parametrize("stages", [0, 1, 3])
def test_delay_chain_has_the_requested_stages(stages):
    personality = pla.read(WAKE)
    sizes = netlist.Sizes(SIZES.clock_fingers, SIZES.output_fingers, stages)
    text = netlist.text(personality, sizes)
    placed = instances(text, personality)
    rows = expand(text, personality)

    # Walk from clk_and through the stages to the final AND
    net, walked = "clk_and", 0
    while True:
        following = [pins for tile, pins in placed.values() if tile == tiles.name("delay_stage") and pins["A"] == net]
        if not following:
            break
        assert len(following) == 1 and following[0]["CLK"] == "CLK"
        net, walked = following[0]["Y"], walked + 1
    final = [pins for tile, pins in placed.values() if tile == tiles.name("delay_and")]
    print(f"{stages} stages asked, {walked} walked from clk_and, then the final AND from {final[0]['A']} to {final[0]['Y']}")
    assert walked == stages
    assert sum(1 for tile, _ in placed.values() if tile == tiles.name("delay_stage")) == stages
    assert final == [{"A": net, "CLK": "CLK", "Y": "clk_or", "VPWR": "VPWR", "VGND": "VGND"}]

    # Count the devices: a NAND and an inverter per stage, and clk_or driven by the final AND alone
    chain = [row for row in rows if row["tile"] == tiles.name("delay_stage")]
    assert len(chain) == 6 * stages
    drivers = [row for row in rows if row["drain"] == "clk_or"]
    assert {row["instance"] for row in drivers} == {"Xdelay_and"}
    assert len(drivers) == 2 * tiles.DELAY_AND_FINGERS
    inverter_inputs = {row["gate"] for row in drivers}
    assert len(inverter_inputs) == 1

    # Check that the NAND ahead of that inverter takes CLK and the chain's end
    nand = having(rows, instance="Xdelay_and", model=PFET, drain=inverter_inputs.pop(), source="VPWR")
    assert sorted(row["gate"] for row in nand) == sorted(["CLK", net])


def test_negative_stage_count_is_refused():
    print("writing a delay chain of -1 stages, which must be refused")
    with pytest.raises(netlist.NetlistError):
        netlist.text(pla.read(WAKE), netlist.Sizes(3, 2, -1))


# Refusals

def test_output_never_driven_is_refused():
    personality = pla.read(NEVER_DRIVEN)
    print(f"writing the netlist of {NEVER_DRIVEN.name}, whose output log no cube drives")
    with pytest.raises(netlist.NetlistError, match="no cube drives output log"):
        netlist.text(personality, SIZES)


# Tile subcircuits

def test_tiles_written_are_those_used(wake):
    personality, text, _ = wake
    found, order = subcircuits(text)
    macro = netlist.macro_name(personality)
    used = {tile for tile, _ in instances(text, personality).values()}
    written = set(order) - {macro}
    print(f"tiles written: {sorted(written)}")
    assert order[-1] == macro
    assert written == used
    assert tiles.name("clock_driver", SIZES.clock_fingers) in written
    assert tiles.name("output_inverter", SIZES.output_fingers) in written
    for tile in written:
        assert tiles.schematic(tile) in text

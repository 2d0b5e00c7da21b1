"""Inverter tile layouts"""

import copy

import pytest

from tile_checks import COUNTS, NSDM, PSDM, SIZED, drawn_once, gate_widths, load, outline, plan, problems
from uplatile.pla import tiles as schematics

SIZED_TILES = [(kind, count) for kind in SIZED for count in COUNTS]


@pytest.fixture(scope="module")
def tiles(tmp_path_factory):
    return {(kind, count): drawn_once(schematics.name(kind, count), tmp_path_factory) for kind, count in SIZED_TILES}


# Drawn tiles

@pytest.mark.parametrize("kind,count", SIZED_TILES)
def test_gates_are_as_wide_as_the_schematic(tiles, kind, count):
    name, path, _ = tiles[kind, count]
    layout, cell = load(path)
    fingers = count + (kind == "clock_driver")
    for implant, unit in ((NSDM, schematics.UNIT_NFET), (PSDM, schematics.UNIT_PFET)):
        widths = gate_widths(layout, cell, implant)
        print(f"{name}: gates {widths} nm in {implant[0]}/{implant[1]}, {fingers} of {unit} um wanted")
        assert widths == [round(unit * 1000)] * fingers


@pytest.mark.parametrize("kind", SIZED)
def test_a_finger_more_is_never_narrower(tiles, kind):
    widths = []
    for count in COUNTS:
        layout, cell = load(tiles[kind, count][1])
        widths.append(outline(layout, cell).width())
    print(f"{kind}: widths {widths} nm for {COUNTS} fingers")
    assert widths == sorted(widths)


@pytest.mark.parametrize("kind", SIZED)
@pytest.mark.parametrize("count", (0, -1, True, 2.0))
def test_no_tile_without_a_whole_count_of_fingers(kind, count):
    print(f"{kind}({count!r}) must be refused")
    with pytest.raises(schematics.TileError):
        SIZED[kind](count)


# The clock driver's input, which runs on met1 from its met2 clock to the right edge

@pytest.mark.parametrize("count", COUNTS)
def test_clock_driver_input_starts_on_its_clock(tiles, count):
    name, path, pins = tiles["clock_driver", count]
    clock = next(box for layer, box in pins["A"]["shapes"] if layer == "met2")
    index, (_, y0, x1, y1) = next((index, box) for index, (layer, box) in enumerate(pins["A"]["shapes"])
                                  if layer == "met1")
    for start, on_clock in ((clock[0] - 5, False), (clock[0], True), (clock[2], True), (clock[2] + 5, False)):
        moved = copy.deepcopy(pins)
        moved["A"]["shapes"][index] = ("met1", (start, y0, x1, y1))
        found = problems(name, path, moved, plan(name))
        print(f"{name}: A on met1 from x {start} nm, its clock from {clock[0]} to {clock[2]} nm: {found}")
        if on_clock:
            assert not found
        else:
            assert "port A has no met1 shape at the plan's from_clock 2040" in found

"""Inverter tile layouts"""

import copy

import pytest

from tile_checks import (CLOCK_X, GARBLED, METALS, MISSING, NSDM, SITE, STANDARDC, added, gate_widths, load,
                         outline, problems, with_nfets, with_outline, without_boundary, without_labels, written)
from uplatile.pla import tiles as schematics
from uplatile.tiles import inverters

# Counts of fingers drawn
COUNTS = (1, 2, 3, 4, 5)
GENERATORS = {"output_inverter": inverters.output_inverter, "clock_driver": inverters.clock_driver}
TILES = [(kind, count) for kind in GENERATORS for count in COUNTS]

# Port plans in nm
PLAN = {
    "output_inverter": {"A": [("met1", "left", 680)], "Y": [("met2", "right", 1360)]},
    "clock_driver": {"A": [("met2", "through", CLOCK_X), ("met1", "from_clock", 2040)], "Y": [("met1", "right", 680)]},
}


@pytest.fixture(scope="module")
def tiles(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tiles_inverters")
    made = {}
    for kind, count in TILES:
        made[kind, count] = written(GENERATORS[kind](count), folder)
        print(f"wrote {made[kind, count][1].name}")
    return made


# Drawn tiles

@pytest.mark.parametrize("kind,count", TILES)
def test_tile_keeps_the_frame_and_the_port_plan(tiles, kind, count):
    name, path, pins = tiles[kind, count]
    layout, cell = load(path)
    box = outline(layout, cell)
    print(f"{name}: {box.width() // SITE} sites, {box.width() / 1000:.2f} um by {box.height() / 1000:.2f} um")
    found = problems(name, path, pins, PLAN[kind])
    for problem in found:
        print(f"  {problem}")
    assert not found


@pytest.mark.parametrize("kind,count", TILES)
def test_nfet_gates_are_as_wide_as_the_schematic(tiles, kind, count):
    name, path, _ = tiles[kind, count]
    layout, cell = load(path)
    widths = gate_widths(layout, cell, NSDM)
    print(f"{name}: nfet gates {widths} nm")
    assert widths == [round(schematics.UNIT_NFET * 1000)] * (count + (kind == "clock_driver"))


@pytest.mark.parametrize("kind", GENERATORS)
def test_a_finger_more_is_never_narrower(tiles, kind):
    widths = []
    for count in COUNTS:
        layout, cell = load(tiles[kind, count][1])
        widths.append(outline(layout, cell).width())
    print(f"{kind}: widths {widths} nm for {COUNTS} fingers")
    assert widths == sorted(widths)


@pytest.mark.parametrize("kind", GENERATORS)
@pytest.mark.parametrize("count", (0, -1, True, 2.0))
def test_no_tile_without_a_whole_count_of_fingers(kind, count):
    print(f"{kind}({count!r}) must be refused")
    with pytest.raises(schematics.TileError):
        GENERATORS[kind](count)


# The checks themselves, on altered copies

def test_shape_one_grid_step_outside_is_found(tiles, tmp_path):
    name, path, pins = tiles["output_inverter", 1]
    width = outline(*load(path)).width()
    at_edge = added(path, tmp_path / "edge.gds", METALS["met1"][0], (width - 200, 1000, width, 1100))
    past = added(path, tmp_path / "past.gds", METALS["met1"][0], (width - 200, 1000, width + 5, 1100))
    print(f"{name}: met1 to the right edge, and 5 nm past it")
    assert not problems(name, at_edge, pins, PLAN["output_inverter"])
    assert any("outside the outline" in problem for problem in problems(name, past, pins, PLAN["output_inverter"]))


def test_standardc_is_found(tiles, tmp_path):
    name, path, pins = tiles["clock_driver", 3]
    marked = added(path, tmp_path / "marked.gds", STANDARDC, (0, 0, 460, 2720))
    print(f"{name}: areaid.standardc over the first site")
    assert "areaid.standardc (81/4) is drawn" in problems(name, marked, pins, PLAN["clock_driver"])


@pytest.mark.parametrize("order", ("narrow first", "narrow last"))
def test_narrow_nfet_is_found_wherever_it_lies(tiles, tmp_path, order):
    name, path, pins = tiles["output_inverter", 1]

    # Add two nfets in the lower row of an empty area to the right, 415 nm and 500 nm wide
    narrow = with_nfets(path, tmp_path / "narrow.gds", (415, 500) if order == "narrow first" else (500, 415))
    widths = gate_widths(*load(narrow), NSDM)
    print(f"{name} with two more nfets ({order}): gates {widths} nm")
    assert sorted(widths) == [415, 420, 500]
    found = problems(name, narrow, pins, PLAN["output_inverter"])
    assert "an nfet gate is 415 nm wide, under 420 nm" in found


@pytest.mark.parametrize("shift", ((5, 0), (0, 5), (0, -5)))
def test_port_off_its_place_is_found(tiles, shift):
    name, path, pins = tiles["clock_driver", 4]
    for net, index in (("A", 0), ("A", 1), ("Y", 0)):
        moved = copy.deepcopy(pins)
        layer, (x0, y0, x1, y1) = moved[net]["shapes"][index]
        moved[net]["shapes"][index] = (layer, (x0 + shift[0], y0 + shift[1], x1 + shift[0], y1 + shift[1]))
        found = problems(name, path, moved, PLAN["clock_driver"])
        print(f"{name}: {net} {layer} moved by {shift} nm: {found}")
        assert any(f"port {net} has no {layer} shape" in problem for problem in found)


def test_missing_port_is_found(tiles):
    name, path, pins = tiles["output_inverter", 2]
    found = problems(name, path, {net: entry for net, entry in pins.items() if net != "Y"}, PLAN["output_inverter"])
    print(f"{name} without Y: {found}")
    assert any("ports drawn" in problem for problem in found)


def test_missing_label_is_found(tiles, tmp_path):
    name, path, pins = tiles["output_inverter", 3]
    unlabelled = without_labels(path, tmp_path / "unlabelled.gds", METALS["met2"][2])
    found = problems(name, unlabelled, pins, PLAN["output_inverter"])
    print(f"{name} without its met2 label: {found}")
    assert any("has no Y label" in problem for problem in found)


@pytest.mark.parametrize("change", ((0, 0, 5, 0), (0, 0, 0, 5), (5, 0, 5, 0)))
def test_outline_off_the_grid_is_found(tiles, tmp_path, change):
    name, path, pins = tiles["output_inverter", 1]
    found = problems(name, with_outline(path, tmp_path / "outline.gds", change), pins, PLAN["output_inverter"])
    print(f"{name} with its outline changed by {change} nm: {found}")
    assert any(problem.startswith("outline") for problem in found)


def test_missing_boundary_fails(tiles, tmp_path):
    name, path, pins = tiles["output_inverter", 1]
    open_outline = without_boundary(path, tmp_path / "open.gds")
    print(f"{name} without a boundary")
    with pytest.raises(ValueError, match="0 boundary shapes"):
        problems(name, open_outline, pins, PLAN["output_inverter"])


@pytest.mark.parametrize("path", (GARBLED, MISSING))
def test_unreadable_layout_fails(path):
    print(f"reading {path.name}")
    with pytest.raises(ValueError, match="KLayout can't read it"):
        load(path)

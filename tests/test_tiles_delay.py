"""Delay-chain tile layouts"""

import copy

import klayout.db as db
import pytest

from tile_checks import (GARBLED, METALS, MISSING, NSDM, PSDM, SITE, STANDARDC, added, gate_widths, load, outline,
                         problems, region, schematic_widths, with_nfets, with_outline, without_boundary,
                         without_labels, written)
from uplatile.pla import tiles as schematics
from uplatile.tiles import delay

GENERATORS = {"delay_stage": delay.delay_stage, "delay_and": delay.delay_and}

# Port plan in nm
PLAN = {"A": [("met1", "left", 680)], "Y": [("met1", "right", 680)], "CLK": [("met1", "across", 2040)]}

# Chains that abut, left tile first
CHAINS = (("delay_stage", "delay_stage"), ("delay_stage", "delay_and"))

MET1, _, MET1_LABEL = METALS["met1"]


# Helpers

def abutted(left, right):
    """Met1 of two tiles placed side by side, merged, and the pair's width, in nm."""
    metal = db.Region()
    offset = 0
    for path in (left, right):
        layout, cell = load(path)
        metal += region(layout, cell, MET1).moved(offset, 0)
        offset += outline(layout, cell).width()
    return metal.merged(), offset


@pytest.fixture(scope="module")
def tiles(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tiles_delay")
    made = {}
    for kind in GENERATORS:
        made[kind] = written(GENERATORS[kind](), folder)
        print(f"wrote {made[kind][1].name}")
    return made


# Drawn tiles

@pytest.mark.parametrize("kind", GENERATORS)
def test_tile_keeps_the_frame_and_the_port_plan(tiles, kind):
    name, path, pins = tiles[kind]
    layout, cell = load(path)
    box = outline(layout, cell)
    print(f"{name}: {box.width() // SITE} sites, {box.width() / 1000:.2f} um by {box.height() / 1000:.2f} um")
    found = problems(name, path, pins, PLAN)
    for problem in found:
        print(f"  {problem}")
    assert not found


@pytest.mark.parametrize("kind", GENERATORS)
def test_gates_are_as_wide_as_the_schematic(tiles, kind):
    name, path, _ = tiles[kind]
    layout, cell = load(path)
    for implant, model in ((NSDM, schematics.NFET), (PSDM, schematics.PFET)):
        drawn, wanted = gate_widths(layout, cell, implant), schematic_widths(name, model)
        print(f"{name}: {model} gates {drawn} nm, schematic {wanted} nm")
        assert sorted(drawn) == sorted(wanted)


@pytest.mark.parametrize("left,right", CHAINS)
def test_chain_shares_clk_and_joins_y_to_a(tiles, left, right):
    metal, width = abutted(tiles[left][1], tiles[right][1])
    print(f"{left} then {right}: {width} nm of met1 tracks")
    for y, what in ((2040, "CLK"), (120, "VGND"), (2600, "VPWR")):
        track = [polygon.bbox() for polygon in metal.each() if polygon.bbox().contains(db.Point(0, y))]
        print(f"  {what} at y {y} nm spans {track}")
        assert track and track[0].left == 0 and track[0].right == width
    junction = outline(*load(tiles[left][1])).width()
    joined = [polygon.bbox() for polygon in metal.each() if polygon.bbox().contains(db.Point(junction, 680))]
    print(f"  Y meets A at x {junction} nm: {joined}")
    assert joined and joined[0].left < junction < joined[0].right


# The checks themselves, on altered copies

def test_shape_one_grid_step_outside_is_found(tiles, tmp_path):
    name, path, pins = tiles["delay_stage"]
    width = outline(*load(path)).width()
    at_edge = added(path, tmp_path / "edge.gds", MET1, (width - 200, 1000, width, 1100))
    past = added(path, tmp_path / "past.gds", MET1, (width - 200, 1000, width + 5, 1100))
    print(f"{name}: met1 to the right edge, and 5 nm past it")
    assert not problems(name, at_edge, pins, PLAN)
    assert any("outside the outline" in problem for problem in problems(name, past, pins, PLAN))


def test_standardc_is_found(tiles, tmp_path):
    name, path, pins = tiles["delay_and"]
    marked = added(path, tmp_path / "marked.gds", STANDARDC, (0, 0, 460, 2720))
    print(f"{name}: areaid.standardc over the first site")
    assert "areaid.standardc (81/4) is drawn" in problems(name, marked, pins, PLAN)


@pytest.mark.parametrize("order", ("narrow first", "narrow last"))
def test_narrow_nfet_is_found_wherever_it_lies(tiles, tmp_path, order):
    name, path, pins = tiles["delay_stage"]

    # Add two nfets right of the outline, 415 nm and 500 nm wide
    narrow = with_nfets(path, tmp_path / "narrow.gds", (415, 500) if order == "narrow first" else (500, 415))
    widths = gate_widths(*load(narrow), NSDM)
    print(f"{name} with two more nfets ({order}): gates {widths} nm")
    assert sorted(widths) == [415, 420, 420, 420, 500]
    found = problems(name, narrow, pins, PLAN)
    assert "an nfet gate is 415 nm wide, under 420 nm" in found
    assert not any("500 nm" in problem or "420 nm wide" in problem for problem in found)


@pytest.mark.parametrize("shift", ((5, 0), (-5, 0), (0, 5), (0, -5)))
def test_port_off_its_place_is_found(tiles, shift):
    name, path, pins = tiles["delay_and"]
    for net in ("A", "Y", "CLK"):
        moved = copy.deepcopy(pins)
        layer, (x0, y0, x1, y1) = moved[net]["shapes"][0]
        moved[net]["shapes"][0] = (layer, (x0 + shift[0], y0 + shift[1], x1 + shift[0], y1 + shift[1]))
        found = problems(name, path, moved, PLAN)
        print(f"{name}: {net} moved by {shift} nm: {found}")
        assert any(f"port {net} has no {layer} shape" in problem for problem in found)


@pytest.mark.parametrize("net,layer", (("A", "met2"), ("CLK", "met2"), ("Y", "li1")))
def test_port_on_another_layer_is_found(tiles, net, layer):
    name, path, pins = tiles["delay_stage"]
    moved = copy.deepcopy(pins)
    moved[net]["shapes"][0] = (layer, moved[net]["shapes"][0][1])
    found = problems(name, path, moved, PLAN)
    print(f"{name}: {net} said to be on {layer}: {found}")
    assert f"port {net} is drawn on {layer}, the plan puts it on met1" in found
    assert any(f"port {net} has no met1 shape" in problem for problem in found)


def test_missing_port_is_found(tiles):
    name, path, pins = tiles["delay_stage"]
    found = problems(name, path, {net: entry for net, entry in pins.items() if net != "CLK"}, PLAN)
    print(f"{name} without CLK: {found}")
    assert any("ports drawn" in problem for problem in found)


def test_missing_label_is_found(tiles, tmp_path):
    name, path, pins = tiles["delay_stage"]
    unlabelled = without_labels(path, tmp_path / "unlabelled.gds", MET1_LABEL, "Y")
    found = problems(name, unlabelled, pins, PLAN)
    print(f"{name} without its Y label: {found}")
    assert found == [f"port Y {pins['Y']['shapes'][0][1]} has no Y label on 68/5"]


@pytest.mark.parametrize("change", ((0, 0, 5, 0), (0, 0, 0, 5), (5, 0, 5, 0)))
def test_outline_off_the_grid_is_found(tiles, tmp_path, change):
    name, path, pins = tiles["delay_stage"]
    found = problems(name, with_outline(path, tmp_path / "outline.gds", change), pins, PLAN)
    print(f"{name} with its outline changed by {change} nm: {found}")
    assert any(problem.startswith("outline") for problem in found)


def test_missing_boundary_fails(tiles, tmp_path):
    name, path, pins = tiles["delay_and"]
    open_outline = without_boundary(path, tmp_path / "open.gds")
    print(f"{name} without a boundary")
    with pytest.raises(ValueError, match="0 boundary shapes"):
        problems(name, open_outline, pins, PLAN)


@pytest.mark.parametrize("path", (GARBLED, MISSING))
def test_unreadable_layout_fails(path):
    print(f"reading {path.name}")
    with pytest.raises(ValueError, match="KLayout can't read it"):
        load(path)

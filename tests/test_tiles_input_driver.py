"""Input driver tile layout"""

import copy

import pytest

from tile_checks import (CLOCK_X, GARBLED, METALS, MISSING, NSDM, PSDM, SITE, STANDARDC, added, gate_widths, load,
                         outline, problems, schematic_widths, with_nfets, with_outline, without_boundary,
                         without_labels, written)
from uplatile.pla import tiles as schematics
from uplatile.tiles.input_driver import input_driver

# Port plan in nm
PLAN = {"D": [("met2", "left", 1360)], "CLK": [("met2", "through", CLOCK_X)],
        "LIT_T": [("met1", "right", 680)], "LIT_C": [("met1", "right", 2040)]}


@pytest.fixture(scope="module")
def tile(tmp_path_factory):
    made = written(input_driver(), tmp_path_factory.mktemp("tiles_input_driver"))
    print(f"wrote {made[1].name}")
    return made


# Drawn tile

def test_tile_keeps_the_frame_and_the_port_plan(tile):
    name, path, pins = tile
    layout, cell = load(path)
    box = outline(layout, cell)
    print(f"{name}: {box.width() // SITE} sites, {box.width() / 1000:.2f} um by {box.height() / 1000:.2f} um")
    found = problems(name, path, pins, PLAN)
    for problem in found:
        print(f"  {problem}")
    assert not found


def test_gates_are_as_wide_as_the_schematic(tile):
    name, path, _ = tile
    layout, cell = load(path)
    for implant, model in ((NSDM, schematics.NFET), (PSDM, schematics.PFET)):
        drawn, wanted = gate_widths(layout, cell, implant), schematic_widths(name, model)
        print(f"{name}: {model} gates {drawn} nm, schematic {wanted} nm")
        assert sorted(drawn) == sorted(wanted)


# The checks themselves, on altered copies

def test_shape_one_grid_step_outside_is_found(tile, tmp_path):
    name, path, pins = tile
    width = outline(*load(path)).width()
    at_edge = added(path, tmp_path / "edge.gds", METALS["met2"][0], (width - 200, 1800, width, 1940))
    past = added(path, tmp_path / "past.gds", METALS["met2"][0], (width - 200, 1800, width + 5, 1940))
    print(f"{name}: met2 to the right edge, and 5 nm past it")
    assert not problems(name, at_edge, pins, PLAN)
    assert any("outside the outline" in problem for problem in problems(name, past, pins, PLAN))


def test_standardc_is_found(tile, tmp_path):
    name, path, pins = tile
    marked = added(path, tmp_path / "marked.gds", STANDARDC, (0, 0, 460, 2720))
    print(f"{name}: areaid.standardc over the first site")
    assert "areaid.standardc (81/4) is drawn" in problems(name, marked, pins, PLAN)


@pytest.mark.parametrize("order", ("narrow first", "narrow last"))
def test_narrow_nfet_is_found_wherever_it_lies(tile, tmp_path, order):
    name, path, pins = tile

    # Add two nfets right of the outline, 415 nm and 500 nm wide
    narrow = with_nfets(path, tmp_path / "narrow.gds", (415, 500) if order == "narrow first" else (500, 415))
    widths = gate_widths(*load(narrow), NSDM)
    print(f"{name} with two more nfets ({order}): gates {widths} nm")
    assert sorted(widths) == [415] + [420] * 7 + [500]
    found = problems(name, narrow, pins, PLAN)
    assert "an nfet gate is 415 nm wide, under 420 nm" in found
    assert not any("500 nm" in problem or "420 nm wide" in problem for problem in found)


@pytest.mark.parametrize("shift", ((5, 0), (-5, 0), (0, 5), (0, -5)))
def test_port_off_its_place_is_found(tile, shift):
    name, path, pins = tile
    for net in PLAN:
        moved = copy.deepcopy(pins)
        layer, (x0, y0, x1, y1) = moved[net]["shapes"][0]
        moved[net]["shapes"][0] = (layer, (x0 + shift[0], y0 + shift[1], x1 + shift[0], y1 + shift[1]))
        found = problems(name, path, moved, PLAN)
        print(f"{name}: {net} moved by {shift} nm: {found}")
        assert any(f"port {net} has no {layer} shape" in problem for problem in found)


@pytest.mark.parametrize("net,layer", (("D", "met1"), ("LIT_T", "met2")))
def test_port_on_the_wrong_metal_is_found(tile, net, layer):
    name, path, pins = tile
    moved = copy.deepcopy(pins)
    moved[net]["shapes"][0] = (layer, moved[net]["shapes"][0][1])
    found = problems(name, path, moved, PLAN)
    print(f"{name}: {net} said to be on {layer}: {found}")
    assert any(f"port {net} has no" in problem for problem in found)


def test_missing_port_is_found(tile):
    name, path, pins = tile
    found = problems(name, path, {net: entry for net, entry in pins.items() if net != "LIT_C"}, PLAN)
    print(f"{name} without LIT_C: {found}")
    assert any("ports drawn" in problem for problem in found)


def test_missing_label_is_found(tile, tmp_path):
    name, path, pins = tile
    unlabelled = without_labels(path, tmp_path / "unlabelled.gds", METALS["met2"][2], "D")
    found = problems(name, unlabelled, pins, PLAN)
    print(f"{name} without its D label: {found}")
    assert found == [f"port D {pins['D']['shapes'][0][1]} has no D label on 69/5"]


@pytest.mark.parametrize("change", ((0, 0, 5, 0), (0, 0, 0, 5), (5, 0, 5, 0)))
def test_outline_off_the_grid_is_found(tile, tmp_path, change):
    name, path, pins = tile
    found = problems(name, with_outline(path, tmp_path / "outline.gds", change), pins, PLAN)
    print(f"{name} with its outline changed by {change} nm: {found}")
    assert any(problem.startswith("outline") for problem in found)


def test_missing_boundary_fails(tile, tmp_path):
    name, path, pins = tile
    open_outline = without_boundary(path, tmp_path / "open.gds")
    print(f"{name} without a boundary")
    with pytest.raises(ValueError, match="0 boundary shapes"):
        problems(name, open_outline, pins, PLAN)


@pytest.mark.parametrize("path", (GARBLED, MISSING))
def test_unreadable_layout_fails(path):
    print(f"reading {path.name}")
    with pytest.raises(ValueError, match="KLayout can't read it"):
        load(path)

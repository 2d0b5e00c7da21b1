"""Checks that every logic tile shares"""

import copy

import pytest

from tile_checks import (GARBLED, HEIGHT, METALS, MISSING, NSDM, RAILS, SITE, STANDARDC, TILES, added, drawn_once,
                         gate_widths, labelled, load, outline, plan, problems, schematic_widths, with_nfets,
                         with_outline, without_boundary, without_labels)
from uplatile.pla import tiles as schematics

# Every tile of tile_checks.TILES, named without the prefix
EVERY_TILE = pytest.mark.parametrize("name", list(TILES), ids=[name.removeprefix(schematics.PREFIX) for name in TILES])

# Edges of the outline
EDGES = ("left", "right", "bottom", "top")

# Layers that a port could be said to lie on
PORT_LAYERS = ("li1", "met1", "met2")

# Steps of one port shape, in nm
SHIFTS = ((5, 0), (-5, 0), (0, 5), (0, -5))

# Outline changes of left, bottom, right and top in nm, and what each breaks
CHANGES = {(0, 0, 5, 0): "nm wide is not a whole number of", (0, 0, 0, 5): "is not 2720 nm tall from the origin",
           (5, 0, 5, 0): "is not 2720 nm tall from the origin"}


@pytest.fixture(scope="module")
def tiles(tmp_path_factory):
    return {name: drawn_once(name, tmp_path_factory) for name in TILES}


# Helpers

def at_edge(edge, width, past):
    """A 200 nm by 100 nm box that reaches one edge of the outline, or runs past nm beyond it."""
    x = width // 2 - 100
    return {"left": (-past, 1000, 200, 1100), "right": (width - 200, 1000, width + past, 1100),
            "bottom": (x, -past, x + 200, 100), "top": (x, HEIGHT - 100, x + 200, HEIGHT + past)}[edge]


def point_at_edge(edge, width, past):
    """A point on one edge of the outline, or past nm beyond it."""
    return {"left": (-past, 1050), "right": (width + past, 1050), "bottom": (width // 2, -past),
            "top": (width // 2, HEIGHT + past)}[edge]


def shapes_of(pins):
    """(net, index, layer, box) of every port shape."""
    return [(net, index, layer, box)
            for net, entry in pins.items() for index, (layer, box) in enumerate(entry["shapes"])]


def planned_layers(name, net):
    """The layers that the plan puts a port on."""
    if net in RAILS:
        return ["met1"]
    return sorted({layer for layer, _, _ in plan(name)[net]})


# Drawn tiles

@EVERY_TILE
def test_tile_keeps_the_frame_and_the_port_plan(tiles, name):
    drawn_name, path, pins = tiles[name]
    layout, cell = load(path)
    box = outline(layout, cell)
    print(f"{drawn_name}: {box.width() // SITE} sites, {box.width() / 1000:.2f} um by {box.height() / 1000:.2f} um")
    assert drawn_name == name
    found = problems(name, path, pins, plan(name))
    for problem in found:
        print(f"  {problem}")
    assert not found


# The checks themselves, on altered copies

@EVERY_TILE
@pytest.mark.parametrize("edge", EDGES)
def test_shape_one_grid_step_outside_is_found(tiles, tmp_path, name, edge):
    _, path, pins = tiles[name]
    width = outline(*load(path)).width()

    # Add a box of met1 and one of met2 at the edge, and in a second copy 5 nm past it
    inside, past = path, path
    for metal in ("met1", "met2"):
        inside = added(inside, tmp_path / f"edge_{metal}.gds", METALS[metal][0], at_edge(edge, width, 0))
        past = added(past, tmp_path / f"past_{metal}.gds", METALS[metal][0], at_edge(edge, width, 5))
    found = problems(name, past, pins, plan(name))
    print(f"{name}: met1 and met2 to the {edge} edge, and 5 nm past it: {found}")
    assert not problems(name, inside, pins, plan(name))
    assert len(found) == 2
    for problem, (layer, datatype) in zip(found, (METALS["met1"][0], METALS["met2"][0])):
        assert problem.startswith(f"layer {layer}/{datatype} reaches") and "outside the outline" in problem


@EVERY_TILE
def test_label_one_grid_step_outside_is_found(tiles, tmp_path, name):
    _, path, pins = tiles[name]
    width = outline(*load(path)).width()
    label = METALS["met1"][2]

    # Add a VGND label on each edge, and in a second copy 5 nm past each edge
    inside, past = path, path
    for edge in EDGES:
        inside = labelled(inside, tmp_path / f"edge_{edge}.gds", label, "VGND", point_at_edge(edge, width, 0))
        past = labelled(past, tmp_path / f"past_{edge}.gds", label, "VGND", point_at_edge(edge, width, 5))
    found = problems(name, past, pins, plan(name))
    print(f"{name}: a VGND label on each edge, and 5 nm past each: {found}")
    assert not problems(name, inside, pins, plan(name))
    points = [point_at_edge(edge, width, 5) for edge in EDGES]
    assert sorted(found) == sorted(f"label VGND at {x},{y} lies outside the outline" for x, y in points)


@EVERY_TILE
def test_standardc_is_found(tiles, tmp_path, name):
    _, path, pins = tiles[name]
    marked = added(path, tmp_path / "marked.gds", STANDARDC, (0, 0, SITE, HEIGHT))
    found = problems(name, marked, pins, plan(name))
    print(f"{name}: areaid.standardc over the first site: {found}")
    assert found == ["areaid.standardc (81/4) is drawn"]


@EVERY_TILE
@pytest.mark.parametrize("order", ("narrow first", "narrow last"))
def test_narrow_nfet_is_found_wherever_it_lies(tiles, tmp_path, name, order):
    _, path, pins = tiles[name]
    own = gate_widths(*load(path), NSDM)
    assert sorted(own) == sorted(schematic_widths(name, schematics.NFET))

    # Add two nfets right of the outline, 415 nm and 500 nm wide
    more = (415, 500) if order == "narrow first" else (500, 415)
    narrow = with_nfets(path, tmp_path / "narrow.gds", more)
    widths = gate_widths(*load(narrow), NSDM)
    print(f"{name} with two more nfets ({order}): gates {widths} nm")
    assert widths == own + list(more)
    found = problems(name, narrow, pins, plan(name))
    assert [problem for problem in found if "wide, under" in problem] == ["an nfet gate is 415 nm wide, under 420 nm"]
    assert not any("500 nm" in problem or "420 nm wide" in problem for problem in found)
    assert f"{len(own) + 2} gates of {schematics.NFET} drawn, the schematic has {len(own)}" in found


@EVERY_TILE
@pytest.mark.parametrize("shift", SHIFTS, ids=[f"{x}_{y}" for x, y in SHIFTS])
def test_port_off_its_place_is_found(tiles, name, shift):
    _, path, pins = tiles[name]
    for net, index, layer, (x0, y0, x1, y1) in shapes_of(pins):
        moved = copy.deepcopy(pins)
        moved[net]["shapes"][index] = (layer, (x0 + shift[0], y0 + shift[1], x1 + shift[0], y1 + shift[1]))
        found = problems(name, path, moved, plan(name))
        print(f"{name}: {net} {layer} moved by {shift} nm: {found}")
        assert any(f"port {net} has no {layer} shape" in problem for problem in found)


@EVERY_TILE
def test_port_on_another_layer_is_found(tiles, name):
    _, path, pins = tiles[name]
    for net, index, drawn_layer, box in shapes_of(pins):
        for layer in PORT_LAYERS:
            if layer == drawn_layer:
                continue
            moved = copy.deepcopy(pins)
            moved[net]["shapes"][index] = (layer, box)
            found = problems(name, path, moved, plan(name))
            print(f"{name}: {net} {drawn_layer} said to be on {layer}: {found}")
            assert any(f"port {net} has no {drawn_layer} shape" in problem for problem in found)
            planned = planned_layers(name, net)
            if layer not in planned:
                assert f"port {net} is drawn on {layer}, the plan puts it on {' and '.join(planned)}" in found


@EVERY_TILE
def test_missing_port_is_found(tiles, name):
    _, path, pins = tiles[name]
    ports = schematics.ports(name)
    for net in ports:
        kept = {other: entry for other, entry in pins.items() if other != net}
        found = problems(name, path, kept, plan(name))
        print(f"{name} without {net}: {found}")
        assert f"ports drawn {sorted(kept)}, the schematic has {sorted(ports)}" in found
        assert f"port {net} has 0 shapes, the plan {len(pins[net]['shapes'])}" in found


@EVERY_TILE
def test_missing_label_is_found(tiles, tmp_path, name):
    _, path, pins = tiles[name]
    for net, _, layer, _ in shapes_of(pins):
        label = METALS[layer][2]
        unlabelled = without_labels(path, tmp_path / "unlabelled.gds", label, net)
        found = problems(name, unlabelled, pins, plan(name))
        print(f"{name} without its {net} label on {layer}: {found}")
        assert found == [f"port {net} {box} has no {net} label on {label[0]}/{label[1]}"
                         for box_layer, box in pins[net]["shapes"] if box_layer == layer]


@EVERY_TILE
def test_layer_without_labels_is_found(tiles, tmp_path, name):
    _, path, pins = tiles[name]
    for layer in sorted({layer for _, _, layer, _ in shapes_of(pins)}):
        label = METALS[layer][2]
        unlabelled = without_labels(path, tmp_path / "unlabelled.gds", label)
        found = problems(name, unlabelled, pins, plan(name))
        print(f"{name} without any label on {layer}: {found}")
        assert found == [f"port {net} {box} has no {net} label on {label[0]}/{label[1]}"
                         for net in schematics.ports(name) for box_layer, box in pins[net]["shapes"]
                         if box_layer == layer]


@EVERY_TILE
@pytest.mark.parametrize("change", CHANGES, ids=["wider", "taller", "moved"])
def test_outline_off_the_grid_is_found(tiles, tmp_path, name, change):
    _, path, pins = tiles[name]
    found = problems(name, with_outline(path, tmp_path / "outline.gds", change), pins, plan(name))
    print(f"{name} with its outline changed by {change} nm: {found}")
    assert any(problem.startswith("outline") and CHANGES[change] in problem for problem in found)


@EVERY_TILE
def test_missing_boundary_fails(tiles, tmp_path, name):
    _, path, pins = tiles[name]
    open_outline = without_boundary(path, tmp_path / "open.gds")
    print(f"{name} without a boundary")
    with pytest.raises(ValueError, match="0 boundary shapes"):
        problems(name, open_outline, pins, plan(name))


@pytest.mark.parametrize("path", (GARBLED, MISSING), ids=("garbled", "missing"))
def test_unreadable_layout_fails(path):
    print(f"reading {path.name}")
    with pytest.raises(ValueError, match="KLayout can't read it"):
        load(path)

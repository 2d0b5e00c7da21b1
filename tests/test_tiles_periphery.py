"""Periphery tile, tap and clock turn layouts"""

import copy

import klayout.db as db
import pytest

from tile_checks import (GARBLED, HEIGHT, METALS, NSDM, RAILS, SITE, STANDARDC, added, gate_widths, load, outline,
                         placed, region, schematic_widths, written)
from uplatile.pla import tiles as schematics
from uplatile.tiles import periphery, taps

# Port plans in nm, spelled out here so that a changed constant in the generators shows: each shape as
# (layer, place, at). A "top" shape rises on met2 at x = at to the top edge.
LANES = {"LANE_LOW": [("met1", "across", 680)], "LANE_HIGH": [("met1", "across", 2040)]}
PLANS = {
    "uplatile_pla__precharge_row": {"LINE": [("met1", "across", 680)], "FOOT": [("met1", "left", 2040)],
                                    "CLK": [("met2", "through", 1150)]},
    "uplatile_pla__or_keeper": {"SUM": [("met1", "across", 680)]},
    "uplatile_pla__tap_2": {},
    "uplatile_pla__tap_2_lanes": LANES,
    "uplatile_pla__tap_7_lanes": LANES,
    "uplatile_pla__clock_turn": {"CLK_OR": [("met1", "left", 680), ("met2", "top", 230)]},
}
GENERATORS = {
    "uplatile_pla__precharge_row": periphery.precharge_row,
    "uplatile_pla__or_keeper": periphery.or_keeper,
    "uplatile_pla__tap_2": lambda: taps.tap(2),
    "uplatile_pla__tap_2_lanes": lambda: taps.tap(2, lanes=True),
    "uplatile_pla__tap_7_lanes": lambda: taps.tap(7, lanes=True),
    "uplatile_pla__clock_turn": taps.clock_turn,
}

# Tiles with devices, and the wire tiles that carry the power via stacks
DEVICES = ("uplatile_pla__precharge_row", "uplatile_pla__or_keeper")
STACKED = ("uplatile_pla__tap_2", "uplatile_pla__tap_2_lanes", "uplatile_pla__tap_7_lanes", "uplatile_pla__clock_turn")

# Figures in nm
LINE_WIDTH = 200
NARROWEST_NFET = 420
PAD_MARGIN = 240        # met2 pads from the side edges: the met2 spacing and half a plane tile's line
MET1_SPACE = 140

# GDS layers
DIFF, POLY = (65, 20), (66, 20)
VIA, VIA2, MET3 = (68, 44), (69, 44), (70, 20)
MET1, MET2 = METALS["met1"][0], METALS["met2"][0]

EVERY_TILE = pytest.mark.parametrize("name", list(GENERATORS), ids=[name.removeprefix(schematics.PREFIX)
                                                                    for name in GENERATORS])
STACK_TILES = pytest.mark.parametrize("name", STACKED, ids=[name.removeprefix(schematics.PREFIX) for name in STACKED])


@pytest.fixture(scope="module")
def tiles(tmp_path_factory):
    folder = tmp_path_factory.mktemp("periphery")
    drawn = {}
    for name, make in GENERATORS.items():
        drawn[name] = written(make(), folder)
        print(f"wrote {drawn[name][1].name}")
    return drawn


# Checks

def in_place(place, at, box, edges):
    """Whether a port shape lies where the plan puts it, and is a lane or line of the planned width."""
    x0, y0, x1, y1 = box
    if place == "top":
        return y1 == edges.top and x0 + x1 == 2 * at and x1 - x0 == LINE_WIDTH
    wide = x1 - x0 if place == "through" else y1 - y0
    return placed(place, at, box, edges) and wide == LINE_WIDTH


def problems(path, pins, plan):
    """What a tile's GDS and pins break of the frame and its port plan, as sentences."""
    found = []
    layout, cell = load(path)
    box = outline(layout, cell)

    # Outline
    if box.left != 0 or box.bottom != 0 or box.height() != HEIGHT:
        found.append(f"outline {box} is not {HEIGHT} nm tall from the origin")
    if box.width() % SITE:
        found.append(f"outline {box.width()} nm wide is not a whole number of {SITE} nm sites")

    # Shapes and labels outside the outline, and areaid.standardc
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        extent = db.Region(cell.begin_shapes_rec(index)).bbox()
        if not extent.empty() and not extent.inside(box):
            found.append(f"layer {info.layer}/{info.datatype} reaches {extent}, outside the outline {box}")
        for text in db.Texts(cell.begin_shapes_rec(index)).each():
            if not box.contains(text.position()):
                found.append(f"label {text.string} at {text.position()} lies outside the outline")
    if not region(layout, cell, STANDARDC).is_empty():
        found.append("areaid.standardc (81/4) is drawn")

    # Narrowest nfet
    for width in gate_widths(layout, cell, NSDM):
        if width < NARROWEST_NFET:
            found.append(f"an nfet gate is {width} nm wide, under {NARROWEST_NFET} nm")

    # Ports: the rails and the plan's shapes, each on metal and pin layers with its label
    plan = {net: [("met1", "band", band)] for net, band in RAILS.items()} | plan
    if sorted(pins) != sorted(plan):
        found.append(f"ports drawn {sorted(pins)}, the plan has {sorted(plan)}")
    for net, shapes in plan.items():
        drawn = pins.get(net, {"shapes": []})["shapes"]
        if len(drawn) != len(shapes):
            found.append(f"port {net} has {len(drawn)} shapes, the plan {len(shapes)}")
        for layer, place, at in shapes:
            if place == "band":
                fits = [shape for shape_layer, shape in drawn
                        if shape_layer == layer and shape == (0, at[0], box.right, at[1])]
            else:
                fits = [shape for shape_layer, shape in drawn
                        if shape_layer == layer and in_place(place, at, shape, box)]
            if not fits:
                found.append(f"port {net} has no {layer} shape at the plan's {place} {at}")
        for layer, shape in drawn:
            metal, pin, label = METALS[layer]
            area = db.Region(db.Box(*shape))
            for drawn_layer in (metal, pin):
                if not (area - region(layout, cell, drawn_layer)).is_empty():
                    found.append(f"port {net} {shape} is not drawn on {drawn_layer[0]}/{drawn_layer[1]}")
            texts = db.Texts(cell.begin_shapes_rec(layout.layer(*label)))
            if not any(text.string == net and db.Box(*shape).contains(text.position()) for text in texts.each()):
                found.append(f"port {net} {shape} has no {net} label on {label[0]}/{label[1]}")
    return found


def stack_problems(path):
    """What a wire tile breaks of the power via stacks, as sentences.

    Each rail carries one stack at the middle of the width: a via2 over the rail's met1, on met2 and met3 that cover
    it, and a via under that met2 on the rail. The stacks' met2 keeps PAD_MARGIN from the side edges."""
    found = []
    layout, cell = load(path)
    box = outline(layout, cell)
    met1, met2, met3 = (region(layout, cell, layer) for layer in (MET1, MET2, MET3))
    vias, cuts = region(layout, cell, VIA), region(layout, cell, VIA2)
    for net, (low, high) in RAILS.items():
        rail = db.Region(db.Box(0, low, box.right, high)) & met1
        over = cuts & db.Region(db.Box(0, low, box.right, high))
        if over.count() != 1:
            found.append(f"{over.count()} via2 over the {net} rail, expected one")
            continue
        cut = over.bbox()
        if cut.center().x != box.center().x:
            found.append(f"the {net} via2 is centred at x {cut.center().x}, the tile at {box.center().x}")
        if not (db.Region(cut) - rail).is_empty():
            found.append(f"the {net} via2 {cut} is not over the rail's met1")
        for name, metal in (("met2", met2), ("met3", met3)):
            if not (db.Region(cut) - metal).is_empty():
                found.append(f"the {net} via2 {cut} is not covered by {name}")
        pad = met2.interacting(db.Region(cut))
        under = vias & pad & rail
        if under.is_empty():
            found.append(f"no via joins the {net} rail to the met2 under its via2")
        if not pad.is_empty() and (pad.bbox().left < PAD_MARGIN or pad.bbox().right > box.right - PAD_MARGIN):
            found.append(f"the {net} met2 pad {pad.bbox()} lies within {PAD_MARGIN} nm of a side edge")
    stray = cuts - cuts.interacting(db.Region(db.Box(0, 0, box.right, RAILS["VGND"][1])))
    stray -= stray.interacting(db.Region(db.Box(0, RAILS["VPWR"][0], box.right, box.top)))
    if not stray.is_empty():
        found.append(f"{stray.count()} via2 off the rails")
    return found


def beside_clk_lane(path):
    """Met1 within the met1 spacing of the left edge beside the delay chain's CLK lane, which ends there."""
    layout, cell = load(path)
    reach = LINE_WIDTH // 2 + MET1_SPACE
    return region(layout, cell, MET1) & db.Region(db.Box(0, 2040 - reach, MET1_SPACE, 2040 + reach))


def shifted(pins, net, index, step):
    """A copy of the pins with one shape moved by step in nm."""
    moved = copy.deepcopy(pins)
    layer, (x0, y0, x1, y1) = moved[net]["shapes"][index]
    moved[net]["shapes"][index] = (layer, (x0 + step[0], y0 + step[1], x1 + step[0], y1 + step[1]))
    return moved


# Drawn tiles

@EVERY_TILE
def test_tile_keeps_the_frame_and_the_port_plan(tiles, name):
    drawn_name, path, pins = tiles[name]
    box = outline(*load(path))
    print(f"{drawn_name}: {box.width() // SITE} sites, {box.width() / 1000:.2f} um by {box.height() / 1000:.2f} um")
    found = problems(path, pins, PLANS[name])
    for problem in found:
        print(f"  {problem}")
    assert drawn_name == name
    assert not found


@pytest.mark.parametrize("name", DEVICES, ids=[name.removeprefix(schematics.PREFIX) for name in DEVICES])
def test_nfets_are_the_schematic_s(tiles, name):
    _, path, _ = tiles[name]
    drawn, wanted = gate_widths(*load(path), NSDM), schematic_widths(name, schematics.NFET)
    print(f"{name}: nfet gates {drawn} nm, schematic {wanted} nm")
    assert sorted(drawn) == sorted(wanted)
    assert min(drawn) >= NARROWEST_NFET


@STACK_TILES
def test_wire_tile_has_no_device_and_its_stacks_sit_on_the_rails(tiles, name):
    _, path, _ = tiles[name]
    layout, cell = load(path)
    found = stack_problems(path)
    poly, diff = region(layout, cell, POLY), region(layout, cell, DIFF)
    print(f"{name}: {poly.count()} poly shapes, {diff.count()} diffusion shapes, stacks: {found}")
    assert poly.is_empty() and diff.is_empty()
    assert not found


def test_clock_turn_keeps_the_chain_s_clk_lane_clear(tiles):
    _, path, _ = tiles["uplatile_pla__clock_turn"]
    near = beside_clk_lane(path)
    print(f"clock turn: met1 within {MET1_SPACE} nm of the left edge beside the CLK lane: {list(near.each())}")
    assert near.is_empty()


@pytest.mark.parametrize("sites", (1, 2.5, 2.0, True))
def test_tap_takes_whole_sites_from_two(sites):
    print(f"tap({sites!r}) must be refused")
    with pytest.raises(schematics.TileError):
        taps.tap(sites)


# The checks themselves, on altered copies

@EVERY_TILE
def test_port_off_its_place_is_found(tiles, name):
    _, path, pins = tiles[name]
    for net in PLANS[name]:
        for index in range(len(pins[net]["shapes"])):
            for step in ((5, 0), (0, 5)):
                found = problems(path, shifted(pins, net, index, step), PLANS[name])
                print(f"{name}: {net} shape {index} moved by {step} nm: {found}")
                assert any(f"port {net} has no" in problem for problem in found)


@pytest.mark.parametrize("past,outside", ((0, False), (5, True)))
def test_met3_past_the_top_edge_is_found(tiles, tmp_path, past, outside):
    _, path, pins = tiles["uplatile_pla__tap_2"]
    box = outline(*load(path))
    grown = added(path, tmp_path / "grown.gds", MET3, (300, HEIGHT - 420, 620, HEIGHT + past))
    found = problems(grown, pins, PLANS["uplatile_pla__tap_2"])
    print(f"tap_2 with met3 {past} nm past its top edge {box.top}: {found}")
    assert bool(found) == outside


@pytest.mark.parametrize("left", (PAD_MARGIN - 5, PAD_MARGIN))
def test_met2_pad_near_a_side_edge_is_found(tiles, tmp_path, left):
    _, path, _ = tiles["uplatile_pla__tap_2"]
    widened = added(path, tmp_path / "widened.gds", MET2, (left, 0, 460, 200))
    found = stack_problems(widened)
    print(f"tap_2 with its VGND met2 pad from x {left} nm: {found}")
    assert bool(found) == (left < PAD_MARGIN)


@pytest.mark.parametrize("y", (1300, 2500))
def test_via2_off_the_rails_is_found(tiles, tmp_path, y):
    _, path, _ = tiles["uplatile_pla__tap_2_lanes"]
    extra = added(path, tmp_path / "extra.gds", VIA2, (100, y, 300, y + 200))
    found = stack_problems(extra)
    print(f"tap_2_lanes with one more via2 at y {y} nm: {found}")
    assert found == (["1 via2 off the rails"] if y == 1300 else ["2 via2 over the VPWR rail, expected one"])


def test_met1_beside_the_clk_lane_is_found(tiles, tmp_path):
    _, path, _ = tiles["uplatile_pla__clock_turn"]
    for left, found in ((MET1_SPACE, False), (MET1_SPACE - 5, True)):
        stub = added(path, tmp_path / "stub.gds", MET1, (left, 1940, left + 200, 2140))
        near = beside_clk_lane(stub)
        print(f"clock turn with met1 from x {left} nm beside the CLK lane: {near.count()} shapes within reach")
        assert near.is_empty() != found


def test_garbled_layout_is_refused():
    print(f"{GARBLED.name} must be refused")
    with pytest.raises(ValueError):
        stack_problems(GARBLED)

"""Crosspoint tile layouts"""

import copy

import klayout.db as db
import pytest

from tile_checks import (DIFF, DRAWN, GARBLED, METALS, MISSING, NSDM, POLY, STANDARDC, added, gate_widths,
                         load, outline, placed, region, with_nfets, written)
from uplatile.pla import tiles as schematics
from uplatile.tiles import crosspoints

# Plan of the plane tiles in nm (doc/pla.md, "Macro floorplan"), spelled out here so that a changed constant in the
# generators shows. Column tiles are 4 sites wide.
SITE = 460
WIDTH = 4 * SITE
LINE = 200
GATE = (420, 150)

# By kind: height, each signal port as (layer, place, at), and the least diffusion margin from the sides and from the
# top and bottom edges
PLANS = {
    "and": {"height": 1360, "ports": {"LIT": ("met1", "across", 680), "PROD": ("met2", "through", 230),
                                      "FOOT": ("met2", "through", 1150)},
            "margins": (340, 140)},
    "or": {"height": 2720, "ports": {"SUM": ("met1", "across", 680), "FOOT": ("met1", "across", 2040),
                                     "PROD_BUF": ("met2", "through", 690)},
           "margins": (340, 340)},
}

GENERATORS = {"and_present": crosspoints.and_present, "and_empty": crosspoints.and_empty,
              "or_present": crosspoints.or_present, "or_empty": crosspoints.or_empty}
KINDS = ("and", "or")

# Layers that the two variants draw alike
WIRES = {"met1": METALS["met1"][0], "met2": METALS["met2"][0], "nsdm": NSDM}


@pytest.fixture(scope="module")
def tiles(tmp_path_factory):
    """The four tiles as written, each drawn once in the session, since gdsfactory refuses a second cell of one name."""
    folder = tmp_path_factory.getbasetemp() / "tiles"
    folder.mkdir(exist_ok=True)
    drawn = {}
    for key, generator in GENERATORS.items():
        name = schematics.name(key)
        if name not in DRAWN:
            DRAWN[name] = written(generator(), folder)
            print(f"wrote {DRAWN[name][1].name}")
        drawn[key] = DRAWN[name]
    return drawn


# Checks

def outline_problems(box, kind):
    """What the outline breaks of the plan, as sentences."""
    height = PLANS[kind]["height"]
    if box.left != 0 or box.bottom != 0 or box.width() != WIDTH or box.height() != height:
        return [f"outline {box} is not {WIDTH} nm by {height} nm from the origin"]
    return []


def port_problems(name, path, pins, kind):
    """What the signal ports break of the plan: one shape each, LINE wide, on its layer and place, drawn, pinned and
    labelled. VGND is the nfet's body only and has no shape."""
    found = []
    layout, cell = load(path)
    box = outline(layout, cell)
    plan = PLANS[kind]["ports"]
    signals = [net for net in schematics.ports(name) if net != "VGND"]
    if sorted(pins) != sorted(signals):
        found.append(f"ports drawn {sorted(pins)}, the plan has {sorted(signals)}")
    for net in signals:
        shapes = pins.get(net, {"shapes": []})["shapes"]
        layer, place, at = plan[net]
        if len(shapes) != 1:
            found.append(f"port {net} has {len(shapes)} shapes, the plan one")
            continue
        drawn_layer, (x0, y0, x1, y1) = shapes[0]
        across = y1 - y0 if place == "across" else x1 - x0
        if drawn_layer != layer or not placed(place, at, (x0, y0, x1, y1), box) or across != LINE:
            found.append(f"port {net} is {drawn_layer} {(x0, y0, x1, y1)}, the plan {layer} {place} at {at}, "
                         f"{LINE} wide")
            continue
        metal, pin, label = METALS[layer]
        area = db.Region(db.Box(x0, y0, x1, y1))
        for drawn in (metal, pin):
            if not (area - region(layout, cell, drawn)).is_empty():
                found.append(f"port {net} is not drawn on {drawn[0]}/{drawn[1]}")
        index = layout.find_layer(*label)
        texts = db.Texts(cell.begin_shapes_rec(index)) if index is not None else db.Texts()
        if not any(text.string == net and area.bbox().contains(text.position()) for text in texts.each()):
            found.append(f"port {net} has no label on {label[0]}/{label[1]}")
    return found


def stray_problems(path):
    """Shapes and labels outside the outline, and areaid.standardc."""
    found = []
    layout, cell = load(path)
    box = outline(layout, cell)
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
    return found


def wire_problems(present, empty):
    """Layers on which the present and the empty variant differ."""
    found = []
    for name, layer in WIRES.items():
        difference = region(*load(present), layer) ^ region(*load(empty), layer)
        if not difference.is_empty():
            found.append(f"{name} differs over {difference.area() / 1e6:.4f} um2")
    return found


def gates(path):
    """(width, length) in nm of each gate of poly over diffusion in nsdm, from the left."""
    layout, cell = load(path)
    shapes = region(layout, cell, POLY) & region(layout, cell, DIFF) & region(layout, cell, NSDM)
    widths = gate_widths(layout, cell, NSDM)
    areas = [polygon.area() for polygon in sorted(shapes.each(), key=lambda polygon: polygon.bbox().left)]
    return [(width, area // width) for width, area in zip(widths, areas)]


def margin_problems(diffusion, box, kind):
    """Diffusion closer to an edge than the plan's margins, as sentences. A tile with a device has diffusion, so none
    at all is a problem too."""
    if diffusion.is_empty():
        return ["no diffusion to check"]
    sides, ends = PLANS[kind]["margins"]
    found = []
    for polygon in diffusion.each():
        shape = polygon.bbox()
        gaps = {"left": (shape.left - box.left, sides), "right": (box.right - shape.right, sides),
                "bottom": (shape.bottom - box.bottom, ends), "top": (box.top - shape.top, ends)}
        for edge, (gap, least) in gaps.items():
            if gap < least:
                found.append(f"diffusion {shape} is {gap} nm from the {edge} edge, under {least} nm")
    return found


# Drawn tiles

@pytest.mark.parametrize("key", GENERATORS)
def test_outline_ports_and_strays(tiles, key):
    name, path, pins = tiles[key]
    kind = key.split("_")[0]
    box = outline(*load(path))
    found = outline_problems(box, kind) + port_problems(name, path, pins, kind) + stray_problems(path)
    print(f"{name}: {box.width() / 1000} um by {box.height() / 1000} um, ports {sorted(pins)}: {found}")
    assert not found


@pytest.mark.parametrize("kind", KINDS)
def test_variants_share_their_wires(tiles, kind):
    present, empty = tiles[f"{kind}_present"], tiles[f"{kind}_empty"]
    found = wire_problems(present[1], empty[1])
    print(f"{present[0]} and {empty[0]} on {', '.join(WIRES)}: {found}")
    assert not found
    assert present[2] == empty[2]


@pytest.mark.parametrize("kind", KINDS)
def test_one_gate_in_the_present_variant_only(tiles, kind):
    present, empty = gates(tiles[f"{kind}_present"][1]), gates(tiles[f"{kind}_empty"][1])
    layout, cell = load(tiles[f"{kind}_empty"][1])
    print(f"{kind}: gates {present} nm present, {empty} empty")
    assert present == [GATE]
    assert empty == []
    assert region(layout, cell, DIFF).is_empty() and region(layout, cell, POLY).is_empty()


@pytest.mark.parametrize("kind", KINDS)
def test_diffusion_keeps_its_margins(tiles, kind):
    layout, cell = load(tiles[f"{kind}_present"][1])
    found = margin_problems(region(layout, cell, DIFF), outline(layout, cell), kind)
    print(f"{kind}_present: diffusion {region(layout, cell, DIFF).bbox()}: {found}")
    assert not found


# The checks themselves, on altered copies

@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("edge", ("left", "right", "bottom", "top"))
def test_diffusion_one_grid_step_too_close_is_found(kind, edge):
    box = db.Box(0, 0, WIDTH, PLANS[kind]["height"])
    sides, ends = PLANS[kind]["margins"]
    least = sides if edge in ("left", "right") else ends

    # A 420 nm square of diffusion at the least margin from one edge, and 5 nm closer
    for gap, fails in ((least, False), (least - 5, True)):
        x, y = (WIDTH - 420) // 2, (box.height() - 420) // 2
        x = {"left": gap, "right": WIDTH - gap - 420}.get(edge, x)
        y = {"bottom": gap, "top": box.height() - gap - 420}.get(edge, y)
        found = margin_problems(db.Region(db.Box(x, y, x + 420, y + 420)), box, kind)
        print(f"{kind}: diffusion {gap} nm from the {edge} edge: {found}")
        assert bool(found) == fails
        if fails:
            assert found == [f"diffusion ({x},{y};{x + 420},{y + 420}) is {gap} nm from the {edge} edge, "
                             f"under {least} nm"]


@pytest.mark.parametrize("order", ("near first", "near last"))
def test_closest_of_two_diffusions_is_found(order):
    box = db.Box(0, 0, WIDTH, 2720)
    far, near = db.Box(600, 1000, 1020, 1420), db.Box(335, 1000, 500, 1420)
    shapes = (near, far) if order == "near first" else (far, near)
    found = margin_problems(db.Region(list(shapes)), box, "or")
    print(f"two diffusions, {order}: {found}")
    assert found == ["diffusion (335,1000;500,1420) is 335 nm from the left edge, under 340 nm"]


def test_no_diffusion_fails():
    found = margin_problems(db.Region(), db.Box(0, 0, WIDTH, 1360), "and")
    print(f"no diffusion: {found}")
    assert found == ["no diffusion to check"]


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("wire", WIRES)
def test_wire_one_variant_lacks_is_found(tiles, tmp_path, kind, wire):
    present, empty = tiles[f"{kind}_present"][1], tiles[f"{kind}_empty"][1]
    more = added(empty, tmp_path / "more.gds", WIRES[wire], (WIDTH + 100, 100, WIDTH + 300, 300))
    for first, second in ((present, more), (more, present)):
        found = wire_problems(first, second)
        print(f"{kind}: {first.name} against {second.name}, a 200 nm square more of {wire}: {found}")
        assert found == [f"{wire} differs over 0.0400 um2"]


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("widths", ((415,), (420,), (500, 420)))
def test_extra_or_narrow_gate_is_found(tiles, tmp_path, kind, widths):
    altered = with_nfets(tiles[f"{kind}_present"][1], tmp_path / "more.gds", widths)
    found = gates(altered)
    print(f"{kind}_present with nfets {widths} nm right of it: gates {found}")
    assert found == [GATE] + [(width, 150) for width in widths]


@pytest.mark.parametrize("key", GENERATORS)
def test_port_off_its_place_or_missing_is_found(tiles, key):
    name, path, pins = tiles[key]
    kind = key.split("_")[0]
    for net, entry in pins.items():
        layer, (x0, y0, x1, y1) = entry["shapes"][0]
        for dx, dy in ((5, 0), (-5, 0), (0, 5), (0, -5)):
            moved = copy.deepcopy(pins)
            moved[net]["shapes"][0] = (layer, (x0 + dx, y0 + dy, x1 + dx, y1 + dy))
            found = port_problems(name, path, moved, kind)
            print(f"{name}: {net} moved by ({dx}, {dy}) nm: {found}")
            assert len(found) == 1 and found[0].startswith(f"port {net} is {layer}")
        kept = {other: value for other, value in pins.items() if other != net}
        found = port_problems(name, path, kept, kind)
        print(f"{name} without {net}: {found}")
        assert f"port {net} has 0 shapes, the plan one" in found


@pytest.mark.parametrize("key", GENERATORS)
def test_shape_past_the_outline_and_standardc_are_found(tiles, tmp_path, key):
    _, path, _ = tiles[key]
    height = PLANS[key.split("_")[0]]["height"]
    inside = added(path, tmp_path / "inside.gds", METALS["met1"][0], (WIDTH - 200, 0, WIDTH, 100))
    past = added(path, tmp_path / "past.gds", METALS["met1"][0], (WIDTH - 200, 0, WIDTH + 5, 100))
    marked = added(path, tmp_path / "marked.gds", STANDARDC, (0, 0, WIDTH, height))
    print(f"{key}: met1 to the right edge {stray_problems(inside)}, 5 nm past it {stray_problems(past)}, "
          f"areaid.standardc {stray_problems(marked)}")
    assert not stray_problems(inside)
    found = stray_problems(past)
    assert len(found) == 1
    assert found[0].startswith("layer 68/20 reaches (0,0;")
    assert found[0].endswith(f"outside the outline (0,0;{WIDTH},{height})")
    assert stray_problems(marked) == ["areaid.standardc (81/4) is drawn"]


@pytest.mark.parametrize("key", ("and_present", "or_empty"))
def test_outline_one_grid_step_off_is_found(tiles, tmp_path, key):
    _, path, _ = tiles[key]
    kind = key.split("_")[0]
    box = outline(*load(path))
    for change in ((0, 0, 5, 0), (0, 0, 0, 5), (0, 0, -5, 0), (0, 0, 0, -5)):
        changed = db.Box(box.left, box.bottom, box.right + change[2], box.top + change[3])
        found = outline_problems(changed, kind)
        print(f"{key}: outline {changed}: {found}")
        assert found == [f"outline {changed} is not {WIDTH} nm by {PLANS[kind]['height']} nm from the origin"]


@pytest.mark.parametrize("path", (GARBLED, MISSING), ids=("garbled", "missing"))
def test_unreadable_layout_fails(path):
    print(f"reading {path.name}")
    with pytest.raises(ValueError, match="KLayout can't read it"):
        gates(path)

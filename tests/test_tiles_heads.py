"""Column head and clock return layouts"""

import copy

import klayout.db as db
import pytest

from tile_checks import (DRAWN, METALS, NSDM, POLY, PSDM, STANDARDC, added, gate_widths, load, outline, region,
                         schematic_widths, with_nfets, without_labels, written)
from uplatile.pla import tiles as schematics
from uplatile.tiles import frame, heads

# Floorplan in nm, spelled out here so that a changed constant in the generators shows
SITE = 460
BAND = 2720
COLUMN = 1840
PROD_X, PROD_BUF_X, FOOT_X = 230, 690, 1150
LANES = (680, 2040)
LINE_WIDTH = 200
RAILS = {1: {"VGND": [(0, 300)], "VPWR": [(2420, 2720)]},
         2: {"VPWR": [(0, 300), (5140, 5440)], "VGND": [(2420, 3020)]}}

# Margins from a column tile's edges, in nm
DIFF_MARGIN = 135
POLY_MARGIN = 105
MET2_SIDE_MARGIN = 70
MET2_SPACE = 140
NARROWEST_NFET = 420

# Clock returns drawn here: sites and (x_in, x_out) in um
RETURN_SITES = 19
RETURN_X = (7.13, 1.15)
WIDEST_X = (20 * 0.46 - 0.23, 0.23)

# Layers
TAP = (65, 44)
DIFF = (65, 20)
NWELL = (64, 20)
VIA, VIA2, MET3 = (68, 44), (69, 44), (70, 20)

# Port plans: each shape as (layer, place, at), places as in shape_fits()
PLANS = {
    "precharge_column": {"LINE": [("met2", "through", PROD_X)], "FOOT": [("met2", "from_bottom", FOOT_X)],
                         "CLK": [("met1", "across", LANES[0])], "CLK_FEED": [("met1", "across", LANES[1])]},
    "interplane_buffer": {"PROD": [("met2", "from_top", PROD_X)], "PROD_BUF": [("met2", "from_bottom", PROD_BUF_X)]},
    "clock_return": {"CLK_OR": [("met2", "from_top", round(RETURN_X[0] * 1000)),
                                ("met2", "from_bottom", round(RETURN_X[1] * 1000))]},
}
BANDS = {"precharge_column": 1, "interplane_buffer": 2, "clock_return": 2}
GENERATORS = {"precharge_column": heads.precharge_column, "interplane_buffer": heads.interplane_buffer,
              "clock_return": lambda: heads.clock_return(RETURN_SITES, *RETURN_X)}


def drawn(name, generator, tmp_path_factory):
    """A tile as written, drawn once in the session under its name, in tile_checks' record of drawn tiles."""
    if name not in DRAWN:
        folder = tmp_path_factory.getbasetemp() / "tiles"
        folder.mkdir(exist_ok=True)
        DRAWN[name] = written(generator(), folder)
        print(f"wrote {DRAWN[name][1].name}")
    return DRAWN[name]


@pytest.fixture(scope="module")
def tiles(tmp_path_factory):
    names = {"precharge_column": schematics.name("precharge_column"),
             "interplane_buffer": schematics.name("interplane_buffer"),
             "clock_return": f"{schematics.PREFIX}clock_return_{RETURN_SITES}"}
    return {kind: drawn(names[kind], GENERATORS[kind], tmp_path_factory) for kind in GENERATORS}


# Helpers

def shape_fits(place, at, box, outline_box):
    """Whether a port shape 200 nm wide lies at its planned place.

    through: from the bottom edge to the top edge, centred at x = at. from_bottom and from_top: from that edge only,
    ending inside the tile. across: from the left edge to the right edge, centred at y = at."""
    x0, y0, x1, y1 = box
    if place == "across":
        return (x0, x1) == (outline_box.left, outline_box.right) and y0 + y1 == 2 * at and y1 - y0 == LINE_WIDTH
    if x0 + x1 != 2 * at or x1 - x0 != LINE_WIDTH:
        return False
    reaches = {"bottom": y0 == outline_box.bottom, "top": y1 == outline_box.top}
    if place == "through":
        return reaches["bottom"] and reaches["top"]
    if place == "from_bottom":
        return reaches["bottom"] and y1 < outline_box.top
    if place == "from_top":
        return reaches["top"] and y0 > outline_box.bottom
    raise ValueError(f"no place {place!r} in the port plan")


def port_problems(kind, path, pins):
    """What the tile's GDS and pins break of its outline, rails and port plan, as sentences."""
    found = []
    layout, cell = load(path)
    box = outline(layout, cell)
    bands = BANDS[kind]
    if kind == "clock_return":
        sites = RETURN_SITES
    else:
        sites = COLUMN // SITE
    if (box.left, box.bottom, box.width(), box.height()) != (0, 0, sites * SITE, bands * BAND):
        found.append(f"outline {box} is not {sites} sites by {bands} bands from the origin")

    # Rails and signal ports
    plan = {net: [("met1", "rail", span) for span in spans] for net, spans in RAILS[bands].items()} | PLANS[kind]
    if sorted(pins) != sorted(plan):
        found.append(f"ports drawn {sorted(pins)}, the plan has {sorted(plan)}")
    for net, wanted in plan.items():
        shapes = pins.get(net, {"shapes": []})["shapes"]
        if len(shapes) != len(wanted):
            found.append(f"port {net} has {len(shapes)} shapes, the plan {len(wanted)}")
        for layer, place, at in wanted:
            if place == "rail":
                fits = [shape for shape_layer, shape in shapes if shape_layer == layer
                        and shape == (box.left, at[0], box.right, at[1])]
            else:
                fits = [shape for shape_layer, shape in shapes if shape_layer == layer
                        and shape_fits(place, at, shape, box)]
            if not fits:
                found.append(f"port {net} has no {layer} shape at the plan's {place} {at}")

        # Each shape on its metal and pin layer, with a label of its net
        for layer, shape in shapes:
            metal, pin, label = METALS[layer]
            area = db.Region(db.Box(*shape))
            for drawn_layer in (metal, pin):
                if not (area - region(layout, cell, drawn_layer)).is_empty():
                    found.append(f"port {net} {shape} is not drawn on {drawn_layer[0]}/{drawn_layer[1]}")
            index = layout.find_layer(*label)
            texts = db.Texts(cell.begin_shapes_rec(index)) if index is not None else db.Texts()
            if not any(text.string == net and db.Box(*shape).contains(text.position()) for text in texts.each()):
                found.append(f"port {net} {shape} has no {net} label on {label[0]}/{label[1]}")
    return found


def outside(layout, cell):
    """Sentences for each layer and label that reaches outside the outline."""
    found = []
    box = outline(layout, cell)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        extent = db.Region(cell.begin_shapes_rec(index)).bbox()
        if not extent.empty() and not extent.inside(box):
            found.append(f"layer {info.layer}/{info.datatype} reaches {extent}, outside the outline {box}")
        for text in db.Texts(cell.begin_shapes_rec(index)).each():
            if not box.contains(text.position()):
                found.append(f"label {text.string} at {text.position()} lies outside the outline")
    return found


def ends_on_via(layout, cell, box, outline_box):
    """Whether a met2 shape that reaches one edge meets a via at its other end."""
    x0, y0, x1, y1 = box
    end = y1 if y0 == outline_box.bottom else y0
    return db.Region(db.Box(x0, end - 1, x1, end + 1)).interacting(region(layout, cell, VIA)).count() == 1


# Outline, rails and ports

@pytest.mark.parametrize("kind", GENERATORS)
def test_tile_keeps_the_floorplan(tiles, kind):
    name, path, pins = tiles[kind]
    layout, cell = load(path)
    box = outline(layout, cell)
    print(f"{name}: {box.width() // SITE} sites, {box.width() / 1000:.2f} um by {box.height() / 1000:.2f} um")
    found = port_problems(kind, path, pins)
    for problem in found:
        print(f"  {problem}")
    assert not found


@pytest.mark.parametrize("kind", GENERATORS)
def test_lines_from_one_edge_end_on_a_via(tiles, kind):
    name, path, pins = tiles[kind]
    layout, cell = load(path)
    box = outline(layout, cell)
    ends = [(net, shape) for net, entry in pins.items() for layer, shape in entry["shapes"]
            if layer == "met2" and (shape[1] == box.bottom) != (shape[3] == box.top)]
    print(f"{name}: met2 ports from one edge {ends}")
    assert ends
    for net, shape in ends:
        assert ends_on_via(layout, cell, shape, box), f"{net} {shape} ends on no via"


@pytest.mark.parametrize("kind", GENERATORS)
def test_nothing_outside_the_outline_and_no_standardc(tiles, kind):
    name, path, _ = tiles[kind]
    layout, cell = load(path)
    found = outside(layout, cell)
    print(f"{name}: {found or 'every shape and label inside the outline'}")
    assert not found
    assert region(layout, cell, STANDARDC).is_empty()


@pytest.mark.parametrize("kind", ["precharge_column", "interplane_buffer"])
def test_gates_add_up_to_the_schematic(tiles, kind):
    name, path, _ = tiles[kind]
    layout, cell = load(path)
    for implant, model in ((NSDM, schematics.NFET), (PSDM, schematics.PFET)):
        widths = gate_widths(layout, cell, implant)
        wanted = schematic_widths(name, model)
        print(f"{name}: gates {widths} nm in {implant[0]}/{implant[1]}, the schematic's {model} {wanted} nm")
        assert sum(widths) == sum(wanted)
    assert min(gate_widths(layout, cell, NSDM)) >= NARROWEST_NFET


def test_narrow_nfet_is_found(tiles, tmp_path):
    name, path, _ = tiles["precharge_column"]
    for width in (NARROWEST_NFET - 5, NARROWEST_NFET):
        widths = gate_widths(*load(with_nfets(path, tmp_path / f"nfet_{width}.gds", [width])), NSDM)
        print(f"{name} with an nfet of {width} nm beside it: gates {widths} nm")
        assert (min(widths) >= NARROWEST_NFET) == (width >= NARROWEST_NFET)


# The checks themselves, on altered copies

@pytest.mark.parametrize("kind", GENERATORS)
def test_moved_port_is_found(tiles, kind):
    name, path, pins = tiles[kind]
    for net, entry in pins.items():
        for index, (layer, (x0, y0, x1, y1)) in enumerate(entry["shapes"]):
            for dx, dy in ((5, 0), (0, 5)):
                moved = copy.deepcopy(pins)
                moved[net]["shapes"][index] = (layer, (x0 + dx, y0 + dy, x1 + dx, y1 + dy))
                found = port_problems(kind, path, moved)
                print(f"{name}: {net} {layer} moved by ({dx}, {dy}) nm: {len(found)} problems")
                assert any(f"port {net} has no {layer} shape" in problem for problem in found)
    assert not port_problems(kind, path, pins)


@pytest.mark.parametrize("kind", GENERATORS)
def test_missing_labels_and_shapes_past_the_outline_are_found(tiles, tmp_path, kind):
    name, path, pins = tiles[kind]
    unlabelled = without_labels(path, tmp_path / "unlabelled.gds", METALS["met2"][2])
    found = port_problems(kind, unlabelled, pins)
    print(f"{name} without met2 labels: {found}")
    assert found and all("label" in problem for problem in found)
    box = outline(*load(path))
    for past in (0, 5):
        target = added(path, tmp_path / f"past_{past}.gds", METALS["met2"][0],
                       (box.right - 200, 1000, box.right + past, 1100))
        found = outside(*load(target))
        print(f"{name} with met2 {past} nm past the right edge: {found}")
        assert bool(found) == bool(past)


def test_line_that_stops_short_of_its_via_is_found(tiles):
    name, path, pins = tiles["precharge_column"]
    layout, cell = load(path)
    box = outline(layout, cell)
    x0, y0, x1, y1 = next(shape for _, shape in pins["FOOT"]["shapes"])
    for top, meets in ((y1, True), (y1 - 100, False)):
        print(f"{name}: FOOT ending at {top} nm, its via at {y1} nm")
        assert ends_on_via(layout, cell, (x0, y0, x1, top), box) == meets


# Abutment margins of the column tiles

def margin_problems(path, pins):
    """What a column tile breaks of the margins that let it abut its neighbours, as sentences.

    Diffusion keeps its margin from the left and right edges, poly from every edge, met2 from the left and right
    edges, and no met2 but the port lines comes within a met2 space of the top or bottom edge, where a neighbour's
    lines meet the tile."""
    found = []
    layout, cell = load(path)
    box = outline(layout, cell)
    diff, poly, met2 = (region(layout, cell, layer) for layer in (DIFF, POLY, METALS["met2"][0]))
    if diff.bbox().left < DIFF_MARGIN or diff.bbox().right > box.right - DIFF_MARGIN:
        found.append(f"diffusion {diff.bbox()} comes within {DIFF_MARGIN} nm of a side")
    if not poly.bbox().enlarged(POLY_MARGIN).inside(box):
        found.append(f"poly {poly.bbox()} comes within {POLY_MARGIN} nm of an edge")
    if met2.bbox().left < MET2_SIDE_MARGIN or met2.bbox().right > box.right - MET2_SIDE_MARGIN:
        found.append(f"met2 {met2.bbox()} comes within {MET2_SIDE_MARGIN} nm of a side")
    lines = db.Region([db.Box(*shape) for entry in pins.values() for layer, shape in entry["shapes"]
                       if layer == "met2"])
    edges = db.Region([db.Box(box.left, box.bottom, box.right, box.bottom + MET2_SPACE),
                       db.Box(box.left, box.top - MET2_SPACE, box.right, box.top)])
    stray = (met2 & edges) - lines
    if not stray.is_empty():
        found.append(f"met2 {stray.bbox()} lies within {MET2_SPACE} nm of the top or bottom edge")
    return found


@pytest.mark.parametrize("kind", ["precharge_column", "interplane_buffer"])
def test_column_keeps_its_margins(tiles, kind):
    name, path, pins = tiles[kind]
    layout, cell = load(path)
    found = margin_problems(path, pins)
    print(f"{name}: {found or 'margins kept'}, {region(layout, cell, TAP).count()} taps")
    assert not found
    assert region(layout, cell, TAP).is_empty()


# Each shape at its margin, then one grid step past it: (layer, box at the margin, step to move it past)
AT_MARGIN = {
    "diffusion": (DIFF, (DIFF_MARGIN, 1000, DIFF_MARGIN + 150, 1200), (-5, 0)),
    "poly": (POLY, (1000, BAND - POLY_MARGIN - 150, 1150, BAND - POLY_MARGIN), (0, 5)),
    "met2 at a side": (METALS["met2"][0], (COLUMN - MET2_SIDE_MARGIN - 200, 1000, COLUMN - MET2_SIDE_MARGIN, 1200),
                       (5, 0)),
    "met2 at the bottom edge": (METALS["met2"][0], (600, MET2_SPACE, 800, MET2_SPACE + 200), (0, -5)),
}


@pytest.mark.parametrize("what", AT_MARGIN)
def test_shape_past_a_margin_is_found(tiles, tmp_path, what):
    name, path, pins = tiles["precharge_column"]
    layer, (x0, y0, x1, y1), (dx, dy) = AT_MARGIN[what]
    at = margin_problems(added(path, tmp_path / "at.gds", layer, (x0, y0, x1, y1)), pins)
    past = margin_problems(added(path, tmp_path / "past.gds", layer, (x0 + dx, y0 + dy, x1 + dx, y1 + dy)), pins)
    print(f"{name} with {what} at its margin: {at}; one step past: {past}")
    assert not at and len(past) == 1


def test_buffer_keeps_prod_n_inside(tiles):
    name, path, pins = tiles["interplane_buffer"]
    layout, cell = load(path)
    texts = [text.string for index in layout.layer_indexes() for text in db.Texts(cell.begin_shapes_rec(index))]
    print(f"{name}: ports {sorted(pins)}, labels {sorted(texts)}")
    assert "PROD_N" not in pins and "PROD_N" not in texts


# Clock return

def test_clock_return_stacks_tie_each_rail(tiles):
    name, path, pins = tiles["clock_return"]
    layout, cell = load(path)
    met1, met2, met3 = (region(layout, cell, layer) for layer in
                        (METALS["met1"][0], METALS["met2"][0], MET3))
    vias, vias2 = region(layout, cell, VIA), region(layout, cell, VIA2)
    print(f"{name}: {vias2.count()} via2, {met3.count()} met3 pads of {[pad.area() for pad in met3.each()]} nm2")
    assert vias2.count() == 3 and met3.count() == 3
    assert all(pad.area() >= 240000 for pad in met3.each())
    for net, entry in pins.items():
        if net == "CLK_OR":
            continue
        for _, shape in entry["shapes"]:
            rail = db.Region(db.Box(*shape))
            via = vias.interacting(rail)
            pad = met2.interacting(via)
            print(f"  {net} rail {shape}: {via.count()} via, {pad.count()} met2 pad, "
                  f"{vias2.interacting(pad).count()} via2 on it")
            assert via.count() == 1 and (via - met1).is_empty()
            assert vias2.interacting(pad).count() == 1 and (vias2.interacting(pad) - met3).is_empty()

    # The stacks' met2 keeps the met2 spacing from the clock's met2
    assert met2.space_check(MET2_SPACE).is_empty()


def test_clock_return_lines_at_the_limits(tmp_path):
    x_in, x_out = WIDEST_X
    tile = heads.clock_return(20, x_in, x_out)
    name, path, pins = written(tile, tmp_path)
    shapes = sorted(shape for layer, shape in pins["CLK_OR"]["shapes"])
    print(f"{name}: CLK_OR at x_in {x_in} um and x_out {x_out} um: {shapes}")
    assert [(shape[0] + shape[2]) // 2 for shape in shapes] == [round(x_out * 1000), round(x_in * 1000)]
    assert not outside(*load(path))


@pytest.mark.parametrize("x_in,x_out,why", [
    (RETURN_SITES * 0.46 + 0.23, 1.15, "outside the tile"),
    (7.13, -0.23, "outside the tile"),
    (7.135, 1.15, "off the met2 grid"),
    (7.13, 1.145, "off the met2 grid"),
    (7.13, 7.13, "must lie right of"),
    (1.15, 7.13, "must lie right of"),
])
def test_clock_return_refuses_a_line_past_its_limits(x_in, x_out, why):
    print(f"clock_return({RETURN_SITES}, {x_in}, {x_out}) must be refused: {why}")
    with pytest.raises(ValueError, match=why):
        heads.clock_return(RETURN_SITES, x_in, x_out)


@pytest.mark.parametrize("sites", [0, True, 19.0])
def test_clock_return_refuses_a_width_that_is_no_whole_site(sites):
    print(f"clock_return({sites!r}, ...) must be refused")
    with pytest.raises(schematics.TileError):
        heads.clock_return(sites, 0.69, 0.23)


def test_clock_return_refuses_a_tile_with_no_room_for_its_stacks():
    print("clock_return(2, 0.69, 0.23) must be refused: no place for the stacks")
    with pytest.raises(ValueError, match="no place for the power via stacks"):
        heads.clock_return(2, 0.69, 0.23)


# Frame options

@pytest.fixture(scope="module")
def frames(tmp_path_factory):
    folder = tmp_path_factory.mktemp("frames")
    options = {"single": {}, "single_no_taps": {"taps": False}, "double": {"bands": 2},
               "double_no_taps": {"bands": 2, "taps": False}}
    return {key: written(frame.Tile(f"heads_frame_{key}", 2, **given), folder) for key, given in options.items()}


@pytest.mark.parametrize("key,taps", [("single", 2), ("single_no_taps", 0), ("double", 3), ("double_no_taps", 0)])
def test_frame_draws_taps_only_where_asked(frames, key, taps):
    name, path, _ = frames[key]
    layout, cell = load(path)
    found = region(layout, cell, TAP)
    print(f"{name}: {found.count()} taps, {taps} wanted")
    assert found.count() == taps


@pytest.mark.parametrize("key", ["single_no_taps", "double_no_taps"])
def test_frame_without_taps_spreads_wells_and_implants(frames, key):
    name, path, pins = frames[key]
    layout, cell = load(path)
    box = outline(layout, cell)
    bands = box.height() // BAND
    wells = [(1360, 2720)] if bands == 1 else [(0, 1360), (4080, 5440)]
    wanted = {NWELL: wells, PSDM: wells, NSDM: [(0, 1360)] if bands == 1 else [(1360, 4080)]}
    for layer, spans in wanted.items():
        shapes = list(region(layout, cell, layer).each())
        drawn_spans = sorted((shape.bbox().bottom, shape.bbox().top) for shape in shapes)
        full = all((shape.bbox().left, shape.bbox().right) == (0, box.right) for shape in shapes)
        print(f"{name}: {layer[0]}/{layer[1]} over {drawn_spans}, the whole width: {full}")
        assert drawn_spans == spans and full
    rails = {net: [(box_[1], box_[3]) for _, box_ in entry["shapes"]] for net, entry in pins.items()}
    assert rails == RAILS[bands]


def test_double_frame_is_two_mirrored_bands(frames):
    single = load(frames["single"][1])
    double = load(frames["double"][1])
    mirror = db.Trans(db.Trans.M0, db.Vector(0, BAND))
    above = db.Trans(db.Vector(0, BAND))
    for index in double[0].layer_indexes():
        info = double[0].get_info(index)
        key = (info.layer, info.datatype)
        if key in (TAP, (235, 4)) or info.datatype == 5:
            continue
        band = region(*single, key)
        built = (band.transformed(mirror) + band.transformed(above)).merged()
        difference = region(*double, key) ^ built
        print(f"{key[0]}/{key[1]}: {difference.area()} nm2 differ from two mirrored bands")
        assert difference.is_empty()

    # One ptap across the middle rail and an ntap in each nwell
    taps = sorted((shape.bbox().bottom, shape.bbox().top) for shape in region(*double, TAP).each())
    print(f"taps of the double frame {taps}")
    assert taps[1][0] < BAND < taps[1][1] and taps[0][1] < 1360 and taps[2][0] > 4080


@pytest.mark.parametrize("bands", [0, 3])
def test_frame_refuses_bands_past_its_limits(bands):
    print(f"a frame {bands} bands high must be refused")
    with pytest.raises(ValueError, match="bands high"):
        frame.Tile(f"heads_frame_bands_{bands}", 2, bands=bands)

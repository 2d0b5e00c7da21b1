"""Tile layout checks"""

from functools import partial
from pathlib import Path

import klayout.db as db

from uplatile.pla import tiles as schematics
from uplatile.tiles import GENERATORS, inverters

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tiles"
GARBLED = CASES / "not_a_layout.gds"
MISSING = CASES / "missing.gds"

# Frame and port plan in nm, spelled out here so that a changed constant in the generators shows
SITE = 460
HEIGHT = 2720
CLOCK_X = 690
NARROWEST_NFET = 420
RAILS = {"VGND": (0, 300), "VPWR": (2420, 2720)}

# Port plans of the signal ports in nm, by kind of tile: each shape as (layer, place, at)
CHAIN = {"A": [("met1", "left", 680)], "Y": [("met1", "right", 680)], "CLK": [("met1", "across", 2040)]}
PLANS = {
    "input_driver": {"D": [("met2", "left", 1360)], "CLK": [("met2", "through", CLOCK_X)],
                     "LIT_T": [("met1", "right", 680)], "LIT_C": [("met1", "right", 2040)]},
    "output_inverter": {"A": [("met1", "left", 680)], "Y": [("met2", "right", 1360)]},
    "clock_driver": {"A": [("met2", "through", CLOCK_X), ("met1", "from_clock", 2040)], "Y": [("met1", "right", 680)]},
    "delay_stage": CHAIN,
    "delay_and": CHAIN,
}

# GDS layers
BOUNDARY = (235, 4)
STANDARDC = (81, 4)
DIFF, POLY, NSDM, PSDM = (65, 20), (66, 20), (93, 44), (94, 20)
METALS = {"met1": ((68, 20), (68, 16), (68, 5)), "met2": ((69, 20), (69, 16), (69, 5))}

# Tiles checked: every tile of the registry, and each sized tile at every count of fingers here
COUNTS = (1, 2, 3, 4, 5)
SIZED = {"output_inverter": inverters.output_inverter, "clock_driver": inverters.clock_driver}
TILES = GENERATORS | {schematics.name(kind, count): partial(generator, count)
                      for kind, generator in SIZED.items() for count in COUNTS
                      if schematics.name(kind, count) not in GENERATORS}

# Tiles drawn in this session, by name. Each is drawn once, since gdsfactory refuses a second cell of one name.
DRAWN = {}


# Layouts

def nm(value):
    return round(value * 1000)


def written(tile, folder):
    """A drawn tile's GDS, written as the build writes it, and its pins in nm."""
    path = Path(folder) / f"{tile.name}.gds"
    tile.component.flatten()
    tile.component.write_gds(path, with_metadata=False)
    pins = {net: {"shapes": [(layer, tuple(map(nm, box))) for layer, box in entry["shapes"]]}
            for net, entry in tile.pins.items()}
    return tile.name, path, pins


def drawn_once(name, tmp_path_factory):
    """A tile of TILES as written, drawn the first time that a test asks for it in this session."""
    if name not in DRAWN:
        folder = tmp_path_factory.getbasetemp() / "tiles"
        folder.mkdir(exist_ok=True)
        DRAWN[name] = written(TILES[name](), folder)
        print(f"wrote {DRAWN[name][1].name}")
    return DRAWN[name]


def plan(name):
    """The port plan of the signal ports of a tile named in full."""
    kind, _ = schematics.parse(name)
    return PLANS[kind]


def load(path):
    """The only top cell of a GDS file."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: KLayout can't read it ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, expected one")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise ValueError(f"{path}: database unit {layout.dbu} um, expected 0.001")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def outline(layout, cell):
    """The boundary box, which must be one rectangle."""
    boundary = region(layout, cell, BOUNDARY)
    if boundary.count() != 1 or not boundary[0].is_box():
        raise ValueError(f"{cell.name}: {boundary.count()} boundary shapes, expected one rectangle")
    return boundary.bbox()


def gate_widths(layout, cell, implant):
    """Widths in nm of the gates of poly over diffusion in an implant, from the left."""
    diff = region(layout, cell, DIFF)
    gates = region(layout, cell, POLY) & diff & region(layout, cell, implant)
    edges = diff.edges()
    widths = []
    for polygon in sorted(gates.each(), key=lambda shape: shape.bbox().left):
        ends = db.Edges(polygon) - edges
        widths.append(ends.length() // 2)
    return widths


def schematic_widths(name, model):
    """Widths in nm of the schematic's devices of one model."""
    widths = []
    for line in schematics.schematic(name).splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == model:
            widths.append(nm(float(dict(word.split("=") for word in words[6:])["w"])))
    return widths


# Frame and port plan

def placed(place, at, box, outline_box, clock_box=None):
    """Whether a port shape lies where the plan puts it.

    A from_clock shape starts on the port's met2 clock, given as clock_box, and runs to the right edge."""
    x0, y0, x1, y1 = box
    if place == "left":
        return x0 == outline_box.left and y0 + y1 == 2 * at
    if place == "right":
        return x1 == outline_box.right and y0 + y1 == 2 * at
    if place == "across":
        return x0 == outline_box.left and x1 == outline_box.right and y0 + y1 == 2 * at
    if place == "through":
        return y0 == outline_box.bottom and y1 == outline_box.top and x0 + x1 == 2 * at
    if place == "from_clock":
        return (clock_box is not None and x1 == outline_box.right and y0 + y1 == 2 * at
                and clock_box[0] <= x0 <= clock_box[2])
    raise ValueError(f"no place {place!r} in the port plan")


def problems(name, path, pins, plan):
    """What the tile's GDS and pins break of the frame and the port plan, as sentences.

    plan gives each signal port its shapes as (layer, place, at); the rails come from RAILS."""
    found = []
    layout, cell = load(path)
    box = outline(layout, cell)

    # Outline
    if box.left != 0 or box.bottom != 0 or box.height() != HEIGHT:
        found.append(f"outline {box} is not {HEIGHT} nm tall from the origin")
    if box.width() % SITE:
        found.append(f"outline {box.width()} nm wide is not a whole number of {SITE} nm sites")

    # Shapes outside the outline, and areaid.standardc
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

    # Gates against the schematic's devices, and the narrowest nfet
    gates = {implant: gate_widths(layout, cell, implant) for implant in (NSDM, PSDM)}
    for implant, model in ((NSDM, schematics.NFET), (PSDM, schematics.PFET)):
        drawn, wanted = len(gates[implant]), len(schematic_widths(name, model))
        if drawn != wanted:
            found.append(f"{drawn} gates of {model} drawn, the schematic has {wanted}")
    for width in gates[NSDM]:
        if width < NARROWEST_NFET:
            found.append(f"an nfet gate is {width} nm wide, under {NARROWEST_NFET} nm")

    # Ports of the schematic on the planned layer and edge, with metal, pin shape and label in the GDS
    ports = schematics.ports(name)
    metal_regions = {layer: region(layout, cell, layer) for layers in METALS.values() for layer in layers[:2]}
    if sorted(pins) != sorted(ports):
        found.append(f"ports drawn {sorted(pins)}, the schematic has {sorted(ports)}")
    plan = {net: [("met1", "band", band)] for net, band in RAILS.items()} | plan
    for net in ports:
        shapes = pins.get(net, {"shapes": []})["shapes"]
        if len(shapes) != len(plan[net]):
            found.append(f"port {net} has {len(shapes)} shapes, the plan {len(plan[net])}")
        clock = next((shape for layer, shape in shapes if layer == "met2"), None)
        for layer, place, at in plan[net]:
            if place == "band":
                fits = [shape for shape_layer, shape in shapes
                        if shape_layer == layer and shape == (box.left, at[0], box.right, at[1])]
            else:
                fits = [shape for shape_layer, shape in shapes
                        if shape_layer == layer and placed(place, at, shape, box, clock)]
            if not fits:
                found.append(f"port {net} has no {layer} shape at the plan's {place} {at}")
        planned = sorted({layer for layer, _, _ in plan[net]})
        for layer, shape in shapes:
            if layer not in planned:
                found.append(f"port {net} is drawn on {layer}, the plan puts it on {' and '.join(planned)}")
            if layer not in METALS:
                continue
            metal, pin, label = METALS[layer]
            area = db.Region(db.Box(*shape))
            for drawn in (metal, pin):
                if not (area - metal_regions[drawn]).is_empty():
                    found.append(f"port {net} {shape} is not drawn on {drawn[0]}/{drawn[1]}")
            index = layout.find_layer(*label)
            texts = db.Texts(cell.begin_shapes_rec(index)) if index is not None else db.Texts()
            if not any(text.string == net and db.Box(*shape).contains(text.position()) for text in texts.each()):
                found.append(f"port {net} {shape} has no {net} label on {label[0]}/{label[1]}")
    return found


# Altered copies, each written to target

def added(path, target, layer, box):
    """A copy of the GDS with one more rectangle, in nm."""
    layout, cell = load(path)
    cell.shapes(layout.layer(*layer)).insert(db.Box(*box))
    layout.write(str(target))
    return target


def labelled(path, target, layer, text, point):
    """A copy of the GDS with one more label at a point in nm."""
    layout, cell = load(path)
    cell.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(db.Vector(*point))))
    layout.write(str(target))
    return target


def with_nfets(path, target, widths):
    """A copy of the GDS with an nfet of each width in nm, in the lower row of an empty area right of the outline."""
    layout, cell = load(path)
    width = outline(layout, cell).width()
    for k, gate in enumerate(widths):
        left = width + 1000 * (k + 1)
        cell.shapes(layout.layer(*DIFF)).insert(db.Box(left, 300, left + 600, 300 + gate))
        cell.shapes(layout.layer(*POLY)).insert(db.Box(left + 225, 170, left + 375, 430 + gate))
        cell.shapes(layout.layer(*NSDM)).insert(db.Box(left - 200, 100, left + 800, 1000))
    layout.write(str(target))
    return target


def without_labels(path, target, layer, net=None):
    """A copy of the GDS without the labels of net on a label layer, or without any label there if net is None."""
    layout, cell = load(path)
    labels = layout.find_layer(*layer)
    kept = [(text.text_string, text.text_trans) for text in cell.shapes(labels).each()
            if net is not None and text.text_string != net]
    layout.clear_layer(labels)
    for string, trans in kept:
        cell.shapes(labels).insert(db.Text(string, trans))
    layout.write(str(target))
    return target


def with_outline(path, target, change):
    """A copy of the GDS whose boundary has its left, bottom, right and top moved by change in nm."""
    layout, cell = load(path)
    box = outline(layout, cell)
    layout.clear_layer(layout.find_layer(*BOUNDARY))
    cell.shapes(layout.layer(*BOUNDARY)).insert(db.Box(box.left + change[0], box.bottom + change[1],
                                                       box.right + change[2], box.top + change[3]))
    layout.write(str(target))
    return target


def without_boundary(path, target):
    """A copy of the GDS with no boundary."""
    layout, _ = load(path)
    layout.clear_layer(layout.find_layer(*BOUNDARY))
    layout.write(str(target))
    return target

"""PLA macro assembler"""

import dataclasses
from pathlib import Path

from uplatile import layers, template
from uplatile.drawing import snap
from uplatile.pla import netlist, tiles
from uplatile.revision import relative
from uplatile.tiles import floorplan

ROOT = Path(__file__).resolve().parents[2]

# Band height in um: the frame of every tile with rails
BAND = 2.72

# Rows of the literal lines in a band, from its bottom
ROW = BAND / 2

# Width of the met3 power straps over a band boundary, and over the macro's top and bottom edges
STRAP = 0.6
EDGE_STRAP = 0.3

# Pin boxes on met2: their depth into the macro from its edge, and their half width across it
PIN_DEPTH = 0.3
PIN_HALF = 0.1

# Routing grid of met2 in um (flow/platform/make_tracks.tcl)
MET2_PITCH = 0.46
MET2_OFFSET = 0.23

# Clearance of met2 pins from the obstructions
PIN_CLEARANCE = 0.14


class LayoutError(ValueError):
    """A personality or tile set that the assembler can't place."""


@dataclasses.dataclass(frozen=True)
class Placement:
    """One tile in the macro: its left edge in sites, its bottom in um, and whether it is mirrored about x."""

    tile: str
    site: int
    bottom: float
    flipped: bool = False


@dataclasses.dataclass
class Plan:
    """Every tile of a macro, its outline, its straps, pins and labels, in um."""

    name: str
    sites: int
    height: float
    placements: list
    straps: list            # (net, y0, y1)
    pins: dict              # port: (layer, box, direction)
    labels: list            # (net, layer, x, y)
    widths: dict            # tile: sites

    @property
    def width(self):
        return snap(self.sites * template.load().site_width)


def columns(products):
    """Left edges of the product columns and the tap columns in sites, counted from the plane's first tap column."""
    product_sites, tap_sites = [], [0]
    at = floorplan.TAP_SITES
    for product in range(products):
        if product and product % floorplan.TAP_EVERY == 0:
            tap_sites.append(at)
            at += floorplan.TAP_SITES
        product_sites.append(at)
        at += floorplan.COLUMN_SITES
    tap_sites.append(at)
    return product_sites, tap_sites, at + floorplan.TAP_SITES


def tap(sites, lanes):
    return f"{tiles.PREFIX}tap_{sites}" + ("_lanes" if lanes else "")


def clock_return(sites):
    return f"{tiles.PREFIX}clock_return_{sites}"


def plan(personality, sizes, widths):
    """Place every tile of the macro. widths gives each fixed tile's width in sites.

    Bands run from the top: one per input (its driver and two rows of AND crosspoints), the column heads with the
    clock driver and the delay chain, the inter-plane buffers two bands high, and one band per output. Bands
    alternate their orientation so that neighbouring rails are the same net (doc/pla.md, "Macro floorplan")."""
    netlist.check(personality)
    name = netlist.macro_name(personality)
    inputs, products, outputs = personality.inputs, personality.products, personality.outputs
    driver = tiles.name("input_driver")
    clock = tiles.name("clock_driver", sizes.clock_fingers)
    output = tiles.name("output_inverter", sizes.output_fingers)
    stage, final = tiles.name("delay_stage"), tiles.name("delay_and")
    turn = f"{tiles.PREFIX}clock_turn"
    for needed in (driver, clock, output, stage, final, turn, tiles.name("precharge_row"), tiles.name("or_keeper")):
        if needed not in widths:
            raise LayoutError(f"{name}: no width for {needed}")
    widths = dict(widths)

    # Columns from the left
    left = widths[driver]
    product_sites, tap_sites, plane_sites = columns(products)
    plane_right = left + plane_sites
    chain_sites = sizes.stages * widths[stage] + widths[final]
    turn_site = plane_right + chain_sites
    head_right = turn_site + widths[turn]
    periphery = widths[tiles.name("precharge_row")] + widths[tiles.name("or_keeper")]
    fill = head_right - (plane_right + periphery + widths[output])
    if fill == 1:
        fill = 2
    fill = max(fill, 0)
    sites = max(head_right, plane_right + periphery + fill + widths[output])
    return_sites = head_right - plane_right
    widths[clock_return(return_sites)] = return_sites
    if fill:
        widths[tap(fill, True)] = fill
    filler = left + floorplan.TAP_SITES - widths[clock]
    if filler < floorplan.TAP_SITES:
        raise LayoutError(f"{name}: the clock driver {clock} leaves {filler} sites beside it, under a tap")
    widths[tap(filler, True)] = filler
    for lanes in (True, False):
        widths[tap(floorplan.TAP_SITES, lanes)] = floorplan.TAP_SITES

    # Heights from the bottom: outputs, buffers, heads, inputs
    output_bottom = {o: (outputs - 1 - o) * BAND for o in range(outputs)}
    buffer_bottom = outputs * BAND
    head_bottom = buffer_bottom + 2 * BAND
    input_bottom = {i: head_bottom + (1 + i) * BAND for i in range(inputs)}
    height = snap(head_bottom + (1 + inputs) * BAND)

    placements = []

    def place(tile, site, bottom, flipped=False):
        if tile not in widths:
            raise LayoutError(f"{name}: no width for {tile}")
        placements.append(Placement(tile, site, snap(bottom), flipped))

    # Input bands. I0 sits on the heads' VGND and takes VGND at its bottom.
    for index in range(inputs):
        bottom, flipped = input_bottom[index], index % 2 == 1
        place(driver, 0, bottom, flipped)
        for site in tap_sites:
            place(tap(floorplan.TAP_SITES, True), left + site, bottom, flipped)
        lower, upper = (f"lit_c{index}", f"lit_t{index}") if flipped else (f"lit_t{index}", f"lit_c{index}")
        for product, cube in enumerate(personality.cubes):
            present = netlist.and_row(cube, index)
            for row, line in enumerate((lower, upper)):
                kind = "and_present" if present == line else "and_empty"
                place(tiles.name(kind), left + product_sites[product], bottom + row * ROW)

    # Heads, mirrored so that VGND faces the AND plane
    place(clock, 0, head_bottom, True)
    place(tap(filler, True), widths[clock], head_bottom, True)
    for site in tap_sites[1:]:
        place(tap(floorplan.TAP_SITES, True), left + site, head_bottom, True)
    for product in range(products):
        place(tiles.name("precharge_column"), left + product_sites[product], head_bottom, True)
    for stage_index in range(sizes.stages):
        place(stage, plane_right + stage_index * widths[stage], head_bottom, True)
    place(final, plane_right + sizes.stages * widths[stage], head_bottom, True)
    place(turn, turn_site, head_bottom, True)

    # Inter-plane buffers, two bands high with VPWR at both edges, and the return of clk_or under the chain
    for upper in (False, True):
        bottom = buffer_bottom + (BAND if upper else 0)
        for site in tap_sites:
            place(tap(floorplan.TAP_SITES, False), left + site, bottom, not upper)
    for product in range(products):
        place(tiles.name("interplane_buffer"), left + product_sites[product], buffer_bottom)
    place(clock_return(return_sites), plane_right, buffer_bottom)

    # Output bands. O0 meets the buffers' VPWR with its top.
    for index in range(outputs):
        bottom, flipped = output_bottom[index], index % 2 == 1
        for site in tap_sites:
            place(tap(floorplan.TAP_SITES, True), left + site, bottom, flipped)
        for product in range(products):
            kind = "or_present" if personality.drives(product, index) else "or_empty"
            place(tiles.name(kind), left + product_sites[product], bottom, flipped)
        at = plane_right
        for tile in (tiles.name("precharge_row"), tiles.name("or_keeper")):
            place(tile, at, bottom, flipped)
            at += widths[tile]
        if fill:
            place(tap(fill, True), at, bottom, flipped)
        place(output, sites - widths[output], bottom, flipped)

    # Power straps over every band boundary
    straps = []
    boundaries = sorted({snap(k * BAND) for k in range(round(height / BAND) + 1)})
    for y in boundaries:
        net = rail(y, output_bottom, buffer_bottom, head_bottom, input_bottom, outputs, inputs)
        low = max(0.0, y - (EDGE_STRAP if y == 0 else STRAP / 2))
        high = min(height, y + (EDGE_STRAP if y == height else STRAP / 2))
        straps.append((net, snap(low), snap(high)))

    # Pins of the signals on met2 at the edges, each reaching a routing track
    site_width = template.load().site_width
    width = snap(sites * site_width)
    pins = {}
    for index in range(inputs):
        pins[f"IN{index}"] = ("met2", edge_pin(0.0, input_bottom[index] + ROW, "left", width), "INPUT")
    pins["CLK"] = ("met2", top_pin(0.69, height), "INPUT")
    for index in range(outputs):
        pins[f"OUT{index}"] = ("met2", edge_pin(width, output_bottom[index] + ROW, "right", width), "OUTPUT")

    # Labels of the inner nets that the benches probe
    labels = []
    first = (left + product_sites[0]) * site_width
    for index in range(inputs):
        flipped = index % 2 == 1
        lower, upper = (f"lit_c{index}", f"lit_t{index}") if flipped else (f"lit_t{index}", f"lit_c{index}")
        for row, line in enumerate((lower, upper)):
            labels.append((line, "met1", first + 0.69, input_bottom[index] + row * ROW + ROW / 2))
    for product in range(products):
        x = (left + product_sites[product]) * site_width
        labels.append((f"prod{product}", "met2", x + floorplan.PROD_X, head_bottom + BAND + ROW / 2))
        labels.append((f"prod_buf{product}", "met2", x + floorplan.PROD_BUF_X, buffer_bottom - ROW / 2))
    for index in range(outputs):
        flipped = index % 2 == 1
        labels.append((f"sum{index}", "met1", first + 0.69, output_bottom[index] + (BAND - 0.68 if flipped else 0.68)))
    labels.append(("clk_and", "met1", first + 0.69, head_bottom + BAND - 0.68))
    labels.append(("clk_or", "met2", plane_right * site_width + clock_or_x(), buffer_bottom - ROW / 2))

    return Plan(name, sites, height, placements, straps, pins,
                [(net, layer, snap(x), snap(y)) for net, layer, x, y in labels], widths)


def clock_or_x():
    """x of the clk_or line down the precharge_row tiles, from their left edge."""
    return floorplan.PRECHARGE_ROW_CLOCK_X


def rail(y, output_bottom, buffer_bottom, head_bottom, input_bottom, outputs, inputs):
    """The net of the rails at height y, a band boundary or an edge."""
    # Output bands: O0 is unflipped with VGND at its bottom, then they alternate.
    for index in range(outputs):
        bottom = output_bottom[index]
        flipped = index % 2 == 1
        if abs(y - bottom) < 1e-6:
            return "VPWR" if flipped else "VGND"
        if abs(y - (bottom + BAND)) < 1e-6:
            return "VGND" if flipped else "VPWR"
    if abs(y - (buffer_bottom + BAND)) < 1e-6:
        return "VGND"
    if abs(y - head_bottom) < 1e-6:
        return "VPWR"
    if abs(y - (head_bottom + BAND)) < 1e-6:
        return "VGND"
    for index in range(inputs):
        bottom = input_bottom[index]
        flipped = index % 2 == 1
        if abs(y - (bottom + BAND)) < 1e-6:
            return "VGND" if flipped else "VPWR"
    raise LayoutError(f"no rail at {y} um")


def track(value):
    """The met2 track nearest to value."""
    return snap(MET2_OFFSET + round((value - MET2_OFFSET) / MET2_PITCH) * MET2_PITCH)


def edge_pin(x, y, side, width):
    """A met2 pin box at the left or right edge that covers the tile's port at y and the track nearest to it."""
    y_track = track(y)
    low, high = min(y, y_track) - PIN_HALF, max(y, y_track) + PIN_HALF
    x0, x1 = (0.0, PIN_DEPTH) if side == "left" else (width - PIN_DEPTH, width)
    return tuple(map(snap, (x0, low, x1, high)))


def top_pin(x, height):
    """A met2 pin box at the top edge over the clock line at x."""
    return tuple(map(snap, (x - PIN_HALF, height - PIN_DEPTH, x + PIN_HALF, height)))


# Tiles

def tile_generator(tile, turn_sites=None):
    """The generator of a tile by its name: fixed tiles, sized drivers, taps, the clock turn and return."""
    from uplatile.tiles import crosspoints, delay, heads, input_driver, inverters, periphery, taps

    short = tile.removeprefix(tiles.PREFIX)
    fixed = {"input_driver": input_driver.input_driver, "delay_stage": delay.delay_stage, "delay_and": delay.delay_and,
             "and_present": crosspoints.and_present, "and_empty": crosspoints.and_empty,
             "or_present": crosspoints.or_present, "or_empty": crosspoints.or_empty,
             "precharge_column": heads.precharge_column, "interplane_buffer": heads.interplane_buffer,
             "precharge_row": periphery.precharge_row, "or_keeper": periphery.or_keeper, "clock_turn": taps.clock_turn}
    if short in fixed:
        return fixed[short]
    for prefix, sized in (("output_inverter_", inverters.output_inverter), ("clock_driver_", inverters.clock_driver)):
        if short.startswith(prefix) and short[len(prefix):].isdigit():
            return lambda: sized(int(short[len(prefix):]))
    if short.startswith("tap_"):
        count, _, lanes = short[4:].partition("_")
        if count.isdigit() and lanes in ("", "lanes"):
            return lambda: taps.tap(int(count), lanes == "lanes")
    if short.startswith("clock_return_") and short[13:].isdigit():
        sites = int(short[13:])
        site_width = template.load().site_width
        x_in = snap((sites - turn_sites) * site_width + floorplan.CLOCK_TURN_X)
        return lambda: heads.clock_return(sites, x_in, floorplan.PRECHARGE_ROW_CLOCK_X)
    raise LayoutError(f"no generator for tile {tile}")


def fixed_tiles(sizes):
    """The tiles whose widths the plan needs before it places anything."""
    names = ["input_driver", "delay_stage", "delay_and", "precharge_row", "or_keeper", "clock_turn", "and_present",
             "and_empty", "or_present", "or_empty", "precharge_column", "interplane_buffer"]
    return ([tiles.PREFIX + name for name in names]
            + [tiles.name("clock_driver", sizes.clock_fingers), tiles.name("output_inverter", sizes.output_fingers)])


def draw_tiles(names, folder, turn_sites=None):
    """Draw each tile into FOLDER/<tile>.gds and return {tile: sites}."""
    folder.mkdir(parents=True, exist_ok=True)
    site_width = template.load().site_width
    widths = {}
    for name in names:
        drawn = tile_generator(name, turn_sites)()
        if drawn.name != name:
            raise LayoutError(f"the generator of {name} drew {drawn.name}")
        drawn.component.flatten()
        drawn.component.write_gds(folder / f"{name}.gds", with_metadata=False)
        widths[name] = round(drawn.width / site_width)
    return widths


def make_plan(personality, sizes, folder):
    """Draw the tiles of a personality into FOLDER and place them."""
    widths = draw_tiles(fixed_tiles(sizes), folder)
    layout_plan = plan(personality, sizes, widths)
    turn_sites = widths[f"{tiles.PREFIX}clock_turn"]
    extra = sorted(set(layout_plan.widths) - set(widths))
    drawn = draw_tiles(extra, folder, turn_sites)
    for name in extra:
        if drawn[name] != layout_plan.widths[name]:
            raise LayoutError(f"{name} is {drawn[name]} sites wide, but the plan gives it {layout_plan.widths[name]}")
    return layout_plan


# Drawing

def assemble(layout_plan, folder):
    """The macro as one flat KLayout cell: the tiles without their pins and labels, the straps, pins and labels."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    for name in sorted(set(placement.tile for placement in layout_plan.placements)):
        layout.read(str(folder / f"{name}.gds"))

    # Heights from the tiles' outlines, which are dropped with their pins and labels; the macro gives its own.
    boundary = layout.find_layer(*tuple(layers.LAYER.PR_BOUNDARY))
    heights = {cell.name: cell.dbbox_per_layer(boundary).top for cell in layout.each_cell()}
    dropped = [layers.LAYER.PR_BOUNDARY] + [layer for layer in layers.LAYER
                                            if layer.name.endswith("_PIN") or layer.name.endswith("_LABEL")]
    for layer in dropped:
        index = layout.find_layer(*tuple(layer))
        if index is not None:
            for cell in layout.each_cell():
                cell.shapes(index).clear()

    # Tiles
    top = layout.create_cell(layout_plan.name)
    site_width = template.load().site_width
    for placement in layout_plan.placements:
        cell = layout.cell(placement.tile)
        if cell is None:
            raise LayoutError(f"{layout_plan.name}: tile {placement.tile} was not drawn")
        x = placement.site * site_width
        height = heights[placement.tile]
        if placement.flipped:
            trans = db.DTrans(db.DTrans.M0, db.DVector(x, placement.bottom + height))
        else:
            trans = db.DTrans(db.DVector(x, placement.bottom))
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
    top.flatten(-1, True)

    def shapes(layer):
        return top.shapes(layout.layer(*tuple(layer)))

    # Outline
    width, height = layout_plan.width, layout_plan.height
    shapes(layers.LAYER.PR_BOUNDARY).insert(db.DBox(0, 0, width, height))

    # Power straps on met3, each a pin of its rail's net
    for net, low, high in layout_plan.straps:
        box = db.DBox(0, low, width, high)
        shapes(layers.LAYER.MET3).insert(box)
        shapes(layers.LAYER.MET3_PIN).insert(box)
        shapes(layers.LAYER.MET3_LABEL).insert(db.DText(net, db.DTrans(db.DVector(width / 2, (low + high) / 2))))

    # Signal pins on met2
    for port, (layer_name, box, _) in layout_plan.pins.items():
        metal, pin, label = metal_layers(layer_name)
        shape = db.DBox(*box)
        shapes(metal).insert(shape)
        shapes(pin).insert(shape)
        centre = shape.center()
        shapes(label).insert(db.DText(port, db.DTrans(db.DVector(centre.x, centre.y))))

    # Labels of the inner nets, on their metal's label purpose
    for net, layer_name, x, y in layout_plan.labels:
        shapes(metal_layers(layer_name)[2]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))
    return layout, top


def metal_layers(name):
    """(drawing, pin, label) layers of a metal by its name."""
    found = {"met1": (layers.LAYER.MET1, layers.LAYER.MET1_PIN, layers.LAYER.MET1_LABEL),
             "met2": (layers.LAYER.MET2, layers.LAYER.MET2_PIN, layers.LAYER.MET2_LABEL),
             "met3": (layers.LAYER.MET3, layers.LAYER.MET3_PIN, layers.LAYER.MET3_LABEL)}
    if name not in found:
        raise LayoutError(f"no metal {name}")
    return found[name]


def write(personality, sizes, gds_folder, tile_folder):
    """Draw the macro of a personality into GDS_FOLDER/<macro>.gds and return its plan."""
    layers.activate()
    layout_plan = make_plan(personality, sizes, tile_folder)
    layout, top = assemble(layout_plan, tile_folder)
    gds_folder.mkdir(parents=True, exist_ok=True)
    path = gds_folder / f"{layout_plan.name}.gds"
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index():
            layout.delete_cell(cell.cell_index())
    layout.write(str(path))
    print(f"wrote {relative(path)}: {layout_plan.width} by {layout_plan.height} um, "
          f"{len(layout_plan.placements)} tiles")
    return layout_plan


# Abstract

def lef(layout_plan, gds, source):
    """The macro's LEF: CLASS BLOCK, its signal pins on met2, its straps as VPWR and VGND on met3, and obstructions
    over li1, met1, met2 and met3 that leave each pin a clearance to be reached from outside."""
    import klayout.db as db

    from uplatile import views

    layout, cell = views.read_layout(gds, layout_plan.name)
    width, height = layout_plan.width, layout_plan.height
    box = db.Region(db.Box(0, 0, round(width * 1000), round(height * 1000)))

    def boxes(found):
        return db.Region([db.Box(*(round(value * 1000) for value in one)) for one in found])

    lines = views.header("#", source)
    lines += ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', f"MACRO {layout_plan.name}",
              "  CLASS BLOCK ;", f"  FOREIGN {layout_plan.name} ;", "  ORIGIN 0 0 ;",
              f"  SIZE {views.number(width)} BY {views.number(height)} ;", "  SYMMETRY X Y ;"]

    # Signal pins in the port order, then the supplies
    pins = {"met2": db.Region(), "met3": db.Region()}
    for port in netlist_ports(layout_plan):
        if port in ("VPWR", "VGND"):
            shapes = [(0, low, width, high) for net, low, high in layout_plan.straps if net == port]
            layer_name, direction, use = "met3", "INOUT", "POWER" if port == "VPWR" else "GROUND"
        else:
            layer_name, shape, direction = layout_plan.pins[port]
            shapes, use = [shape], "SIGNAL"
        pins[layer_name] += boxes(shapes)
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  f"      LAYER {layer_name} ;"]
        lines += [f"        RECT {' '.join(map(views.number, one))} ;" for one in shapes]
        lines += ["    END", f"  END {port}"]

    # Obstructions: the whole outline on li1 and met1, and on met2 and met3 all but a clearance around the pins,
    # with any drawn metal in that clearance that is not the pin itself
    lines.append("  OBS")
    for layer_name, layer in (("li1", layers.LAYER.LI1), ("met1", layers.LAYER.MET1), ("met2", layers.LAYER.MET2),
                              ("met3", layers.LAYER.MET3)):
        pinned = pins.get(layer_name, db.Region())
        clearance = pinned.sized(round(PIN_CLEARANCE * 1000))
        drawn = views.region(layout, cell, layer)
        blocked = (box - clearance) + ((drawn - pinned) & clearance)
        if not (drawn - pinned - blocked).is_empty():
            raise LayoutError(f"{layout_plan.name}: {layer_name} lies outside its pins and obstructions")
        lines.append(f"    LAYER {layer_name} ;")
        lines += [f"      RECT {' '.join(map(views.number, one))} ;" for one in views.rects(blocked)]
    lines += ["  END", f"END {layout_plan.name}", "END LIBRARY", ""]
    return "\n".join(lines)


def netlist_ports(layout_plan):
    """The macro's ports in the netlist's order: inputs, CLK, outputs, VPWR, VGND."""
    inputs = sorted((port for port in layout_plan.pins if port.startswith("IN")), key=lambda port: int(port[2:]))
    outputs = sorted((port for port in layout_plan.pins if port.startswith("OUT")), key=lambda port: int(port[3:]))
    return inputs + ["CLK"] + outputs + ["VPWR", "VGND"]

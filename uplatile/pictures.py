"""Layout pictures"""

import argparse
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from uplatile import cells, tiles
from uplatile.revision import relative

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "python -m uplatile.pictures"
GDS = ROOT / "build" / "gds"
FOLDER = ROOT / "doc" / "images"

# Kit layers shown, by their names in the kit's layer properties
CELL_LAYERS = ("nwell.drawing", "diff.drawing", "tap.drawing", "poly.drawing", "licon1.drawing",
               "li1.drawing", "mcon.drawing", "met1.drawing", "prBoundary.boundary")
TILE_LAYERS = CELL_LAYERS + ("via.drawing", "met2.drawing")
BLOCK_LAYERS = TILE_LAYERS + ("via2.drawing", "met3.drawing", "via3.drawing", "met4.drawing", "via4.drawing",
                              "met5.drawing")
MACRO_LAYERS = TILE_LAYERS + ("via2.drawing", "met3.drawing")

# Plane tiles take the macro's layers, because the power via stacks of the taps reach met3.
PLANE_LAYERS = MACRO_LAYERS
BOUNDARY = "prBoundary.boundary"

# Picture size and style
CELL_HEIGHT = 560
BLOCK_WIDTH = 700
ROW_WIDTH = 1000
OVERSAMPLING = 2
LIMIT_BYTES = 300_000

# Length of the row drawn up close, in microns
ROW_LENGTH = 30.0

# Window of a plane's corner drawn up close, in microns: its width and height
CORNER = (11.0, 5.8)
MACRO_HEIGHT = 700

# Leave 2% of the longer side around the shapes, so that the rails and the nwell edge stay clear of the frame.
MARGIN = 0.02

# Draw on black, because the kit's colours for li1 and licon1 are pale and vanish on white.
BACKGROUND = "#000000"


class PictureError(RuntimeError):
    """An input that a picture needs and can't read, or a picture that comes out wrong."""


def layer_properties():
    """The kit's KLayout layer properties file."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PictureError("PDK_ROOT is not set, so the kit's sky130A.lyp can't be found")
    path = Path(root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.is_file():
        raise PictureError(f"{path}: no such file")
    return path


def described(layers):
    """The shown layers in words, for a page that carries a picture."""
    words = [name.split(".")[0] for name in layers if name != BOUNDARY]
    if BOUNDARY in layers:
        words.append("the cell boundary")
    return ", ".join(words[:-1]) + " and " + words[-1]


def opened(gds, layers, properties, cell=None):
    """(view, cell, extents) of one cell of a GDS file, or of its only top cell, with the given kit layers shown.

    extents gives the box of each shown layer's shapes in microns, empty where the cell draws none."""
    gds, properties = Path(gds), Path(properties)
    for path in (gds, properties):
        if not path.is_file():
            raise PictureError(f"{path}: no such file")

    # Load the layout
    view = lay.LayoutView()
    for key, value in (("background-color", BACKGROUND), ("grid-visible", "false"),
                       ("grid-show-ruler", "false"), ("text-visible", "false")):
        view.set_config(key, value)
    try:
        index = view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise PictureError(f"{gds}: KLayout can't read it ({error})") from None
    layout = view.cellview(index).layout()

    # Pick the cell
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise PictureError(f"{gds}: {len(tops)} top cells, expected one")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise PictureError(f"{gds}: no cell {cell}")
    view.select_cell(top.cell_index(), index)
    view.max_hier()

    # Apply the kit's layer properties
    try:
        view.load_layer_props(str(properties), False)
    except RuntimeError as error:
        raise PictureError(f"{properties}: KLayout can't read it ({error})") from None
    extents = {}
    entry = view.begin_layers()
    while not entry.at_end():
        style = entry.current()
        name = style.name.split(" - ")[0]
        style.visible = name in layers
        if name in layers:
            extents[name] = extents.get(name, db.DBox()) + style.bbox()

        # Draw the boundary as an outline, because the kit fills it with a hatch that hides the cell.
        if name == BOUNDARY:
            style.dither_pattern = 1
        view.set_layer_properties(entry, style)
        entry.next()
    missing = [name for name in layers if name not in extents]
    if missing:
        raise PictureError(f"{properties}: no entry for {', '.join(missing)}")
    return view, top, extents


def drawn(gds, layers, properties, cell=None):
    """The shown layers that hold shapes in the cell, in the order given."""
    _, _, extents = opened(gds, layers, properties, cell)
    return tuple(name for name in layers if not extents[name].empty())


def boundary(gds, properties, cell=None):
    """The box of the cell's boundary layer, in microns."""
    _, top, extents = opened(gds, (BOUNDARY,), properties, cell)
    if extents[BOUNDARY].empty():
        raise PictureError(f"{gds}: cell {top.name} has no {BOUNDARY}")
    return extents[BOUNDARY]


def render(gds, layers, properties, cell=None, height=None, width=None, window=None):
    """Pixels of one cell of a GDS file, or of its only top cell, with the given kit layers shown.

    Give either height or width; the other side follows from the cell's extent, or from the window
    (a klayout.db.DBox in microns) where one is given.
    """
    view, top, _ = opened(gds, layers, properties, cell)

    # Frame the cell or the window
    extent = top.dbbox() if window is None else window
    if extent.empty():
        raise PictureError(f"{gds}: cell {top.name} is empty" if window is None else f"{gds}: empty window")
    margin = MARGIN * max(extent.width(), extent.height())
    frame = extent.enlarged(margin, margin)
    if height is not None:
        width = round(height * frame.width() / frame.height())
    else:
        height = round(width * frame.height() / frame.width())

    # Draw, with line widths and stipples scaled to the oversampling
    return view.get_pixels_with_options(width, height, 0, OVERSAMPLING, 0, frame)


def row_window(gds):
    """A window of ROW_LENGTH microns along one row of the block, where it holds the most kinds of row cell."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PictureError(f"{gds}: KLayout can't read it ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PictureError(f"{gds}: {len(tops)} top cells, expected one")

    # Group the row cells by row
    rows = {}
    for instance in tops[0].each_inst():
        name = instance.cell.name
        if name in cells.GENERATORS:
            box = instance.dbbox()
            rows.setdefault(round(box.bottom, 3), []).append((name, box))
    if not rows:
        raise PictureError(f"{gds}: no row cell placed in {tops[0].name}")

    # Start the window at each cell, and keep the one with the most kinds, the lowest and leftmost of equals
    best = None
    for bottom, placed in rows.items():
        for _, start in placed:
            inside = {name for name, box in placed if box.left >= start.left and box.right <= start.left + ROW_LENGTH}
            key = (-len(inside), bottom, start.left)
            if best is None or key < best[0]:
                best = (key, start.left, bottom, max(box.top for _, box in placed))
    _, left, bottom, top = best
    return db.DBox(left, bottom, left + ROW_LENGTH, top)


def label_places(gds):
    """{text: (x, y)} of the labels on met1 and met2 in the macro's only top cell, in microns."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PictureError(f"{gds}: KLayout can't read it ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PictureError(f"{gds}: {len(tops)} top cells, expected one")
    found = {}
    for layer, purpose in ((68, 5), (69, 5)):
        index = layout.find_layer(layer, purpose)
        if index is None:
            continue
        for shape in tops[0].shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                found[shape.text.string] = (point.x * layout.dbu, point.y * layout.dbu)
    return found, tops[0].dbbox()


def corner_windows(gds):
    """Windows of the AND plane's top left corner and the OR plane's bottom right corner with the OR rows' heads.

    The macro's labels place them: prod0 marks the first product column, and prod_buf of the last product and
    clk_or on the precharge_row tiles mark the OR plane's right end."""
    places, extent = label_places(gds)
    products = sorted(int(name[4:]) for name in places if name.startswith("prod") and name[4:].isdigit())
    if not products or "clk_or" not in places:
        raise PictureError(f"{gds}: no prod0, prod_buf or clk_or label, so the planes can't be found")
    first = places["prod0"][0]
    last = places[f"prod_buf{products[-1]}"][0]
    clock = places["clk_or"][0]
    width, height = CORNER
    and_corner = db.DBox(first - width / 3, extent.top - height, first + 2 * width / 3, extent.top)
    or_corner = db.DBox(clock - width / 2 - 1, extent.bottom, clock + width / 2 - 1, extent.bottom + height)
    if last > clock:
        raise PictureError(f"{gds}: the last product column lies right of clk_or")
    return and_corner, or_corner


def png(pixels, comment):
    """PNG bytes of the pixels, with the generator named in a text chunk."""
    data = pixels.to_png_data()

    # Put the text chunk straight after IHDR, which ends at byte 33 of every PNG.
    body = b"Comment\0" + comment.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    return data[:33] + chunk + data[33:]


def write(pixels, target, source, properties):
    """Write one picture, refusing one larger than the limit."""
    comment = f"Generated by {GENERATOR} from {source} with the kit's {properties.name}; do not edit."
    data = png(pixels, comment)
    if len(data) > LIMIT_BYTES:
        raise PictureError(f"{target}: {len(data)} bytes, more than the limit of {LIMIT_BYTES}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_bytes(data)
    print(f"wrote {relative(target)}, {pixels.width()} by {pixels.height()} px, {len(data)} bytes")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Draw each row cell, PLA logic tile and plane tile, the routed block and one of its rows, and a PLA macro and a corner of each of its planes, where given, as PNG pictures.")
    parser.add_argument("--block", type=Path, help="routed block GDS to draw as block.png and block_row.png, for example build/block/6_final.gds")
    parser.add_argument("--macro", type=Path, help="PLA macro GDS to draw whole and at a corner of each plane, for example build/gds/uplatile_pla_wake_4x6x3.gds")
    parser.add_argument("--to", type=Path, default=FOLDER, help="folder for the pictures (default doc/images)")
    arguments = parser.parse_args(argv)

    # Check every input before drawing
    properties = layer_properties()
    shown = {**{name: CELL_LAYERS for name in cells.GENERATORS}, **{name: TILE_LAYERS for name in tiles.GENERATORS},
             **{name: PLANE_LAYERS for name in tiles.PLANE}}
    sources = {name: GDS / f"{name}.gds" for name in shown}
    for path in sources.values():
        if not path.is_file():
            raise PictureError(f"{path}: no such file; run make gds")
    for given in (arguments.block, arguments.macro):
        if given is not None and not given.is_file():
            raise PictureError(f"{given}: no such file")

    # Draw the cells, logic tiles and plane tiles
    for name, layers in shown.items():
        pixels = render(sources[name], layers, properties, cell=name, height=CELL_HEIGHT)
        write(pixels, arguments.to / f"{name}.png", relative(sources[name]), properties)

    # Draw the block
    if arguments.block is None:
        print("block not drawn: no --block given")
    else:
        pixels = render(arguments.block, BLOCK_LAYERS, properties, width=BLOCK_WIDTH)
        write(pixels, arguments.to / "block.png", relative(arguments.block), properties)

        # Draw one row up close
        window = row_window(arguments.block)
        pixels = render(arguments.block, BLOCK_LAYERS, properties, width=ROW_WIDTH, window=window)
        write(pixels, arguments.to / "block_row.png", relative(arguments.block), properties)

    # Draw the macro whole and a corner of each plane up close
    if arguments.macro is None:
        print("macro not drawn: no --macro given")
    else:
        name = arguments.macro.stem
        pixels = render(arguments.macro, MACRO_LAYERS, properties, height=MACRO_HEIGHT)
        write(pixels, arguments.to / f"{name}.png", relative(arguments.macro), properties)
        for plane, window in zip(("and", "or"), corner_windows(arguments.macro)):
            pixels = render(arguments.macro, MACRO_LAYERS, properties, width=ROW_WIDTH, window=window)
            write(pixels, arguments.to / f"{name}_{plane}_corner.png", relative(arguments.macro), properties)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PictureError as error:
        sys.exit(f"pictures stopped: {error}")

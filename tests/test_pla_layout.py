"""PLA macro assembler tests"""

import subprocess
import sys
from pathlib import Path

import pytest

from uplatile import pla, template
from uplatile.pla import layout, netlist, tiles
from uplatile.tiles import floorplan

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "wake_4x6x3.pla"
SIZES = netlist.Sizes(3, 1)

# Widths in sites of the tiles the plan reads, as drawn
WIDTHS = {tiles.PREFIX + name: sites for name, sites in (
    ("input_driver", 12), ("clock_driver_3", 7), ("output_inverter_1", 4), ("delay_stage", 6), ("delay_and", 7),
    ("clock_turn", 3), ("precharge_row", 4), ("or_keeper", 6), ("and_present", 4), ("and_empty", 4),
    ("or_present", 4), ("or_empty", 4), ("precharge_column", 4), ("interplane_buffer", 4))}


def planned(case=CASE, widths=WIDTHS, sizes=SIZES):
    return layout.plan(pla.read(case), sizes, widths)


def test_outline_is_whole_sites_and_tracks():
    print("planning the first case")
    found = planned()
    rows = template.load()
    assert found.width == pytest.approx(found.sites * rows.site_width)
    tracks = found.height / rows["grid.track_pitch"]
    assert tracks == pytest.approx(round(tracks))
    print(f"  {found.sites} sites by {round(tracks)} tracks")


def test_no_tiles_overlap_and_all_lie_inside():
    found = planned()
    site = template.load().site_width
    heights = {name: (floorplan.AND_HEIGHT if "__and_" in name else layout.BAND) for name in found.widths}
    for name in found.widths:
        if "interplane_buffer" in name or "clock_return" in name:
            heights[name] = 2 * layout.BAND
    boxes = []
    for placement in found.placements:
        x0 = placement.site * site
        box = (x0, placement.bottom, x0 + found.widths[placement.tile] * site,
               placement.bottom + heights[placement.tile])
        assert box[0] >= -1e-9 and box[1] >= -1e-9
        assert box[2] <= found.width + 1e-9 and box[3] <= found.height + 1e-9, placement
        boxes.append((box, placement.tile))
    for index, (one, first) in enumerate(boxes):
        for other, second in boxes[index + 1:]:
            overlap = min(one[2], other[2]) - max(one[0], other[0]), min(one[3], other[3]) - max(one[1], other[1])
            assert not (overlap[0] > 1e-6 and overlap[1] > 1e-6), (first, one, second, other)
    print(f"  {len(boxes)} tiles, none overlapping")


def test_present_crosspoints_follow_the_netlist():
    personality = pla.read(CASE)
    found = planned()
    wanted = sum(1 for cube in personality.cubes for index in range(personality.inputs)
                 if netlist.and_row(cube, index))
    placed = sum(1 for placement in found.placements if placement.tile == tiles.name("and_present"))
    assert placed == wanted
    wanted_or = sum(1 for product in range(personality.products) for output in range(personality.outputs)
                    if personality.drives(product, output))
    assert sum(1 for placement in found.placements if placement.tile == tiles.name("or_present")) == wanted_or
    print(f"  {placed} AND and {wanted_or} OR crosspoints present")


def test_straps_alternate_and_cover_every_boundary():
    found = planned()
    nets = [net for net, _, _ in found.straps]
    assert len(nets) == round(found.height / layout.BAND) + 1
    assert all(first != second for first, second in zip(nets, nets[1:]))
    assert found.straps[0][1] == 0 and found.straps[-1][2] == pytest.approx(found.height)


def test_signal_pins_reach_an_edge_and_a_met2_track():
    found = planned()
    for port, (layer_name, box, _) in found.pins.items():
        assert layer_name == "met2"
        x0, y0, x1, y1 = box
        at_edge = x0 == 0 or x1 == pytest.approx(found.width) or y1 == pytest.approx(found.height)
        assert at_edge, port
        if y1 == pytest.approx(found.height) and x0 > 0:
            centre = (x0 + x1) / 2
            assert (centre - layout.MET2_OFFSET) / layout.MET2_PITCH == pytest.approx(
                round((centre - layout.MET2_OFFSET) / layout.MET2_PITCH))
        else:
            assert any(y0 <= layout.MET2_OFFSET + k * layout.MET2_PITCH <= y1 for k in range(200)), port
    assert set(found.pins) == set(netlist.ports(pla.read(CASE))) - {"VPWR", "VGND"}


def test_every_probed_net_has_a_label():
    personality = pla.read(CASE)
    found = planned()
    names = {net for net, _, _, _ in found.labels}
    wanted = {"clk_and", "clk_or"}
    wanted |= {f"lit_{kind}{index}" for kind in "tc" for index in range(personality.inputs)}
    wanted |= {f"prod{p}" for p in range(personality.products)} | {f"prod_buf{p}" for p in range(personality.products)}
    wanted |= {f"sum{o}" for o in range(personality.outputs)}
    assert names == wanted


def test_track_picks_the_nearest():
    assert layout.track(0.23) == 0.23
    assert layout.track(0.45) == 0.23
    assert layout.track(0.47) == 0.69


def test_a_tap_column_after_every_fourth_product():
    products, taps, total = layout.columns(9)
    assert taps[0] == 0 and len(taps) == 4
    assert products[4] - products[3] == floorplan.COLUMN_SITES + floorplan.TAP_SITES
    assert total == taps[-1] + floorplan.TAP_SITES


def test_a_missing_tile_width_fails():
    widths = dict(WIDTHS)
    del widths[tiles.name("or_keeper")]
    with pytest.raises(layout.LayoutError, match="or_keeper"):
        planned(widths=widths)


def test_a_clock_driver_too_wide_for_its_band_fails():
    widths = dict(WIDTHS)
    widths[tiles.name("clock_driver", 3)] = 13
    with pytest.raises(layout.LayoutError, match="clock driver"):
        planned(widths=widths)


def test_an_unknown_tile_has_no_generator():
    with pytest.raises(layout.LayoutError, match="no generator"):
        layout.tile_generator(tiles.PREFIX + "nokit_tile")


# The drawn macro

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The first macro drawn by a separate process, since gdsfactory keeps one cell of each name in a process and
    the tile tests draw the same tiles."""
    import klayout.db as db

    folder = tmp_path_factory.mktemp("macro")
    print("drawing the first macro and its tiles")
    script = ("import sys; from pathlib import Path; from uplatile import pla; from uplatile.pla import layout, netlist; "
              "layout.write(pla.read(sys.argv[1]), netlist.Sizes(3, 1), Path(sys.argv[2]), Path(sys.argv[2]) / 'tiles')")
    subprocess.run([sys.executable, "-c", script, str(CASE), str(folder)], cwd=ROOT, check=True)
    found = planned(widths=drawn_widths(folder))
    macro = db.Layout()
    macro.read(str(folder / f"{found.name}.gds"))
    return found, macro, macro.top_cell()


def drawn_widths(folder):
    """Widths in sites of the tiles drawn into FOLDER/tiles, from their outlines."""
    import klayout.db as db

    widths = {}
    for path in (folder / "tiles").glob("*.gds"):
        tile = db.Layout()
        tile.read(str(path))
        widths[path.stem] = round(tile.top_cell().dbbox().width() / template.load().site_width)
    return widths


def texts(macro, cell, layer):
    index = macro.find_layer(*tuple(layer))
    return [] if index is None else [shape.text for shape in cell.shapes(index).each() if shape.is_text()]


def test_drawn_macro_is_one_flat_cell_of_its_outline(drawn):
    found, macro, cell = drawn
    assert [one.name for one in macro.each_cell()] == [found.name]
    box = cell.dbbox_per_layer(macro.find_layer(*tuple(layers_of("PR_BOUNDARY"))))
    assert (box.left, box.bottom) == (0, 0)
    assert box.right == pytest.approx(found.width) and box.top == pytest.approx(found.height)
    assert cell.dbbox().right <= found.width + 1e-6 and cell.dbbox().top <= found.height + 1e-6
    assert macro.find_layer(*tuple(layers_of("AREAID_STANDARDC"))) is None


def test_drawn_labels_lie_on_their_metal(drawn):
    import klayout.db as db

    found, macro, cell = drawn
    for metal in ("MET1", "MET2", "MET3"):
        region = db.Region(cell.begin_shapes_rec(macro.find_layer(*tuple(layers_of(metal)))))
        for text in texts(macro, cell, layers_of(metal + "_LABEL")):
            point = text.trans.disp
            assert region.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).count(), \
                f"{text.string} is not on {metal.lower()}"
    names = {text.string for metal in ("MET1", "MET2") for text in texts(macro, cell, layers_of(metal + "_LABEL"))}
    assert {net for net, _, _, _ in found.labels} <= names


def test_drawn_and_plane_has_one_gate_per_present_crosspoint(drawn):
    import klayout.db as db

    found, macro, cell = drawn
    site = template.load().site_width
    personality = pla.read(CASE)
    heights = [placement.bottom for placement in found.placements if placement.tile == tiles.name("and_present")]
    lefts = [placement.site * site for placement in found.placements if placement.tile.startswith(tiles.PREFIX + "and_")]
    area = db.Region(db.DBox(min(lefts), min(heights), max(lefts) + floorplan.COLUMN_SITES * site,
                             max(heights) + floorplan.AND_HEIGHT).to_itype(macro.dbu))
    poly = db.Region(cell.begin_shapes_rec(macro.find_layer(*tuple(layers_of("POLY")))))
    diffusion = db.Region(cell.begin_shapes_rec(macro.find_layer(*tuple(layers_of("DIFF")))))
    gates = (poly & diffusion & area).merged().count()
    wanted = sum(1 for cube in personality.cubes for index in range(personality.inputs) if netlist.and_row(cube, index))
    assert gates == wanted
    print(f"  {gates} gates in the AND plane")


def test_drawn_lef_covers_all_metal(drawn, tmp_path):
    found, macro, cell = drawn
    gds = tmp_path / f"{found.name}.gds"
    macro.write(str(gds))
    text = layout.lef(found, gds, "a test")
    assert "CLASS BLOCK ;" in text
    for port in netlist.ports(pla.read(CASE)):
        assert f"  PIN {port}\n" in text
    for layer_name in ("li1", "met1", "met2", "met3"):
        assert f"    LAYER {layer_name} ;" in text.split("  OBS")[1]


def layers_of(name):
    from uplatile import layers

    return getattr(layers.LAYER, name)
